v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=vref}
C {ipin.sym} 120 -400 0 0 {name=p1 lab=code3}
C {ipin.sym} 240 -400 0 0 {name=p2 lab=code2}
C {ipin.sym} 360 -400 0 0 {name=p3 lab=code1}
C {ipin.sym} 480 -400 0 0 {name=p4 lab=code0}
C {opin.sym} 600 -400 0 0 {name=p5 lab=vtap}
C {iopin.sym} 720 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} 840 -400 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R0 w=1u l=45.07u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=vss}
T {bottom: lifts every tap by 0.11 V, so the tune PMOS carries 64% of G3} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=R1 w=1u l=5.865u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 190 0 0 {name=l3 sig_type=std_logic lab=t0}
T {taps spaced from the servo sweep at tt, 27 C} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=R2 w=1u l=6.234u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l4 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 350 0 0 {name=l5 sig_type=std_logic lab=t1}
T {unit, same as R1} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=R3 w=1u l=6.626u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l6 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 510 0 0 {name=l7 sig_type=std_logic lab=t2}
T {unit, same as R2} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 640 0 0 {name=R4 w=1u l=7.035u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l8 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 670 0 0 {name=l9 sig_type=std_logic lab=t3}
T {unit, same as R3} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R5 w=1u l=7.463u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l10 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 830 0 0 {name=l11 sig_type=std_logic lab=t4}
T {unit, same as R4} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=R6 w=1u l=7.913u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l12 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 990 0 0 {name=l13 sig_type=std_logic lab=t5}
T {unit, same as R5} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1120 0 0 {name=R7 w=1u l=8.384u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l14 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 1150 0 0 {name=l15 sig_type=std_logic lab=t6}
T {unit, same as R6} 40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1280 0 0 {name=R8 w=1u l=8.88u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l16 sig_type=std_logic lab=t8}
C {lab_pin.sym} 0 1310 0 0 {name=l17 sig_type=std_logic lab=t7}
T {unit, same as R7} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1440 0 0 {name=R9 w=1u l=10.76u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l18 sig_type=std_logic lab=t9}
C {lab_pin.sym} 0 1470 0 0 {name=l19 sig_type=std_logic lab=t8}
T {unit, same as R8} 40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=R10 w=1u l=11.53u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l20 sig_type=std_logic lab=t10}
C {lab_pin.sym} 0 1630 0 0 {name=l21 sig_type=std_logic lab=t9}
T {unit, same as R9} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1760 0 0 {name=R11 w=1u l=12.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l22 sig_type=std_logic lab=t11}
C {lab_pin.sym} 0 1790 0 0 {name=l23 sig_type=std_logic lab=t10}
T {unit, same as R10} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1920 0 0 {name=R12 w=1u l=13.12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l24 sig_type=std_logic lab=t12}
C {lab_pin.sym} 0 1950 0 0 {name=l25 sig_type=std_logic lab=t11}
T {unit, same as R11} 40 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2080 0 0 {name=R13 w=1u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l26 sig_type=std_logic lab=t13}
C {lab_pin.sym} 0 2110 0 0 {name=l27 sig_type=std_logic lab=t12}
T {unit, same as R12} 40 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2240 0 0 {name=R14 w=1u l=14.93u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l28 sig_type=std_logic lab=t14}
C {lab_pin.sym} 0 2270 0 0 {name=l29 sig_type=std_logic lab=t13}
T {unit, same as R13} 40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2400 0 0 {name=R15 w=1u l=15.93u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l30 sig_type=std_logic lab=t15}
C {lab_pin.sym} 0 2430 0 0 {name=l31 sig_type=std_logic lab=t14}
T {unit, same as R14} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2560 0 0 {name=R16 w=1u l=225.53u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2530 0 0 {name=l32 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 2590 0 0 {name=l33 sig_type=std_logic lab=t15}
T {top: the tune needs less than half of vref} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M100 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l35 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 480 0 0 0 {name=l36 sig_type=std_logic lab=code0}
C {lab_pin.sym} 520 0 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {small input load for the 1k source} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=M101 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 130 0 1 {name=l38 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 520 190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 160 0 0 {name=l40 sig_type=std_logic lab=code0}
C {lab_pin.sym} 520 160 0 1 {name=l41 sig_type=std_logic lab=vss}
T {matched to M100} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 320 0 0 {name=M102 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 290 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 350 0 1 {name=l43 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 480 320 0 0 {name=l44 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 520 320 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {matched to M101} 620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 480 0 0 {name=M103 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 450 0 1 {name=l46 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 520 510 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 480 0 0 {name=l48 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 520 480 0 1 {name=l49 sig_type=std_logic lab=vss}
T {matched to M102} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 640 0 0 {name=M104 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 610 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 670 0 1 {name=l51 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 480 640 0 0 {name=l52 sig_type=std_logic lab=code1}
C {lab_pin.sym} 520 640 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {matched to M103} 620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=M105 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 770 0 1 {name=l54 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 520 830 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l56 sig_type=std_logic lab=code1}
C {lab_pin.sym} 520 800 0 1 {name=l57 sig_type=std_logic lab=vss}
T {matched to M104} 620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 960 0 0 {name=M106 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 930 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 990 0 1 {name=l59 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 480 960 0 0 {name=l60 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 520 960 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {matched to M105} 620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1120 0 0 {name=M107 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 1090 0 1 {name=l62 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 520 1150 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1120 0 0 {name=l64 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 520 1120 0 1 {name=l65 sig_type=std_logic lab=vss}
T {matched to M106} 620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1280 0 0 {name=M108 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 1250 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1310 0 1 {name=l67 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 480 1280 0 0 {name=l68 sig_type=std_logic lab=code2}
C {lab_pin.sym} 520 1280 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {matched to M107} 620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1440 0 0 {name=M109 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 1410 0 1 {name=l70 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 520 1470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1440 0 0 {name=l72 sig_type=std_logic lab=code2}
C {lab_pin.sym} 520 1440 0 1 {name=l73 sig_type=std_logic lab=vss}
T {matched to M108} 620 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1600 0 0 {name=M110 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 1570 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1630 0 1 {name=l75 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 480 1600 0 0 {name=l76 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 520 1600 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {matched to M109} 620 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1760 0 0 {name=M111 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 1730 0 1 {name=l78 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 520 1790 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1760 0 0 {name=l80 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 520 1760 0 1 {name=l81 sig_type=std_logic lab=vss}
T {matched to M110} 620 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1920 0 0 {name=M112 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 1890 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1950 0 1 {name=l83 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 480 1920 0 0 {name=l84 sig_type=std_logic lab=code3}
C {lab_pin.sym} 520 1920 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {matched to M111} 620 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2080 0 0 {name=M113 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 2050 0 1 {name=l86 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 520 2110 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2080 0 0 {name=l88 sig_type=std_logic lab=code3}
C {lab_pin.sym} 520 2080 0 1 {name=l89 sig_type=std_logic lab=vss}
T {matched to M112} 620 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2240 0 0 {name=M114 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 520 2210 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2270 0 1 {name=l91 sig_type=std_logic lab=ct3}
C {lab_pin.sym} 480 2240 0 0 {name=l92 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 520 2240 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {matched to M113} 620 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2400 0 0 {name=M115 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 2370 0 1 {name=l94 sig_type=std_logic lab=ct3}
C {lab_pin.sym} 520 2430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2400 0 0 {name=l96 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 520 2400 0 1 {name=l97 sig_type=std_logic lab=vss}
T {matched to M114} 620 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M200 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l98 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 1020 30 0 1 {name=l99 sig_type=std_logic lab=t0}
C {lab_pin.sym} 980 0 0 0 {name=l100 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 0 0 1 {name=l101 sig_type=std_logic lab=vss}
T {TG, min size: it carries no DC current} 1120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=M201 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 130 0 1 {name=l102 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1020 190 0 1 {name=l103 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 980 160 0 0 {name=l104 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 160 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {matched to M200} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 320 0 0 {name=M202 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 290 0 1 {name=l106 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 1020 350 0 1 {name=l107 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 320 0 0 {name=l108 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 320 0 1 {name=l109 sig_type=std_logic lab=vss}
T {matched to M201} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=M203 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 450 0 1 {name=l110 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 510 0 1 {name=l111 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 980 480 0 0 {name=l112 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 480 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {matched to M202} 1120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=M204 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 610 0 1 {name=l114 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 1020 670 0 1 {name=l115 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 640 0 0 {name=l116 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 640 0 1 {name=l117 sig_type=std_logic lab=vss}
T {matched to M203} 1120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M205 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 770 0 1 {name=l118 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 830 0 1 {name=l119 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 980 800 0 0 {name=l120 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 800 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {matched to M204} 1120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 960 0 0 {name=M206 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 930 0 1 {name=l122 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 1020 990 0 1 {name=l123 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 960 0 0 {name=l124 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 960 0 1 {name=l125 sig_type=std_logic lab=vss}
T {matched to M205} 1120 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1120 0 0 {name=M207 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 1090 0 1 {name=l126 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1020 1150 0 1 {name=l127 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 980 1120 0 0 {name=l128 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 1120 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {matched to M206} 1120 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1280 0 0 {name=M208 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 1250 0 1 {name=l130 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 1020 1310 0 1 {name=l131 sig_type=std_logic lab=t4}
C {lab_pin.sym} 980 1280 0 0 {name=l132 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 1280 0 1 {name=l133 sig_type=std_logic lab=vss}
T {matched to M207} 1120 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1440 0 0 {name=M209 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 1410 0 1 {name=l134 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1020 1470 0 1 {name=l135 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 980 1440 0 0 {name=l136 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 1440 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {matched to M208} 1120 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1600 0 0 {name=M210 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 1570 0 1 {name=l138 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 sig_type=std_logic lab=t5}
C {lab_pin.sym} 980 1600 0 0 {name=l140 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 1600 0 1 {name=l141 sig_type=std_logic lab=vss}
T {matched to M209} 1120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1760 0 0 {name=M211 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 1730 0 1 {name=l142 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1020 1790 0 1 {name=l143 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 980 1760 0 0 {name=l144 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 1760 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {matched to M210} 1120 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1920 0 0 {name=M212 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 1890 0 1 {name=l146 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 1020 1950 0 1 {name=l147 sig_type=std_logic lab=t6}
C {lab_pin.sym} 980 1920 0 0 {name=l148 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 1920 0 1 {name=l149 sig_type=std_logic lab=vss}
T {matched to M211} 1120 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2080 0 0 {name=M213 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 2050 0 1 {name=l150 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1020 2110 0 1 {name=l151 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 980 2080 0 0 {name=l152 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 2080 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {matched to M212} 1120 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2240 0 0 {name=M214 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 2210 0 1 {name=l154 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 1020 2270 0 1 {name=l155 sig_type=std_logic lab=t7}
C {lab_pin.sym} 980 2240 0 0 {name=l156 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 2240 0 1 {name=l157 sig_type=std_logic lab=vss}
T {matched to M213} 1120 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2400 0 0 {name=M215 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 2370 0 1 {name=l158 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1020 2430 0 1 {name=l159 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 980 2400 0 0 {name=l160 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 2400 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {matched to M214} 1120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2560 0 0 {name=M216 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 2530 0 1 {name=l162 sig_type=std_logic lab=n0_4}
C {lab_pin.sym} 1020 2590 0 1 {name=l163 sig_type=std_logic lab=t8}
C {lab_pin.sym} 980 2560 0 0 {name=l164 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 2560 0 1 {name=l165 sig_type=std_logic lab=vss}
T {matched to M215} 1120 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2720 0 0 {name=M217 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 2690 0 1 {name=l166 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1020 2750 0 1 {name=l167 sig_type=std_logic lab=n0_4}
C {lab_pin.sym} 980 2720 0 0 {name=l168 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 2720 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {matched to M216} 1120 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2880 0 0 {name=M218 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 2850 0 1 {name=l170 sig_type=std_logic lab=n0_4}
C {lab_pin.sym} 1020 2910 0 1 {name=l171 sig_type=std_logic lab=t9}
C {lab_pin.sym} 980 2880 0 0 {name=l172 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 2880 0 1 {name=l173 sig_type=std_logic lab=vss}
T {matched to M217} 1120 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3040 0 0 {name=M219 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3010 0 1 {name=l174 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1020 3070 0 1 {name=l175 sig_type=std_logic lab=n0_4}
C {lab_pin.sym} 980 3040 0 0 {name=l176 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 3040 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {matched to M218} 1120 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3200 0 0 {name=M220 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3170 0 1 {name=l178 sig_type=std_logic lab=n0_5}
C {lab_pin.sym} 1020 3230 0 1 {name=l179 sig_type=std_logic lab=t10}
C {lab_pin.sym} 980 3200 0 0 {name=l180 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 3200 0 1 {name=l181 sig_type=std_logic lab=vss}
T {matched to M219} 1120 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3360 0 0 {name=M221 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3330 0 1 {name=l182 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1020 3390 0 1 {name=l183 sig_type=std_logic lab=n0_5}
C {lab_pin.sym} 980 3360 0 0 {name=l184 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 3360 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {matched to M220} 1120 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3520 0 0 {name=M222 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3490 0 1 {name=l186 sig_type=std_logic lab=n0_5}
C {lab_pin.sym} 1020 3550 0 1 {name=l187 sig_type=std_logic lab=t11}
C {lab_pin.sym} 980 3520 0 0 {name=l188 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 3520 0 1 {name=l189 sig_type=std_logic lab=vss}
T {matched to M221} 1120 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3680 0 0 {name=M223 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3650 0 1 {name=l190 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1020 3710 0 1 {name=l191 sig_type=std_logic lab=n0_5}
C {lab_pin.sym} 980 3680 0 0 {name=l192 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 3680 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {matched to M222} 1120 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3840 0 0 {name=M224 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3810 0 1 {name=l194 sig_type=std_logic lab=n0_6}
C {lab_pin.sym} 1020 3870 0 1 {name=l195 sig_type=std_logic lab=t12}
C {lab_pin.sym} 980 3840 0 0 {name=l196 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 3840 0 1 {name=l197 sig_type=std_logic lab=vss}
T {matched to M223} 1120 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4000 0 0 {name=M225 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 3970 0 1 {name=l198 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1020 4030 0 1 {name=l199 sig_type=std_logic lab=n0_6}
C {lab_pin.sym} 980 4000 0 0 {name=l200 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 4000 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {matched to M224} 1120 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4160 0 0 {name=M226 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 4130 0 1 {name=l202 sig_type=std_logic lab=n0_6}
C {lab_pin.sym} 1020 4190 0 1 {name=l203 sig_type=std_logic lab=t13}
C {lab_pin.sym} 980 4160 0 0 {name=l204 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 4160 0 1 {name=l205 sig_type=std_logic lab=vss}
T {matched to M225} 1120 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4320 0 0 {name=M227 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 4290 0 1 {name=l206 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1020 4350 0 1 {name=l207 sig_type=std_logic lab=n0_6}
C {lab_pin.sym} 980 4320 0 0 {name=l208 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 4320 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {matched to M226} 1120 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4480 0 0 {name=M228 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 4450 0 1 {name=l210 sig_type=std_logic lab=n0_7}
C {lab_pin.sym} 1020 4510 0 1 {name=l211 sig_type=std_logic lab=t14}
C {lab_pin.sym} 980 4480 0 0 {name=l212 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 4480 0 1 {name=l213 sig_type=std_logic lab=vss}
T {matched to M227} 1120 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4640 0 0 {name=M229 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 4610 0 1 {name=l214 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1020 4670 0 1 {name=l215 sig_type=std_logic lab=n0_7}
C {lab_pin.sym} 980 4640 0 0 {name=l216 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 4640 0 1 {name=l217 sig_type=std_logic lab=vdd}
T {matched to M228} 1120 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4800 0 0 {name=M230 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 4770 0 1 {name=l218 sig_type=std_logic lab=n0_7}
C {lab_pin.sym} 1020 4830 0 1 {name=l219 sig_type=std_logic lab=t15}
C {lab_pin.sym} 980 4800 0 0 {name=l220 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 1020 4800 0 1 {name=l221 sig_type=std_logic lab=vss}
T {matched to M229} 1120 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4960 0 0 {name=M231 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 4930 0 1 {name=l222 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1020 4990 0 1 {name=l223 sig_type=std_logic lab=n0_7}
C {lab_pin.sym} 980 4960 0 0 {name=l224 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1020 4960 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {matched to M230} 1120 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M232 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l226 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 1520 30 0 1 {name=l227 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 1480 0 0 0 {name=l228 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 0 0 1 {name=l229 sig_type=std_logic lab=vss}
T {matched to M232} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 160 0 0 {name=M233 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 130 0 1 {name=l230 sig_type=std_logic lab=n0_0}
C {lab_pin.sym} 1520 190 0 1 {name=l231 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 1480 160 0 0 {name=l232 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 160 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {matched to M232} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 320 0 0 {name=M234 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 290 0 1 {name=l234 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 1520 350 0 1 {name=l235 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 1480 320 0 0 {name=l236 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 320 0 1 {name=l237 sig_type=std_logic lab=vss}
T {matched to M233} 1620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 480 0 0 {name=M235 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 450 0 1 {name=l238 sig_type=std_logic lab=n0_1}
C {lab_pin.sym} 1520 510 0 1 {name=l239 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 1480 480 0 0 {name=l240 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 480 0 1 {name=l241 sig_type=std_logic lab=vdd}
T {matched to M234} 1620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 640 0 0 {name=M236 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 610 0 1 {name=l242 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 1520 670 0 1 {name=l243 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 1480 640 0 0 {name=l244 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 640 0 1 {name=l245 sig_type=std_logic lab=vss}
T {matched to M235} 1620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=M237 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 770 0 1 {name=l246 sig_type=std_logic lab=n0_2}
C {lab_pin.sym} 1520 830 0 1 {name=l247 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 1480 800 0 0 {name=l248 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 800 0 1 {name=l249 sig_type=std_logic lab=vdd}
T {matched to M236} 1620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 960 0 0 {name=M238 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 930 0 1 {name=l250 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 1520 990 0 1 {name=l251 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 1480 960 0 0 {name=l252 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 960 0 1 {name=l253 sig_type=std_logic lab=vss}
T {matched to M237} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1120 0 0 {name=M239 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 1090 0 1 {name=l254 sig_type=std_logic lab=n0_3}
C {lab_pin.sym} 1520 1150 0 1 {name=l255 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 1480 1120 0 0 {name=l256 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 1120 0 1 {name=l257 sig_type=std_logic lab=vdd}
T {matched to M238} 1620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1280 0 0 {name=M240 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 1250 0 1 {name=l258 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 1520 1310 0 1 {name=l259 sig_type=std_logic lab=n0_4}
C {lab_pin.sym} 1480 1280 0 0 {name=l260 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 1280 0 1 {name=l261 sig_type=std_logic lab=vss}
T {matched to M239} 1620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1440 0 0 {name=M241 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 1410 0 1 {name=l262 sig_type=std_logic lab=n0_4}
C {lab_pin.sym} 1520 1470 0 1 {name=l263 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 1480 1440 0 0 {name=l264 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 1440 0 1 {name=l265 sig_type=std_logic lab=vdd}
T {matched to M240} 1620 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=M242 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 1570 0 1 {name=l266 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 1520 1630 0 1 {name=l267 sig_type=std_logic lab=n0_5}
C {lab_pin.sym} 1480 1600 0 0 {name=l268 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 1600 0 1 {name=l269 sig_type=std_logic lab=vss}
T {matched to M241} 1620 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1760 0 0 {name=M243 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 1730 0 1 {name=l270 sig_type=std_logic lab=n0_5}
C {lab_pin.sym} 1520 1790 0 1 {name=l271 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 1480 1760 0 0 {name=l272 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 1760 0 1 {name=l273 sig_type=std_logic lab=vdd}
T {matched to M242} 1620 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1920 0 0 {name=M244 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 1890 0 1 {name=l274 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 1520 1950 0 1 {name=l275 sig_type=std_logic lab=n0_6}
C {lab_pin.sym} 1480 1920 0 0 {name=l276 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 1920 0 1 {name=l277 sig_type=std_logic lab=vss}
T {matched to M243} 1620 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2080 0 0 {name=M245 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 2050 0 1 {name=l278 sig_type=std_logic lab=n0_6}
C {lab_pin.sym} 1520 2110 0 1 {name=l279 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 1480 2080 0 0 {name=l280 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 2080 0 1 {name=l281 sig_type=std_logic lab=vdd}
T {matched to M244} 1620 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2240 0 0 {name=M246 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 2210 0 1 {name=l282 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 1520 2270 0 1 {name=l283 sig_type=std_logic lab=n0_7}
C {lab_pin.sym} 1480 2240 0 0 {name=l284 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 1520 2240 0 1 {name=l285 sig_type=std_logic lab=vss}
T {matched to M245} 1620 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2400 0 0 {name=M247 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 2370 0 1 {name=l286 sig_type=std_logic lab=n0_7}
C {lab_pin.sym} 1520 2430 0 1 {name=l287 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 1480 2400 0 0 {name=l288 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1520 2400 0 1 {name=l289 sig_type=std_logic lab=vdd}
T {matched to M246} 1620 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M248 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l290 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 2020 30 0 1 {name=l291 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 1980 0 0 0 {name=l292 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2020 0 0 1 {name=l293 sig_type=std_logic lab=vss}
T {matched to M248} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 160 0 0 {name=M249 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 130 0 1 {name=l294 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 2020 190 0 1 {name=l295 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1980 160 0 0 {name=l296 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 2020 160 0 1 {name=l297 sig_type=std_logic lab=vdd}
T {matched to M248} 2120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=M250 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 290 0 1 {name=l298 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 2020 350 0 1 {name=l299 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 1980 320 0 0 {name=l300 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 2020 320 0 1 {name=l301 sig_type=std_logic lab=vss}
T {matched to M249} 2120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=M251 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 450 0 1 {name=l302 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 2020 510 0 1 {name=l303 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 1980 480 0 0 {name=l304 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2020 480 0 1 {name=l305 sig_type=std_logic lab=vdd}
T {matched to M250} 2120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 640 0 0 {name=M252 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 610 0 1 {name=l306 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 2020 670 0 1 {name=l307 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 1980 640 0 0 {name=l308 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2020 640 0 1 {name=l309 sig_type=std_logic lab=vss}
T {matched to M251} 2120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=M253 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 770 0 1 {name=l310 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 2020 830 0 1 {name=l311 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 1980 800 0 0 {name=l312 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 2020 800 0 1 {name=l313 sig_type=std_logic lab=vdd}
T {matched to M252} 2120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 960 0 0 {name=M254 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 930 0 1 {name=l314 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 2020 990 0 1 {name=l315 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 1980 960 0 0 {name=l316 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 2020 960 0 1 {name=l317 sig_type=std_logic lab=vss}
T {matched to M253} 2120 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1120 0 0 {name=M255 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 1090 0 1 {name=l318 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 2020 1150 0 1 {name=l319 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 1980 1120 0 0 {name=l320 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2020 1120 0 1 {name=l321 sig_type=std_logic lab=vdd}
T {matched to M254} 2120 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M256 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 -30 0 1 {name=l322 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2520 30 0 1 {name=l323 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 2480 0 0 0 {name=l324 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 2520 0 0 1 {name=l325 sig_type=std_logic lab=vss}
T {matched to M256} 2620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 160 0 0 {name=M257 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 130 0 1 {name=l326 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 2520 190 0 1 {name=l327 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2480 160 0 0 {name=l328 sig_type=std_logic lab=ct3}
C {lab_pin.sym} 2520 160 0 1 {name=l329 sig_type=std_logic lab=vdd}
T {matched to M256} 2620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 320 0 0 {name=M258 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 290 0 1 {name=l330 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2520 350 0 1 {name=l331 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 2480 320 0 0 {name=l332 sig_type=std_logic lab=ct3}
C {lab_pin.sym} 2520 320 0 1 {name=l333 sig_type=std_logic lab=vss}
T {matched to M257} 2620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 480 0 0 {name=M259 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 450 0 1 {name=l334 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 2520 510 0 1 {name=l335 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2480 480 0 0 {name=l336 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 2520 480 0 1 {name=l337 sig_type=std_logic lab=vdd}
T {matched to M258} 2620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 640 0 0 {name=C300 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2500 610 0 0 {name=l338 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2500 670 0 0 {name=l339 sig_type=std_logic lab=vss}
T {vtap runs to the servo} 2540 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2560 0 0 {name=C301 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 2530 0 0 {name=l340 sig_type=std_logic lab=ct0}
C {lab_pin.sym} 500 2590 0 0 {name=l341 sig_type=std_logic lab=vss}
T {wire estimate} 540 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2720 0 0 {name=C302 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 2690 0 0 {name=l342 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 500 2750 0 0 {name=l343 sig_type=std_logic lab=vss}
T {wire estimate} 540 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2880 0 0 {name=C303 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 2850 0 0 {name=l344 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 500 2910 0 0 {name=l345 sig_type=std_logic lab=vss}
T {wire estimate} 540 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3040 0 0 {name=C304 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 3010 0 0 {name=l346 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 500 3070 0 0 {name=l347 sig_type=std_logic lab=vss}
T {wire estimate} 540 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3200 0 0 {name=C305 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 3170 0 0 {name=l348 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 500 3230 0 0 {name=l349 sig_type=std_logic lab=vss}
T {wire estimate} 540 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3360 0 0 {name=C306 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 3330 0 0 {name=l350 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 500 3390 0 0 {name=l351 sig_type=std_logic lab=vss}
T {wire estimate} 540 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3520 0 0 {name=C307 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 3490 0 0 {name=l352 sig_type=std_logic lab=ct3}
C {lab_pin.sym} 500 3550 0 0 {name=l353 sig_type=std_logic lab=vss}
T {wire estimate} 540 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3680 0 0 {name=C308 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 3650 0 0 {name=l354 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 500 3710 0 0 {name=l355 sig_type=std_logic lab=vss}
T {wire estimate} 540 3660 0 0 0.2 0.2 {}
