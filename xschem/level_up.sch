v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=in}
C {opin.sym} 120 -400 0 0 {name=p1 lab=out}
C {iopin.sym} 240 -400 0 0 {name=p2 lab=vddd}
C {iopin.sym} 360 -400 0 0 {name=p3 lab=vdd}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vddd}
T {input inverter on vddd} 140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 -30 0 1 {name=l4 sig_type=std_logic lab=inb}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {input inverter on vddd} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l8 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wide: 1.08 V of gate drive at slow must overcome P1} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {same as M1} 140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=P1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 520 170 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 230 0 1 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 480 200 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {weak cross-coupled load} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=P2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1020 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 200 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {same as P1} 1140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MDN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 370 0 1 {name=l24 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {vddd present pulls low down} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MDP l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.05p as=0.05p pd=0.98u ps=0.98u}
C {lab_pin.sym} 520 370 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 430 0 1 {name=l29 sig_type=std_logic lab=low}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 520 400 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {some 50 nA; gate on vddd so it is strongest with vddd absent} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 370 0 1 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=low}
C {lab_pin.sym} 1020 400 0 1 {name=l35 sig_type=std_logic lab=vss}
T {keeper: out low while vddd is absent} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MKI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l36 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=low}
C {lab_pin.sym} 20 600 0 1 {name=l39 sig_type=std_logic lab=vss}
T {holds inb, which floats while vddd is absent} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MB1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 570 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l41 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 600 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {buffer} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MB1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 570 0 1 {name=l44 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 630 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 600 0 1 {name=l47 sig_type=std_logic lab=vss}
T {buffer} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MB2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 770 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 800 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {drives the DAC switches} 140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MB2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 770 0 1 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 830 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 800 0 1 {name=l55 sig_type=std_logic lab=vss}
T {drives the DAC switches} 640 780 0 0 0.2 0.2 {}
