v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=range}
C {opin.sym} 120 -400 0 0 {name=p1 lab=sel}
C {opin.sym} 240 -400 0 0 {name=p2 lab=sel_b}
C {iopin.sym} 360 -400 0 0 {name=p3 lab=vdd}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {a few pF in a few ns} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 20 130 0 1 {name=l4 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 160 0 1 {name=l7 sig_type=std_logic lab=vss}
T {half the PMOS width} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 520 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l9 sig_type=std_logic lab=sel}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 520 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {same load as sel_b} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 520 130 0 1 {name=l12 sig_type=std_logic lab=sel}
C {lab_pin.sym} 520 190 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 160 0 0 {name=l14 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 520 160 0 1 {name=l15 sig_type=std_logic lab=vss}
T {matched to M3} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=C5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l16 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 0 350 0 0 {name=l17 sig_type=std_logic lab=vss}
T {bank gate lines} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 320 0 0 {name=C6 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l18 sig_type=std_logic lab=sel}
C {lab_pin.sym} 500 350 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wire estimate} 540 300 0 0 0.2 0.2 {}
