* The calibration logic held with its outputs at rest: latch clock idle, done
* low and the DAC at held_code (two's complement, 0 = zero correction, as
* reset gives). Every bench but the calibration's runs it at 0; the
* calibration's bench holds the code it found to rerun the analog alone.
.param held_code=0
.subckt dcoc clk rst_n cal cmp done latch dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vddd vss
.param word={held_code + 512 * (held_code < 0)}
Vdone done vss 0
Vlatch latch vss 0
Vdac8 dac8 vss {vddd * (floor(word / 256) - 2 * floor(word / 512))}
Vdac7 dac7 vss {vddd * (floor(word / 128) - 2 * floor(word / 256))}
Vdac6 dac6 vss {vddd * (floor(word / 64) - 2 * floor(word / 128))}
Vdac5 dac5 vss {vddd * (floor(word / 32) - 2 * floor(word / 64))}
Vdac4 dac4 vss {vddd * (floor(word / 16) - 2 * floor(word / 32))}
Vdac3 dac3 vss {vddd * (floor(word / 8) - 2 * floor(word / 16))}
Vdac2 dac2 vss {vddd * (floor(word / 4) - 2 * floor(word / 8))}
Vdac1 dac1 vss {vddd * (floor(word / 2) - 2 * floor(word / 4))}
Vdac0 dac0 vss {vddd * (word - 2 * floor(word / 2))}
.ends dcoc
