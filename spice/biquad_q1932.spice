* Rauch lowpass biquad, Q 1.932, first stage of the cascade
.subckt biquad_q1932 inp inn outp outn fbp fbn cmo cmi vcm ib vtune sel sel_b vdd vss

* signal path, half circuit P runs from inp and closes its loop through fbn
* R1: 6.0 k here, the 1 k source resistance makes up the 7.0 k
XR1P inp xp vss rppd w=2.0u l=21.84u b=1 m=1
XR1N inn xn vss rppd w=2.0u l=21.84u b=1 m=1
* R2: 10.11 k, raised from 9.89 k to restore 3 dB against the OTA gain in place
* and to centre the gain between the slow and fast passives
XR2P fbn xp vss rppd w=2.0u l=37.79u b=1 m=1
XR2N fbp xn vss rppd w=2.0u l=37.79u b=1 m=1
* R3: 9.76 k, 42% of the R3 conductance at code 8 (4.10 k in all, equal to G1 + G2)
* The fixed part carries 42% so that the PMOS weighs little in THD at code 0, and
* no more, so that the PMOS never falls below threshold there.
XR3P xp vgp vss rppd w=2.0u l=36.46u b=1 m=1
XR3N xn vgn vss rppd w=2.0u l=36.46u b=1 m=1
* tune PMOS: the other 58% of G3, well on the virtual-ground side
* L=4u for matching, width so that code 15 leaves vtune at 0.3 V at the slow corner
XMTP xp vtune vgp vgp sg13_hv_pmos w=56u l=4u ng=4 m=1 ad=10.64p as=14.84p pd=57.52u ps=86.12u
XMTN xn vtune vgn vgn sg13_hv_pmos w=56u l=4u ng=4 m=1 ad=10.64p as=14.84p pd=57.52u ps=86.12u

* C1: 161.4 p floating, raised with C1/C2 to put Q back against the finite OTA gain,
* less the floating equivalent of the 2.9 pF of wiring on each drawn x node
* the two halves are placed with opposite plates on xp so the bottom-plate load is symmetric
XC1A0 xp xn biquad_q1932_row s=66.92u
XC1A1 xp xn biquad_q1932_row s=66.92u
XC1A2 xp xn biquad_q1932_row s=66.92u
XC1B0 xn xp biquad_q1932_row s=66.92u
XC1B1 xn xp biquad_q1932_row s=66.92u
XC1B2 xn xp biquad_q1932_row s=66.92u
* C2: 7.21 p per side, bottom plate on the driven feedback end
XC2P0 vgp fbn cap_cmim w=69.27u l=69.27u m=1
XC2N0 vgn fbp cap_cmim w=69.27u l=69.27u m=1

* low-range banks, connected when sel is low
* C1 bank: two mirrored branches of 349.1 p, ratio 4.285 instead of 4 to make up for the off-bank
* parasitics in the high range and the gate resistance in the low range
XCB1A0 xp b1a biquad_q1932_row s=66.84u
XCB1A1 xp b1a biquad_q1932_row s=66.84u
XCB1A2 xp b1a biquad_q1932_row s=66.84u
XCB1A3 xp b1a biquad_q1932_row s=66.84u
XCB1A4 xp b1a biquad_q1932_row s=66.84u
XCB1A5 xp b1a biquad_q1932_row s=66.84u
XCB1A6 xp b1a biquad_q1932_row s=66.84u
XCB1A7 xp b1a biquad_q1932_row s=66.84u
XCB1A8 xp b1a biquad_q1932_row s=66.84u
XCB1A9 xp b1a biquad_q1932_row s=66.84u
XCB1A10 xp b1a biquad_q1932_row s=66.84u
XCB1A11 xp b1a biquad_q1932_row s=66.84u
XCB1A12 xp b1a biquad_q1932_row s=66.84u
XCB1B0 xn b1b biquad_q1932_row s=66.84u
XCB1B1 xn b1b biquad_q1932_row s=66.84u
XCB1B2 xn b1b biquad_q1932_row s=66.84u
XCB1B3 xn b1b biquad_q1932_row s=66.84u
XCB1B4 xn b1b biquad_q1932_row s=66.84u
XCB1B5 xn b1b biquad_q1932_row s=66.84u
XCB1B6 xn b1b biquad_q1932_row s=66.84u
XCB1B7 xn b1b biquad_q1932_row s=66.84u
XCB1B8 xn b1b biquad_q1932_row s=66.84u
XCB1B9 xn b1b biquad_q1932_row s=66.84u
XCB1B10 xn b1b biquad_q1932_row s=66.84u
XCB1B11 xn b1b biquad_q1932_row s=66.84u
XCB1B12 xn b1b biquad_q1932_row s=66.84u
* C1 bank gates: about 16 ohm at tt, which keeps the low-range Q loss under 1%
XS1AN b1a sel_b xn vss sg13_hv_nmos w=200u l=0.45u ng=20 m=1 ad=38p as=41p pd=207.6u ps=228.2u
XS1AP b1a sel xn vdd sg13_hv_pmos w=200u l=0.4u ng=20 m=1 ad=38p as=41p pd=207.6u ps=228.2u
XS1BN b1b sel_b xp vss sg13_hv_nmos w=200u l=0.45u ng=20 m=1 ad=38p as=41p pd=207.6u ps=228.2u
XS1BP b1b sel xp vdd sg13_hv_pmos w=200u l=0.4u ng=20 m=1 ad=38p as=41p pd=207.6u ps=228.2u
* keepers: a minimum NMOS shorts each off bank across its own plates so it never floats
XK1A b1a sel xp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK1B b1b sel xn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* C2 bank: 28.44 p per side, ratio 3.945
XCB2P0 fbn b2p biquad_q1932_row s=68.79u
XCB2N0 fbp b2n biquad_q1932_row s=68.79u
* C2 bank gates sit on the virtual ground, where the swing is smallest
XS2PN b2p sel_b vgp vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XS2PP b2p sel vgp vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XS2NN b2n sel_b vgn vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XS2NP b2n sel vgn vdd sg13_hv_pmos w=40u l=0.4u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* keepers for the C2 banks
XK2P b2p sel fbn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK2N b2n sel fbp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output load: 28 p per side puts the OTA unity-gain frequency below its fold pole
* and holds both loops near 60 deg or more
XCLP0 outp vss biquad_q1932_row s=68.26u
XCLN0 outn vss biquad_q1932_row s=68.26u

* the OTA: vgp on its plus input, so outn is the inverting output for half P
Xota vgp vgn outp outn cmo cmi vcm ib vdd vss ota
.ends biquad_q1932

* row of four MIM units, s is the side of one unit
.subckt biquad_q1932_row a b s=70u
XC0 a b cap_cmim w={s} l={s} m=1
XC1 a b cap_cmim w={s} l={s} m=1
XC2 a b cap_cmim w={s} l={s} m=1
XC3 a b cap_cmim w={s} l={s} m=1
.ends biquad_q1932_row
