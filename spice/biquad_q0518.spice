* Rauch lowpass biquad, Q 0.518, last stage, drives the output pins
.subckt biquad_q0518 inp inn outp outn fbp fbn cmo cmi vcm ib vtune sel sel_b vdd vss

* signal path, half circuit P runs from inp and closes its loop through fbn
* R1: 16.0 k sets the stage impedance and loads the stage before it
XR1P inp xp vss rppd w=1.0u l=30.18u b=1 m=1
XR1N inn xn vss rppd w=1.0u l=30.18u b=1 m=1
* R2: 23.43 k, raised from 22.60 k to restore 3 dB against the OTA gain in place with the VGA input as load
XR2P fbn xp vss rppd w=1.0u l=44.565u b=1 m=1
XR2N fbp xn vss rppd w=1.0u l=44.565u b=1 m=1
* R3: 22.3 k, 42% of the R3 conductance at code 8 (9.37 k in all, equal to G1 + G2)
* The fixed part carries 42% so that the PMOS weighs little in THD at code 0, and
* no more, so that the PMOS never falls below threshold there.
XR3P xp vgp vss rppd w=1.0u l=42.65u b=1 m=1
XR3N xn vgn vss rppd w=1.0u l=42.65u b=1 m=1
* tune PMOS: the other 58% of G3, scaled from stage 1 by its R3 conductance
XMTP xp vtune vgp vgp sg13_hv_pmos w=24.5u l=4u ng=2 m=1 ad=4.655p as=8.33p pd=25.26u ps=50.36u
XMTN xn vtune vgn vgn sg13_hv_pmos w=24.5u l=4u ng=2 m=1 ad=4.655p as=8.33p pd=25.26u ps=50.36u

* C1: 16.80 p floating, C1/C2 raised 1.5% for 0.75% more Q, which the end codes lose
* the two halves are placed with opposite plates on xp so the bottom-plate load is symmetric
XC1A0 xp xn cap_cmim w=52.86u l=52.86u m=1
XC1A1 xp xn cap_cmim w=52.86u l=52.86u m=1
XC1B0 xn xp cap_cmim w=52.86u l=52.86u m=1
XC1B1 xn xp cap_cmim w=52.86u l=52.86u m=1
* C2: 13.24 p per side, bottom plate on the driven feedback end
XC2P0 vgp fbn cap_cmim w=66.39u l=66.39u m=1
XC2P1 vgp fbn cap_cmim w=66.39u l=66.39u m=1
XC2N0 vgn fbp cap_cmim w=66.39u l=66.39u m=1
XC2N1 vgn fbp cap_cmim w=66.39u l=66.39u m=1

* low-range banks, connected when sel is low
* C1 bank: two mirrored branches of 35.5 p, ratio 4.229 instead of 4 to make up for the off-bank
* parasitics in the high range and the gate resistance in the low range
XCB1A0 xp b1a biquad_q0518_row s=54.36u
XCB1A1 xp b1a biquad_q0518_row s=54.36u
XCB1B0 xn b1b biquad_q0518_row s=54.36u
XCB1B1 xn b1b biquad_q0518_row s=54.36u
* C1 bank gates: node x swings a tenth of the output, so a small gate stays linear
XS1AN b1a sel_b xn vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XS1AP b1a sel xn vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XS1BN b1b sel_b xp vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XS1BP b1b sel xp vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* keepers: a minimum NMOS shorts each off bank across its own plates so it never floats
XK1A b1a sel xp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK1B b1b sel xn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* C2 bank: 53.53 p per side, ratio 4.041, the C1/C2 bank ratios
* give back in the 100 kHz range half of the Q raised above
XCB2P0 fbn b2p biquad_q0518_row s=66.74u
XCB2P1 fbn b2p biquad_q0518_row s=66.74u
XCB2N0 fbp b2n biquad_q0518_row s=66.74u
XCB2N1 fbp b2n biquad_q0518_row s=66.74u
* C2 bank gates sit on the virtual ground, where the swing is smallest
XS2PN b2p sel_b vgp vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XS2PP b2p sel vgp vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XS2NN b2n sel_b vgn vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XS2NP b2n sel vgn vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* keepers for the C2 banks
XK2P b2p sel fbn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK2N b2n sel fbp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output load: 9 p per side puts the OTA unity-gain frequency below its fold pole
* and holds both loops near 60 deg or more
XCLP0 outp vss cap_cmim w=54.72u l=54.72u m=1
XCLP1 outp vss cap_cmim w=54.72u l=54.72u m=1
XCLN0 outn vss cap_cmim w=54.72u l=54.72u m=1
XCLN1 outn vss cap_cmim w=54.72u l=54.72u m=1

* wire loads, with the MIM bottom plates at 10.5 aF/um2 as stage 1's extraction
* shows: each bank node is all bottom plate, and x carries one C1 half's
XWxp xp vss cparasitic C=100f
XWxn xn vss cparasitic C=100f
XWb1a b1a vss cparasitic C=250f
XWb1b b1b vss cparasitic C=250f
XWb2p b2p vss cparasitic C=380f
XWb2n b2n vss cparasitic C=380f
XWvgp vgp vss cparasitic C=20f
XWvgn vgn vss cparasitic C=20f
XWoutp outp vss cparasitic C=50f
XWoutn outn vss cparasitic C=50f

* the OTA: vgp on its plus input, so outn is the inverting output for half P
Xota vgp vgn outp outn cmo cmi vcm ib vdd vss ota
.ends biquad_q0518

* row of four MIM units, s is the side of one unit
.subckt biquad_q0518_row a b s=70u
XC0 a b cap_cmim w={s} l={s} m=1
XC1 a b cap_cmim w={s} l={s} m=1
XC2 a b cap_cmim w={s} l={s} m=1
XC3 a b cap_cmim w={s} l={s} m=1
.ends biquad_q0518_row
