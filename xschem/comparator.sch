v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1500 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1500 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -1500 -540 0 0 {name=p3 lab=clk}
C {opin.sym} -1500 -510 0 0 {name=p4 lab=q}
C {iopin.sym} -1500 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1500 -450 0 0 {name=p6 lab=vss}
T {Clocked comparator, double-tail latch. Written by xschem/comparator.tcl} -1560 -860 0 0 0.30 0.30 {}
T {clock inverter} -1260 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -700 0 0 {name=MCN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -1180 -730 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -1180 -670 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -700 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1180 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {drives the latch tail only} -1260 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -550 0 0 {name=MCP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} -1180 -580 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -520 0 1 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -1220 -550 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1180 -550 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the nmos} -1260 -505 0 0 0.20 0.20 {}
T {preamplifier} -960 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -700 0 0 {name=MT1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} -880 -730 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -880 -670 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -700 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak tail switch, about 50 uA at tt, keeps the pair in moderate inversion} -960 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -550 0 0 {name=M1P l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.4p as=33.4p pd=166.08u ps=186.68u}
C {lab_pin.sym} -880 -580 0 1 {name=l13 sig_type=std_logic lab=fp}
C {lab_pin.sym} -880 -520 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} -920 -550 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} -880 -550 0 1 {name=l16 sig_type=std_logic lab=vss}
T {640 um2 a side for 0.39 mV of Vt mismatch} -960 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -400 0 0 {name=M1N l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.4p as=33.4p pd=166.08u ps=186.68u}
C {lab_pin.sym} -880 -430 0 1 {name=l17 sig_type=std_logic lab=fn}
C {lab_pin.sym} -880 -370 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} -920 -400 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} -880 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as M1P} -960 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -250 0 0 {name=MPP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -880 -280 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -220 0 1 {name=l22 sig_type=std_logic lab=fp}
C {lab_pin.sym} -920 -250 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {precharge of fp} -960 -205 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -100 0 0 {name=MPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -880 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -70 0 1 {name=l26 sig_type=std_logic lab=fn}
C {lab_pin.sym} -920 -100 0 0 {name=l27 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {same as MPP} -960 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -900 50 0 0 {name=CFP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -900 20 0 1 {name=l29 sig_type=std_logic lab=fp}
C {lab_pin.sym} -900 80 0 1 {name=l30 sig_type=std_logic lab=vss}
T {220 fF holds fp within 0.15 V of vdd when the pair's channel forms} -960 95 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -900 200 0 0 {name=CFN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -900 170 0 1 {name=l31 sig_type=std_logic lab=fn}
C {lab_pin.sym} -900 230 0 1 {name=l32 sig_type=std_logic lab=vss}
T {same as CFP} -960 245 0 0 0.20 0.20 {}
T {latch} -660 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -700 0 0 {name=MT2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} -580 -730 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -670 0 1 {name=l34 sig_type=std_logic lab=top}
C {lab_pin.sym} -620 -700 0 0 {name=l35 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -580 -700 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {latch tail switch} -660 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -550 0 0 {name=MLPP l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} -580 -580 0 1 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} -580 -520 0 1 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} -620 -550 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} -580 -550 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cross-coupled pmos, 16 um2 for 0.1 mV at the input} -660 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=MLPN l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} -580 -430 0 1 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} -580 -370 0 1 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} -620 -400 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} -580 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {same as MLPP} -660 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -250 0 0 {name=MLNP l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} -580 -280 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} -580 -220 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -250 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} -580 -250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cross-coupled nmos, 8 um2} -660 -205 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -100 0 0 {name=MLNN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} -580 -130 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} -580 -70 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -100 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} -580 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {same as MLNP} -660 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 50 0 0 {name=MRP l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} -580 20 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} -580 80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 50 0 0 {name=l55 sig_type=std_logic lab=fp}
C {lab_pin.sym} -580 50 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds outp low until fp falls; 32 um2, as its Vt mismatch reaches the input divided only by the preamplifier's gain of about 16} -660 95 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 200 0 0 {name=MRN l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} -580 170 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} -580 230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 200 0 0 {name=l59 sig_type=std_logic lab=fn}
C {lab_pin.sym} -580 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {same as MRP} -660 245 0 0 0.20 0.20 {}
T {set-reset latch and output} -360 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -700 0 0 {name=MBPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} -280 -730 0 1 {name=l61 sig_type=std_logic lab=sb}
C {lab_pin.sym} -280 -670 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -700 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} -280 -700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {outp buffer, set input} -360 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -550 0 0 {name=MBPP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 -580 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -520 0 1 {name=l66 sig_type=std_logic lab=sb}
C {lab_pin.sym} -320 -550 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} -280 -550 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {twice the nmos} -360 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -400 0 0 {name=MBNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} -280 -430 0 1 {name=l69 sig_type=std_logic lab=rb}
C {lab_pin.sym} -280 -370 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -400 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} -280 -400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {outn buffer, reset input} -360 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -250 0 0 {name=MBNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 -280 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -220 0 1 {name=l74 sig_type=std_logic lab=rb}
C {lab_pin.sym} -320 -250 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} -280 -250 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {twice the nmos} -360 -205 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=MSA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 -130 0 1 {name=l77 sig_type=std_logic lab=qi}
C {lab_pin.sym} -280 -70 0 1 {name=l78 sig_type=std_logic lab=ns1}
C {lab_pin.sym} -320 -100 0 0 {name=l79 sig_type=std_logic lab=sb}
C {lab_pin.sym} -280 -100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {NAND of sb and qib} -360 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 50 0 0 {name=MSB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 20 0 1 {name=l81 sig_type=std_logic lab=ns1}
C {lab_pin.sym} -280 80 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 50 0 0 {name=l83 sig_type=std_logic lab=qib}
C {lab_pin.sym} -280 50 0 1 {name=l84 sig_type=std_logic lab=vss}
T {same as MSA} -360 95 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 200 0 0 {name=MSC l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 170 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 230 0 1 {name=l86 sig_type=std_logic lab=qi}
C {lab_pin.sym} -320 200 0 0 {name=l87 sig_type=std_logic lab=sb}
C {lab_pin.sym} -280 200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {one of two in parallel} -360 245 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 350 0 0 {name=MSD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 320 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 380 0 1 {name=l90 sig_type=std_logic lab=qi}
C {lab_pin.sym} -320 350 0 0 {name=l91 sig_type=std_logic lab=qib}
C {lab_pin.sym} -280 350 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {same as MSC} -360 395 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 500 0 0 {name=MRA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 470 0 1 {name=l93 sig_type=std_logic lab=qib}
C {lab_pin.sym} -280 530 0 1 {name=l94 sig_type=std_logic lab=nr1}
C {lab_pin.sym} -320 500 0 0 {name=l95 sig_type=std_logic lab=rb}
C {lab_pin.sym} -280 500 0 1 {name=l96 sig_type=std_logic lab=vss}
T {NAND of rb and qi} -360 545 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 650 0 0 {name=MRB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 620 0 1 {name=l97 sig_type=std_logic lab=nr1}
C {lab_pin.sym} -280 680 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 650 0 0 {name=l99 sig_type=std_logic lab=qi}
C {lab_pin.sym} -280 650 0 1 {name=l100 sig_type=std_logic lab=vss}
T {same as MRA} -360 695 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 800 0 0 {name=MRC l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 770 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 830 0 1 {name=l102 sig_type=std_logic lab=qib}
C {lab_pin.sym} -320 800 0 0 {name=l103 sig_type=std_logic lab=rb}
C {lab_pin.sym} -280 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {one of two in parallel} -360 845 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 950 0 0 {name=MRD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 920 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 980 0 1 {name=l106 sig_type=std_logic lab=qib}
C {lab_pin.sym} -320 950 0 0 {name=l107 sig_type=std_logic lab=qi}
C {lab_pin.sym} -280 950 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {same as MRC} -360 995 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1100 0 0 {name=MON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 1070 0 1 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} -280 1130 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1100 0 0 {name=l111 sig_type=std_logic lab=qib}
C {lab_pin.sym} -280 1100 0 1 {name=l112 sig_type=std_logic lab=vss}
T {output inverter} -360 1145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1250 0 0 {name=MOP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} -280 1220 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1280 0 1 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} -320 1250 0 0 {name=l115 sig_type=std_logic lab=qib}
C {lab_pin.sym} -280 1250 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {twice the nmos} -360 1295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1400 0 0 {name=MDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} -280 1370 0 1 {name=l117 sig_type=std_logic lab=qd}
C {lab_pin.sym} -280 1430 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1400 0 0 {name=l119 sig_type=std_logic lab=qi}
C {lab_pin.sym} -280 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {dummy of MON, loads qi as q loads qib} -360 1445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1550 0 0 {name=MDP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} -280 1520 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1580 0 1 {name=l122 sig_type=std_logic lab=qd}
C {lab_pin.sym} -320 1550 0 0 {name=l123 sig_type=std_logic lab=qi}
C {lab_pin.sym} -280 1550 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {dummy of MOP} -360 1595 0 0 0.20 0.20 {}
T {wire loads} 240 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 300 -700 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 -730 0 1 {name=l125 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 -670 0 1 {name=l126 sig_type=std_logic lab=vss}
T {input route} 240 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 -550 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 -580 0 1 {name=l127 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -520 0 1 {name=l128 sig_type=std_logic lab=vss}
T {input route} 240 -505 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 -400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l129 sig_type=std_logic lab=fp}
C {lab_pin.sym} 300 -370 0 1 {name=l130 sig_type=std_logic lab=vss}
T {preamplifier output} 240 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 -250 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -280 0 1 {name=l131 sig_type=std_logic lab=fn}
C {lab_pin.sym} 300 -220 0 1 {name=l132 sig_type=std_logic lab=vss}
T {preamplifier output} 240 -205 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -70 0 1 {name=l134 sig_type=std_logic lab=vss}
T {latch output} 240 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 50 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 20 0 1 {name=l135 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 80 0 1 {name=l136 sig_type=std_logic lab=vss}
T {latch output} 240 95 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 230 0 1 {name=l138 sig_type=std_logic lab=vss}
T {pair source} 240 245 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 320 0 1 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 380 0 1 {name=l140 sig_type=std_logic lab=vss}
T {latch tail} 240 395 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l141 sig_type=std_logic lab=clk}
C {lab_pin.sym} 300 530 0 1 {name=l142 sig_type=std_logic lab=vss}
T {clock route} 240 545 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 650 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l143 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 300 680 0 1 {name=l144 sig_type=std_logic lab=vss}
T {clock line} 240 695 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 830 0 1 {name=l146 sig_type=std_logic lab=vss}
T {output route} 240 845 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 300 950 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 920 0 1 {name=l147 sig_type=std_logic lab=qd}
C {lab_pin.sym} 300 980 0 1 {name=l148 sig_type=std_logic lab=vss}
T {matches q} 240 995 0 0 0.20 0.20 {}
