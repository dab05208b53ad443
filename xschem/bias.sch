v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=vref}
C {opin.sym} 120 -400 0 0 {name=p1 lab=vcm}
C {opin.sym} 240 -400 0 0 {name=p2 lab=ib1}
C {opin.sym} 360 -400 0 0 {name=p3 lab=ib2}
C {opin.sym} 480 -400 0 0 {name=p4 lab=ib3}
C {opin.sym} 600 -400 0 0 {name=p5 lab=ib4}
C {opin.sym} 660 -400 0 0 {name=p5a lab=ib5}
C {opin.sym} 720 -400 0 0 {name=p6 lab=loop_o}
C {ipin.sym} 840 -400 0 0 {name=p7 lab=loop_i}
C {iopin.sym} 960 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} 1080 -400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=25u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.75p as=5.5p pd=28.8u ps=34.4u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {master: 10 units of 2 uA, L=2u for matching} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M2 l=1u w=25u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.75p as=5.5p pd=28.8u ps=34.4u}
C {lab_pin.sym} 20 130 0 1 {name=l4 sig_type=std_logic lab=x0}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 160 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {cascode: same fingers, short L for headroom} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R1 w=1u l=84.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l8 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 350 0 0 {name=l9 sig_type=std_logic lab=pa}
T {cascode bias: 20 uA x 22k = 0.44 V, 0.1 V over vdsat at fast} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M3 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=11.4p as=14.4p pd=62.28u ps=82.88u}
C {lab_pin.sym} 20 450 0 1 {name=l10 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 510 0 1 {name=l11 sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=vss}
T {V-to-I follower, wide for 0.1 V over vdsat at 3.0 V and -40 C} 120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R10 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l14 sig_type=std_logic lab=vr}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=ra1}
T {Ra unit 7.5k, 8 in series = 60k} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 160 0 0 {name=R11 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 130 0 0 {name=l16 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 500 190 0 0 {name=l17 sig_type=std_logic lab=ra2}
T {unit, same as R10} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=R12 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 290 0 0 {name=l18 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 500 350 0 0 {name=l19 sig_type=std_logic lab=ra3}
T {unit, same as R11} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 480 0 0 {name=R13 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 450 0 0 {name=l20 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 500 510 0 0 {name=l21 sig_type=std_logic lab=ra4}
T {unit, same as R12} 540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 640 0 0 {name=R14 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 610 0 0 {name=l22 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 500 670 0 0 {name=l23 sig_type=std_logic lab=ra5}
T {unit, same as R13} 540 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=R15 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l24 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 500 830 0 0 {name=l25 sig_type=std_logic lab=ra6}
T {unit, same as R14} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 960 0 0 {name=R16 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 930 0 0 {name=l26 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 500 990 0 0 {name=l27 sig_type=std_logic lab=ra7}
T {unit, same as R15} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1120 0 0 {name=R17 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1090 0 0 {name=l28 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 500 1150 0 0 {name=l29 sig_type=std_logic lab=vss}
T {unit, same as R16} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l30 sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 670 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wire estimate} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C21 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 830 0 0 {name=l33 sig_type=std_logic lab=vss}
T {gate lines run along the mirror row} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=C22 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l34 sig_type=std_logic lab=pa}
C {lab_pin.sym} 0 990 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire estimate} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M30 l=2u w=60u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=11.4p as=12.15p pd=69.12u ps=74.72u}
C {lab_pin.sym} 1020 -30 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l37 sig_type=std_logic lab=xib1}
C {lab_pin.sym} 980 0 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {24 units = 48 uA} 1120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=M31 l=1u w=60u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=11.4p as=12.15p pd=69.12u ps=74.72u}
C {lab_pin.sym} 1020 130 0 1 {name=l40 sig_type=std_logic lab=xib1}
C {lab_pin.sym} 1020 190 0 1 {name=l41 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 980 160 0 0 {name=l42 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 160 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {matched to M30} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 320 0 0 {name=M32 l=2u w=15u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.85p as=3.6p pd=17.28u ps=22.88u}
C {lab_pin.sym} 1020 290 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 350 0 1 {name=l45 sig_type=std_logic lab=xib2}
C {lab_pin.sym} 980 320 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 320 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {6 units = 12 uA, stage 2 has gain in place to spare} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=M33 l=1u w=15u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.85p as=3.6p pd=17.28u ps=22.88u}
C {lab_pin.sym} 1020 450 0 1 {name=l48 sig_type=std_logic lab=xib2}
C {lab_pin.sym} 1020 510 0 1 {name=l49 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 980 480 0 0 {name=l50 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 480 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {matched to M32} 1120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 640 0 0 {name=M34 l=2u w=12.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.75p as=2.75p pd=17.2u ps=17.2u}
C {lab_pin.sym} 1020 610 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 670 0 1 {name=l53 sig_type=std_logic lab=xib3}
C {lab_pin.sym} 980 640 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 640 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {5 units = 10 uA} 1120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M35 l=1u w=12.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.75p as=2.75p pd=17.2u ps=17.2u}
C {lab_pin.sym} 1020 770 0 1 {name=l56 sig_type=std_logic lab=xib3}
C {lab_pin.sym} 1020 830 0 1 {name=l57 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 980 800 0 0 {name=l58 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 800 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {matched to M34} 1120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 960 0 0 {name=M36 l=2u w=12.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.75p as=2.75p pd=17.2u ps=17.2u}
C {lab_pin.sym} 1020 930 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 990 0 1 {name=l61 sig_type=std_logic lab=xib4}
C {lab_pin.sym} 980 960 0 0 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 960 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {5 units = 10 uA} 1120 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1120 0 0 {name=M37 l=1u w=12.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.75p as=2.75p pd=17.2u ps=17.2u}
C {lab_pin.sym} 1020 1090 0 1 {name=l64 sig_type=std_logic lab=xib4}
C {lab_pin.sym} 1020 1150 0 1 {name=l65 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 980 1120 0 0 {name=l66 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 1120 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {matched to M36} 1120 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1280 0 0 {name=M38 l=2u w=25u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.75p as=5.5p pd=28.8u ps=34.4u}
C {lab_pin.sym} 1020 1250 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1310 0 1 {name=l69 sig_type=std_logic lab=xvcm}
C {lab_pin.sym} 980 1280 0 0 {name=l70 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 1280 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {1:1 into Rb} 1120 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1440 0 0 {name=M39 l=1u w=25u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.75p as=5.5p pd=28.8u ps=34.4u}
C {lab_pin.sym} 1020 1410 0 1 {name=l72 sig_type=std_logic lab=xvcm}
C {lab_pin.sym} 1020 1470 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 1440 0 0 {name=l74 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 1440 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {matched to M38} 1120 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=M40 l=2u w=12.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.75p as=2.75p pd=17.2u ps=17.2u}
C {lab_pin.sym} 1020 1570 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1630 0 1 {name=l77 sig_type=std_logic lab=xnb}
C {lab_pin.sym} 980 1600 0 0 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 1600 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {amplifier bias 10 uA} 1120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1760 0 0 {name=M41 l=1u w=12.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.75p as=2.75p pd=17.2u ps=17.2u}
C {lab_pin.sym} 1020 1730 0 1 {name=l80 sig_type=std_logic lab=xnb}
C {lab_pin.sym} 1020 1790 0 1 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 1760 0 0 {name=l82 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 1760 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {matched to M40} 1120 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1920 0 0 {name=C42 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1890 0 0 {name=l84 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1000 1950 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate} 1040 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2080 0 0 {name=C43 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 2050 0 0 {name=l86 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1000 2110 0 0 {name=l87 sig_type=std_logic lab=vss}
T {wire estimate} 1040 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2240 0 0 {name=C44 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 2210 0 0 {name=l88 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1000 2270 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire estimate} 1040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2400 0 0 {name=C45 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 0 {name=l90 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1000 2430 0 0 {name=l91 sig_type=std_logic lab=vss}
T {wire estimate} 1040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R50 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l92 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 30 0 0 {name=l93 sig_type=std_logic lab=rb1}
T {Rb: 11 units of Ra's unit, vcm = 1.2 V x 11/8} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 160 0 0 {name=R51 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 130 0 0 {name=l94 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1500 190 0 0 {name=l95 sig_type=std_logic lab=rb2}
T {unit, same as R50} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 320 0 0 {name=R52 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 290 0 0 {name=l96 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1500 350 0 0 {name=l97 sig_type=std_logic lab=rb3}
T {unit, same as R51} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 480 0 0 {name=R53 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 450 0 0 {name=l98 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1500 510 0 0 {name=l99 sig_type=std_logic lab=rb4}
T {unit, same as R52} 1540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 640 0 0 {name=R54 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 610 0 0 {name=l100 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1500 670 0 0 {name=l101 sig_type=std_logic lab=rb5}
T {unit, same as R53} 1540 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R55 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l102 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1500 830 0 0 {name=l103 sig_type=std_logic lab=rb6}
T {unit, same as R54} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 960 0 0 {name=R56 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 930 0 0 {name=l104 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1500 990 0 0 {name=l105 sig_type=std_logic lab=rb7}
T {unit, same as R55} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1120 0 0 {name=R57 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1090 0 0 {name=l106 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1500 1150 0 0 {name=l107 sig_type=std_logic lab=rb8}
T {unit, same as R56} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1280 0 0 {name=R58 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1250 0 0 {name=l108 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 1500 1310 0 0 {name=l109 sig_type=std_logic lab=rb9}
T {unit, same as R57} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1440 0 0 {name=R59 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1410 0 0 {name=l110 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 1500 1470 0 0 {name=l111 sig_type=std_logic lab=rb10}
T {unit, same as R58} 1540 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=R60 w=1u l=28.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l112 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 1500 1630 0 0 {name=l113 sig_type=std_logic lab=vss}
T {unit, same as R59} 1540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1760 0 0 {name=C61 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1730 0 0 {name=l114 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 1790 0 0 {name=l115 sig_type=std_logic lab=vss}
T {2 pF: holds vcm against gate kickback} 1540 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1920 0 0 {name=C62 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1500 1890 0 0 {name=l116 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 1950 0 0 {name=l117 sig_type=std_logic lab=vss}
T {vcm runs to all three stages} 1540 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M70 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 2020 -30 0 1 {name=l118 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 30 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l120 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 0 0 1 {name=l121 sig_type=std_logic lab=vss}
T {bias diode, wide for 0.2 V vdsat} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 160 0 0 {name=M71 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 2020 130 0 1 {name=l122 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 190 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 160 0 0 {name=l124 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 160 0 1 {name=l125 sig_type=std_logic lab=vss}
T {tail 10 uA, wide to stay saturated at slow} 2120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=M72 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 2020 290 0 1 {name=l126 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2020 350 0 1 {name=l127 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 320 0 0 {name=l128 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 320 0 1 {name=l129 sig_type=std_logic lab=vss}
T {pair: weak inversion, long L for gain, wide so the tail keeps 0.1 V} 2120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=M73 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 2020 450 0 1 {name=l130 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 2020 510 0 1 {name=l131 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 480 0 0 {name=l132 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2020 480 0 1 {name=l133 sig_type=std_logic lab=vss}
T {matched to M72} 2120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 640 0 0 {name=M74 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.7p as=1.7p pd=10.68u ps=10.68u}
C {lab_pin.sym} 2020 610 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 670 0 1 {name=l135 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1980 640 0 0 {name=l136 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2020 640 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {load, long L for gain} 2120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=M75 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.7p as=1.7p pd=10.68u ps=10.68u}
C {lab_pin.sym} 2020 770 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 830 0 1 {name=l139 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 1980 800 0 0 {name=l140 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2020 800 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {matched to M74} 2120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 960 0 0 {name=C76 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 0 {name=l142 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 2000 990 0 0 {name=l143 sig_type=std_logic lab=vss}
T {1 pF dominant pole} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=M80 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 -30 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l145 sig_type=std_logic lab=su}
C {lab_pin.sym} 2480 0 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {weak pull-up, well under 1 uA} 2620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 160 0 0 {name=M81 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2520 130 0 1 {name=l148 sig_type=std_logic lab=su}
C {lab_pin.sym} 2520 190 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 160 0 0 {name=l150 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2520 160 0 1 {name=l151 sig_type=std_logic lab=vss}
T {turns start-up off once nb is up} 2620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 320 0 0 {name=M82 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2520 290 0 1 {name=l152 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2520 350 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 320 0 0 {name=l154 sig_type=std_logic lab=su}
C {lab_pin.sym} 2520 320 0 1 {name=l155 sig_type=std_logic lab=vss}
T {kicks the mirror on from zero current} 2620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2560 0 0 {name=M42 l=2u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=2.65p pd=11.52u ps=17.12u}
C {lab_pin.sym} 1020 2530 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2590 0 1 {name=l201 sig_type=std_logic lab=xib5}
C {lab_pin.sym} 980 2560 0 0 {name=l202 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 2560 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {4 units = 8 uA for the VGA} 1120 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2720 0 0 {name=M43 l=1u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=2.65p pd=11.52u ps=17.12u}
C {lab_pin.sym} 1020 2690 0 1 {name=l204 sig_type=std_logic lab=xib5}
C {lab_pin.sym} 1020 2750 0 1 {name=l205 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 980 2720 0 0 {name=l206 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1020 2720 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {matched to M42} 1120 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2880 0 0 {name=C46 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1000 2850 0 0 {name=l208 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 1000 2910 0 0 {name=l209 sig_type=std_logic lab=vss}
T {ib5 runs past stage 3 to the VGA} 1040 2860 0 0 0.2 0.2 {}
