Offset DAC
==========

The offset DAC injects a differential current into the VGA's summing nodes
to cancel the filter's DC offset. It is an array of identical hv PMOS units
of Iu = 1.70 nA each, steered between sp and sn by the offset-binary code
u = c + 256, so sp gets u units and sn gets 511 - u. One more unit sits on sn
for good, and each side sinks 256 units. The net current into sp is then
c Iu and into sn -c Iu, so

    Idiff = I(sp) - I(sn) = c x 3.40 nA,

and code 0 gives no differential current. The sign bit d8 is the offset
binary MSB inverted, which is the decoder's row line r2. At the VGA an
offset v at its input is cancelled by c = -v / (Rin x 3.40 nA), about 7.3
codes a millivolt, over about +/-35 mV.

Ports
-----

.. csv-table::
   :header: Port, Level, Use

   d8 .. d0, 0 / vdd (3.3 V CMOS), "code c in two's complement, d8 the sign; all low is zero correction"
   vref, 1.2 V, "reference; takes only the amplifier's gate current"
   sp, near 1.65 V (1.4 to 1.9 V), current output into the VGA's summing node sp
   sn, near 1.65 V (1.4 to 1.9 V), current output into the VGA's summing node sn
   vdd, 3.0 to 3.6 V, supply
   vss, 0 V, ground

Current into sp is positive. It moves the VGA's outn down and so raises
outp - outn by Idiff x Rf(k).

How it works
------------

Reference. An amplifier (NMOS pair on vref) holds the source of the
follower MF at vref, so MF carries vref / RF = 435.2 nA with RF = 2.757 M
of rppd. MF's drain feeds MPD, a diode of 256 units, whose gate line pg
sets every unit of the array at Iu. The amplifier's tail comes from four
long PMOS in series with their gates on vss, so it needs no start-up
circuit. A 1 pF MIM cap on its output ng sets the loop's dominant pole.

Sinks. MSP and MSN are copies of MF on the same gate line ng, each over its
own copy of RF. Because each has 1.2 V across its resistor, its Vgs
mismatch (about 1 mV) changes its current by less than 0.1%, so the sinks
match the 512 units that the sources add up to by a ratio of rppd
resistors. The same degeneration gives each sink an output resistance of
about 35 times its ro.

Array. Each unit is a 2/10 um hv PMOS at 1.7 nA, deep in weak inversion
(Vsg about 0.62 V). Its Vth mismatch is 4.5 mV um / sqrt(20 um2), 1.0 mV,
or 3% to 4% of its current from 85 C down to -40 C. The upper four bits
(d8 to d5) are decoded into a thermometer code of 15 elements of 32 units,
and d4 to d0 steer binary elements of 16 to 1 units. At every code where
the binary bits roll over (c = -1 to 0 among them) one element of 32 units
then takes over from 31 binary units, and the step's error has a sigma of
about sqrt(63) times a unit's, 0.25 to 0.3 of a step. A plain binary MSB of
256 units against 255 would give sqrt(511), three times as much. Each
element's steering pair is two small PMOS switched rail to rail. The units
need no cascode: at 1.7 nA and L = 10 um a unit's current moves 0.05% when
its drain moves 0.5 V.

Decoder. The rows r1 to r3 (thermometer of d8 inverted and d7) and columns
c1 to c3 (of d6 and d5) feed one gate an element, t(j) = r(h+1) | r(h) &
c(l) for j = 4h + l, as an and-or-invert. The gate's output drives the
element's sp switch and an inverter after it the sn switch, so the sp side
turns on before the sn side turns off. Every gate is static hv CMOS on vdd
and draws no current at rest.

The schematic is typed out by its generator from a device table with the
reason for each size::

    tclsh xschem/offset_dac.tcl xschem/offset_dac.sch

Figures
-------

The figures over the corners and six mismatch samples at each are in the
recorded run, "The offset DAC alone at the corners and with mismatch". In
short, every step at the major transitions stays between 0.42 and 1.30 of
a step with mismatch (DNL -0.58 to +0.33, INL at most 0.83 over all 512
codes), and the step read at the VGA's input is 137.5 to 138.2 uV over the
corners. It drifts by at most 0.47% from -40 to 85 C and 3.0 to 3.6 V, the
common-mode current stays below 5.4 nA, a 0.5 V move of sp or sn shifts
Idiff by at most 0.29 of a step, and a code change has settled to 0.02 of a
step after 1 us. The DAC draws 2.2 to 2.7 uA from vdd and nothing from vref
but gate leakage.

Every node lies between vss and vdd, so no device sees more than the
supply (3.6 V at the fast corner), which the hv devices take.

Area
----

The units take about 15,400 um2 of gate (512 in the array and 256 in MPD),
the other devices about 900 um2, and the MIM cap 680 um2. The three
2.757 M resistors are 5,430 um of 0.5 um rppd each. With the spacing of a
plain layout the block comes to roughly 0.04 mm2, about 200 um a side.
Most of it buys the matching of the units (the array) and of the common
mode (MPD and the resistors).

For integration
---------------

- vref must be the chip's 1.2 V reference. The unit current is vref / RF,
  and the correction at the VGA's input is vref x Rin / RF / 256 per unit.
- sp and sn go straight to the VGA's summing nodes. The DAC sinks nothing
  and sources nothing at common mode, within the figure above.
- The bits must be at vdd levels. With all bits low the correction is zero,
  which is what the level shifters' keepers hold while vddd is absent.
- The reference loop is slow because the units' gate line is large. After a
  10 us supply ramp the current is within 1% by 32 us, and after a step of
  vref it settles in 9 to 13 us with no overshoot. A code change does not
  move that line and settles within 1 us.
