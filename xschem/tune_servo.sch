v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p0 lab=vtap}
C {ipin.sym} 120 -400 0 0 {name=p1 lab=vcm}
C {ipin.sym} 240 -400 0 0 {name=p2 lab=ib}
C {opin.sym} 360 -400 0 0 {name=p3 lab=vtune}
C {opin.sym} 480 -400 0 0 {name=p4 lab=loop_o}
C {ipin.sym} 600 -400 0 0 {name=p5 lab=loop_i}
C {opin.sym} 720 -400 0 0 {name=p6 lab=vi_o}
C {ipin.sym} 840 -400 0 0 {name=p7 lab=vi_i}
C {iopin.sym} 960 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} 1080 -400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=96.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=nb}
T {25k x 10 uA = 0.25 V cascode bias} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=nx}
C {lab_pin.sym} -20 160 0 0 {name=l4 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 160 0 1 {name=l5 sig_type=std_logic lab=vss}
T {cascode of the ib diode} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M2 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=nx}
C {lab_pin.sym} 20 350 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 320 0 1 {name=l9 sig_type=std_logic lab=vss}
T {ib diode, 10 uA, long L} 120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 20 450 0 1 {name=l10 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 20 510 0 1 {name=l11 sig_type=std_logic lab=nx3}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=vss}
T {cascoded 1:1 copy to the PMOS bias} 120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M4 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 20 610 0 1 {name=l14 sig_type=std_logic lab=nx3}
C {lab_pin.sym} 20 670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 640 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 640 0 1 {name=l17 sig_type=std_logic lab=vss}
T {matched to M3} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 830 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wire estimate} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M10 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 520 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=px}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {PMOS bias diode, 10 uA} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 160 0 0 {name=M11 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 520 130 0 1 {name=l24 sig_type=std_logic lab=px}
C {lab_pin.sym} 520 190 0 1 {name=l25 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 480 160 0 0 {name=l26 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 520 160 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {its cascode} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=R12 w=1u l=96.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 290 0 0 {name=l28 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 500 350 0 0 {name=l29 sig_type=std_logic lab=ppa}
T {0.25 V cascode bias} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 480 0 0 {name=M13 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 520 450 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 510 0 1 {name=l31 sig_type=std_logic lab=lx}
C {lab_pin.sym} 480 480 0 0 {name=l32 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 520 480 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {level current 10 uA into the string} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 640 0 0 {name=M14 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 520 610 0 1 {name=l34 sig_type=std_logic lab=lx}
C {lab_pin.sym} 520 670 0 1 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 640 0 0 {name=l36 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 520 640 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {cascoded so the level ignores vdd} 620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R15 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1000 30 0 0 {name=l39 sig_type=std_logic lab=nd}
T {2.5k unit: 25 mV replica Vds} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=R100 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 130 0 0 {name=l40 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1000 190 0 0 {name=l41 sig_type=std_logic lab=lv1}
T {level string: 65.5 units of the Vds unit, so the ratio has no TC} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=R101 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 290 0 0 {name=l42 sig_type=std_logic lab=lv1}
C {lab_pin.sym} 1000 350 0 0 {name=l43 sig_type=std_logic lab=lv2}
T {unit, same as R100} 1040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=R102 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 0 {name=l44 sig_type=std_logic lab=lv2}
C {lab_pin.sym} 1000 510 0 0 {name=l45 sig_type=std_logic lab=lv3}
T {unit, same as R101} 1040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 640 0 0 {name=R103 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 610 0 0 {name=l46 sig_type=std_logic lab=lv3}
C {lab_pin.sym} 1000 670 0 0 {name=l47 sig_type=std_logic lab=lv4}
T {unit, same as R102} 1040 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R104 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l48 sig_type=std_logic lab=lv4}
C {lab_pin.sym} 1000 830 0 0 {name=l49 sig_type=std_logic lab=lv5}
T {unit, same as R103} 1040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 960 0 0 {name=R105 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 930 0 0 {name=l50 sig_type=std_logic lab=lv5}
C {lab_pin.sym} 1000 990 0 0 {name=l51 sig_type=std_logic lab=lv6}
T {unit, same as R104} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1120 0 0 {name=R106 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l52 sig_type=std_logic lab=lv6}
C {lab_pin.sym} 1000 1150 0 0 {name=l53 sig_type=std_logic lab=lv7}
T {unit, same as R105} 1040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1280 0 0 {name=R107 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1250 0 0 {name=l54 sig_type=std_logic lab=lv7}
C {lab_pin.sym} 1000 1310 0 0 {name=l55 sig_type=std_logic lab=lv8}
T {unit, same as R106} 1040 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1440 0 0 {name=R108 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l56 sig_type=std_logic lab=lv8}
C {lab_pin.sym} 1000 1470 0 0 {name=l57 sig_type=std_logic lab=lv9}
T {unit, same as R107} 1040 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=R109 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l58 sig_type=std_logic lab=lv9}
C {lab_pin.sym} 1000 1630 0 0 {name=l59 sig_type=std_logic lab=lv10}
T {unit, same as R108} 1040 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1760 0 0 {name=R110 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1730 0 0 {name=l60 sig_type=std_logic lab=lv10}
C {lab_pin.sym} 1000 1790 0 0 {name=l61 sig_type=std_logic lab=lv11}
T {unit, same as R109} 1040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1920 0 0 {name=R111 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1890 0 0 {name=l62 sig_type=std_logic lab=lv11}
C {lab_pin.sym} 1000 1950 0 0 {name=l63 sig_type=std_logic lab=lv12}
T {unit, same as R110} 1040 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2080 0 0 {name=R112 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2050 0 0 {name=l64 sig_type=std_logic lab=lv12}
C {lab_pin.sym} 1000 2110 0 0 {name=l65 sig_type=std_logic lab=lv13}
T {unit, same as R111} 1040 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2240 0 0 {name=R113 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2210 0 0 {name=l66 sig_type=std_logic lab=lv13}
C {lab_pin.sym} 1000 2270 0 0 {name=l67 sig_type=std_logic lab=lv14}
T {unit, same as R112} 1040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2400 0 0 {name=R114 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l68 sig_type=std_logic lab=lv14}
C {lab_pin.sym} 1000 2430 0 0 {name=l69 sig_type=std_logic lab=lv15}
T {unit, same as R113} 1040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2560 0 0 {name=R115 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2530 0 0 {name=l70 sig_type=std_logic lab=lv15}
C {lab_pin.sym} 1000 2590 0 0 {name=l71 sig_type=std_logic lab=lv16}
T {unit, same as R114} 1040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2720 0 0 {name=R116 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2690 0 0 {name=l72 sig_type=std_logic lab=lv16}
C {lab_pin.sym} 1000 2750 0 0 {name=l73 sig_type=std_logic lab=lv17}
T {unit, same as R115} 1040 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2880 0 0 {name=R117 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2850 0 0 {name=l74 sig_type=std_logic lab=lv17}
C {lab_pin.sym} 1000 2910 0 0 {name=l75 sig_type=std_logic lab=lv18}
T {unit, same as R116} 1040 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3040 0 0 {name=R118 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3010 0 0 {name=l76 sig_type=std_logic lab=lv18}
C {lab_pin.sym} 1000 3070 0 0 {name=l77 sig_type=std_logic lab=lv19}
T {unit, same as R117} 1040 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3200 0 0 {name=R119 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3170 0 0 {name=l78 sig_type=std_logic lab=lv19}
C {lab_pin.sym} 1000 3230 0 0 {name=l79 sig_type=std_logic lab=lv20}
T {unit, same as R118} 1040 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3360 0 0 {name=R120 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3330 0 0 {name=l80 sig_type=std_logic lab=lv20}
C {lab_pin.sym} 1000 3390 0 0 {name=l81 sig_type=std_logic lab=lv21}
T {unit, same as R119} 1040 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3520 0 0 {name=R121 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3490 0 0 {name=l82 sig_type=std_logic lab=lv21}
C {lab_pin.sym} 1000 3550 0 0 {name=l83 sig_type=std_logic lab=lv22}
T {unit, same as R120} 1040 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3680 0 0 {name=R122 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3650 0 0 {name=l84 sig_type=std_logic lab=lv22}
C {lab_pin.sym} 1000 3710 0 0 {name=l85 sig_type=std_logic lab=lv23}
T {unit, same as R121} 1040 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3840 0 0 {name=R123 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3810 0 0 {name=l86 sig_type=std_logic lab=lv23}
C {lab_pin.sym} 1000 3870 0 0 {name=l87 sig_type=std_logic lab=lv24}
T {unit, same as R122} 1040 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4000 0 0 {name=R124 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3970 0 0 {name=l88 sig_type=std_logic lab=lv24}
C {lab_pin.sym} 1000 4030 0 0 {name=l89 sig_type=std_logic lab=lv25}
T {unit, same as R123} 1040 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4160 0 0 {name=R125 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4130 0 0 {name=l90 sig_type=std_logic lab=lv25}
C {lab_pin.sym} 1000 4190 0 0 {name=l91 sig_type=std_logic lab=lv26}
T {unit, same as R124} 1040 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4320 0 0 {name=R126 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4290 0 0 {name=l92 sig_type=std_logic lab=lv26}
C {lab_pin.sym} 1000 4350 0 0 {name=l93 sig_type=std_logic lab=lv27}
T {unit, same as R125} 1040 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4480 0 0 {name=R127 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4450 0 0 {name=l94 sig_type=std_logic lab=lv27}
C {lab_pin.sym} 1000 4510 0 0 {name=l95 sig_type=std_logic lab=lv28}
T {unit, same as R126} 1040 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4640 0 0 {name=R128 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4610 0 0 {name=l96 sig_type=std_logic lab=lv28}
C {lab_pin.sym} 1000 4670 0 0 {name=l97 sig_type=std_logic lab=lv29}
T {unit, same as R127} 1040 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4800 0 0 {name=R129 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4770 0 0 {name=l98 sig_type=std_logic lab=lv29}
C {lab_pin.sym} 1000 4830 0 0 {name=l99 sig_type=std_logic lab=lv30}
T {unit, same as R128} 1040 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4960 0 0 {name=R130 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4930 0 0 {name=l100 sig_type=std_logic lab=lv30}
C {lab_pin.sym} 1000 4990 0 0 {name=l101 sig_type=std_logic lab=lv31}
T {unit, same as R129} 1040 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5120 0 0 {name=R131 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5090 0 0 {name=l102 sig_type=std_logic lab=lv31}
C {lab_pin.sym} 1000 5150 0 0 {name=l103 sig_type=std_logic lab=lv32}
T {unit, same as R130} 1040 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5280 0 0 {name=R132 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5250 0 0 {name=l104 sig_type=std_logic lab=lv32}
C {lab_pin.sym} 1000 5310 0 0 {name=l105 sig_type=std_logic lab=lv33}
T {unit, same as R131} 1040 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5440 0 0 {name=R133 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5410 0 0 {name=l106 sig_type=std_logic lab=lv33}
C {lab_pin.sym} 1000 5470 0 0 {name=l107 sig_type=std_logic lab=lv34}
T {unit, same as R132} 1040 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5600 0 0 {name=R134 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5570 0 0 {name=l108 sig_type=std_logic lab=lv34}
C {lab_pin.sym} 1000 5630 0 0 {name=l109 sig_type=std_logic lab=lv35}
T {unit, same as R133} 1040 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5760 0 0 {name=R135 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5730 0 0 {name=l110 sig_type=std_logic lab=lv35}
C {lab_pin.sym} 1000 5790 0 0 {name=l111 sig_type=std_logic lab=lv36}
T {unit, same as R134} 1040 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5920 0 0 {name=R136 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5890 0 0 {name=l112 sig_type=std_logic lab=lv36}
C {lab_pin.sym} 1000 5950 0 0 {name=l113 sig_type=std_logic lab=lv37}
T {unit, same as R135} 1040 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 6080 0 0 {name=R137 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6050 0 0 {name=l114 sig_type=std_logic lab=lv37}
C {lab_pin.sym} 1000 6110 0 0 {name=l115 sig_type=std_logic lab=lv38}
T {unit, same as R136} 1040 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 6240 0 0 {name=R138 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6210 0 0 {name=l116 sig_type=std_logic lab=lv38}
C {lab_pin.sym} 1000 6270 0 0 {name=l117 sig_type=std_logic lab=lv39}
T {unit, same as R137} 1040 6220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 6400 0 0 {name=R139 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6370 0 0 {name=l118 sig_type=std_logic lab=lv39}
C {lab_pin.sym} 1000 6430 0 0 {name=l119 sig_type=std_logic lab=lv40}
T {unit, same as R138} 1040 6380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 6560 0 0 {name=R140 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6530 0 0 {name=l120 sig_type=std_logic lab=lv40}
C {lab_pin.sym} 1000 6590 0 0 {name=l121 sig_type=std_logic lab=lv41}
T {unit, same as R139} 1040 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 6720 0 0 {name=R141 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6690 0 0 {name=l122 sig_type=std_logic lab=lv41}
C {lab_pin.sym} 1000 6750 0 0 {name=l123 sig_type=std_logic lab=lv42}
T {unit, same as R140} 1040 6700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 6880 0 0 {name=R142 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6850 0 0 {name=l124 sig_type=std_logic lab=lv42}
C {lab_pin.sym} 1000 6910 0 0 {name=l125 sig_type=std_logic lab=lv43}
T {unit, same as R141} 1040 6860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 7040 0 0 {name=R143 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7010 0 0 {name=l126 sig_type=std_logic lab=lv43}
C {lab_pin.sym} 1000 7070 0 0 {name=l127 sig_type=std_logic lab=lv44}
T {unit, same as R142} 1040 7020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 7200 0 0 {name=R144 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7170 0 0 {name=l128 sig_type=std_logic lab=lv44}
C {lab_pin.sym} 1000 7230 0 0 {name=l129 sig_type=std_logic lab=lv45}
T {unit, same as R143} 1040 7180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 7360 0 0 {name=R145 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7330 0 0 {name=l130 sig_type=std_logic lab=lv45}
C {lab_pin.sym} 1000 7390 0 0 {name=l131 sig_type=std_logic lab=lv46}
T {unit, same as R144} 1040 7340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 7520 0 0 {name=R146 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7490 0 0 {name=l132 sig_type=std_logic lab=lv46}
C {lab_pin.sym} 1000 7550 0 0 {name=l133 sig_type=std_logic lab=lv47}
T {unit, same as R145} 1040 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 7680 0 0 {name=R147 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7650 0 0 {name=l134 sig_type=std_logic lab=lv47}
C {lab_pin.sym} 1000 7710 0 0 {name=l135 sig_type=std_logic lab=lv48}
T {unit, same as R146} 1040 7660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 7840 0 0 {name=R148 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7810 0 0 {name=l136 sig_type=std_logic lab=lv48}
C {lab_pin.sym} 1000 7870 0 0 {name=l137 sig_type=std_logic lab=lv49}
T {unit, same as R147} 1040 7820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8000 0 0 {name=R149 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 7970 0 0 {name=l138 sig_type=std_logic lab=lv49}
C {lab_pin.sym} 1000 8030 0 0 {name=l139 sig_type=std_logic lab=lv50}
T {unit, same as R148} 1040 7980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8160 0 0 {name=R150 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 8130 0 0 {name=l140 sig_type=std_logic lab=lv50}
C {lab_pin.sym} 1000 8190 0 0 {name=l141 sig_type=std_logic lab=lv51}
T {unit, same as R149} 1040 8140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8320 0 0 {name=R151 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 8290 0 0 {name=l142 sig_type=std_logic lab=lv51}
C {lab_pin.sym} 1000 8350 0 0 {name=l143 sig_type=std_logic lab=lv52}
T {unit, same as R150} 1040 8300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8480 0 0 {name=R152 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 8450 0 0 {name=l144 sig_type=std_logic lab=lv52}
C {lab_pin.sym} 1000 8510 0 0 {name=l145 sig_type=std_logic lab=lv53}
T {unit, same as R151} 1040 8460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8640 0 0 {name=R153 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 8610 0 0 {name=l146 sig_type=std_logic lab=lv53}
C {lab_pin.sym} 1000 8670 0 0 {name=l147 sig_type=std_logic lab=lv54}
T {unit, same as R152} 1040 8620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8800 0 0 {name=R154 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 8770 0 0 {name=l148 sig_type=std_logic lab=lv54}
C {lab_pin.sym} 1000 8830 0 0 {name=l149 sig_type=std_logic lab=lv55}
T {unit, same as R153} 1040 8780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 8960 0 0 {name=R155 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 8930 0 0 {name=l150 sig_type=std_logic lab=lv55}
C {lab_pin.sym} 1000 8990 0 0 {name=l151 sig_type=std_logic lab=lv56}
T {unit, same as R154} 1040 8940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 9120 0 0 {name=R156 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 9090 0 0 {name=l152 sig_type=std_logic lab=lv56}
C {lab_pin.sym} 1000 9150 0 0 {name=l153 sig_type=std_logic lab=lv57}
T {unit, same as R155} 1040 9100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 9280 0 0 {name=R157 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 9250 0 0 {name=l154 sig_type=std_logic lab=lv57}
C {lab_pin.sym} 1000 9310 0 0 {name=l155 sig_type=std_logic lab=lv58}
T {unit, same as R156} 1040 9260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 9440 0 0 {name=R158 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 9410 0 0 {name=l156 sig_type=std_logic lab=lv58}
C {lab_pin.sym} 1000 9470 0 0 {name=l157 sig_type=std_logic lab=lv59}
T {unit, same as R157} 1040 9420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 9600 0 0 {name=R159 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 9570 0 0 {name=l158 sig_type=std_logic lab=lv59}
C {lab_pin.sym} 1000 9630 0 0 {name=l159 sig_type=std_logic lab=lv60}
T {unit, same as R158} 1040 9580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 9760 0 0 {name=R160 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 9730 0 0 {name=l160 sig_type=std_logic lab=lv60}
C {lab_pin.sym} 1000 9790 0 0 {name=l161 sig_type=std_logic lab=lv61}
T {unit, same as R159} 1040 9740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 9920 0 0 {name=R161 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 9890 0 0 {name=l162 sig_type=std_logic lab=lv61}
C {lab_pin.sym} 1000 9950 0 0 {name=l163 sig_type=std_logic lab=lv62}
T {unit, same as R160} 1040 9900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 10080 0 0 {name=R162 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10050 0 0 {name=l164 sig_type=std_logic lab=lv62}
C {lab_pin.sym} 1000 10110 0 0 {name=l165 sig_type=std_logic lab=lv63}
T {unit, same as R161} 1040 10060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 10240 0 0 {name=R163 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10210 0 0 {name=l166 sig_type=std_logic lab=lv63}
C {lab_pin.sym} 1000 10270 0 0 {name=l167 sig_type=std_logic lab=lv64}
T {unit, same as R162} 1040 10220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 10400 0 0 {name=R164 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10370 0 0 {name=l168 sig_type=std_logic lab=lv64}
C {lab_pin.sym} 1000 10430 0 0 {name=l169 sig_type=std_logic lab=lv65}
T {unit, same as R163} 1040 10380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 10560 0 0 {name=R165 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10530 0 0 {name=l170 sig_type=std_logic lab=lv65}
C {lab_pin.sym} 1000 10590 0 0 {name=l171 sig_type=std_logic lab=vss}
T {two units in parallel make the half unit} 1040 10540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 10720 0 0 {name=R166 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10690 0 0 {name=l172 sig_type=std_logic lab=lv65}
C {lab_pin.sym} 1000 10750 0 0 {name=l173 sig_type=std_logic lab=vss}
T {unit, same as R165} 1040 10700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 800 0 0 {name=C17 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l174 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 500 830 0 0 {name=l175 sig_type=std_logic lab=vss}
T {wire estimate} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 960 0 0 {name=C18 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l176 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 500 990 0 0 {name=l177 sig_type=std_logic lab=vss}
T {wire estimate} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M20 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.38p as=2.38p pd=14.68u ps=14.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l178 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 30 0 1 {name=l179 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 0 0 0 {name=l180 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 1520 0 0 1 {name=l181 sig_type=std_logic lab=ns}
T {replica unit, W/L of the tune PMOS} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 160 0 0 {name=M21 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.38p as=2.38p pd=14.68u ps=14.68u}
C {lab_pin.sym} 1520 130 0 1 {name=l182 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 190 0 1 {name=l183 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 160 0 0 {name=l184 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 1520 160 0 1 {name=l185 sig_type=std_logic lab=ns}
T {second unit: doubles current, halves ns impedance} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 320 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l186 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1500 350 0 0 {name=l187 sig_type=std_logic lab=vss}
T {wire estimate} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 480 0 0 {name=C23 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l188 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1500 510 0 0 {name=l189 sig_type=std_logic lab=vss}
T {wire estimate} 1540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M30 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 -30 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l191 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1980 0 0 0 {name=l192 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2020 0 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {set-current diode, 0.1 to 3 uA} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 160 0 0 {name=M31 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 130 0 1 {name=l194 sig_type=std_logic lab=sx}
C {lab_pin.sym} 2020 190 0 1 {name=l195 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1980 160 0 0 {name=l196 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 2020 160 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {cascode on the shared bias} 2120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 320 0 0 {name=M32 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 290 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 350 0 1 {name=l199 sig_type=std_logic lab=sx2}
C {lab_pin.sym} 1980 320 0 0 {name=l200 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2020 320 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {1:1 copy into the replica source} 2120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=M33 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 450 0 1 {name=l202 sig_type=std_logic lab=sx2}
C {lab_pin.sym} 2020 510 0 1 {name=l203 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1980 480 0 0 {name=l204 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 2020 480 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {matched to M32} 2120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M40 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2520 -30 0 1 {name=l206 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2520 30 0 1 {name=l207 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2480 0 0 0 {name=l208 sig_type=std_logic lab=vi_i}
C {lab_pin.sym} 2520 0 0 1 {name=l209 sig_type=std_logic lab=vss}
T {V-to-I device} 2620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 160 0 0 {name=R41 w=1u l=580.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 130 0 0 {name=l210 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2500 190 0 0 {name=l211 sig_type=std_logic lab=vss}
T {Rs sets the replica current from vtap} 2540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 320 0 0 {name=M42 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2520 290 0 1 {name=l212 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2520 350 0 1 {name=l213 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2480 320 0 0 {name=l214 sig_type=std_logic lab=vi_i}
C {lab_pin.sym} 2520 320 0 1 {name=l215 sig_type=std_logic lab=vss}
T {copy sinks the set current from nd} 2620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 480 0 0 {name=R43 w=1u l=580.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 450 0 0 {name=l216 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2500 510 0 0 {name=l217 sig_type=std_logic lab=vss}
T {same Rs, degenerates the copy} 2540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 640 0 0 {name=M44 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2520 610 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 670 0 1 {name=l219 sig_type=std_logic lab=a2t}
C {lab_pin.sym} 2480 640 0 0 {name=l220 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 2520 640 0 1 {name=l221 sig_type=std_logic lab=vdd}
T {tail 4 uA} 2620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 800 0 0 {name=M45 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 2520 770 0 1 {name=l222 sig_type=std_logic lab=a2t}
C {lab_pin.sym} 2520 830 0 1 {name=l223 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 2480 800 0 0 {name=l224 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2520 800 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {PMOS pair: vtap sits near vss} 2620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 960 0 0 {name=M46 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 2520 930 0 1 {name=l226 sig_type=std_logic lab=a2t}
C {lab_pin.sym} 2520 990 0 1 {name=l227 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 2480 960 0 0 {name=l228 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2520 960 0 1 {name=l229 sig_type=std_logic lab=vdd}
T {matched to M45} 2620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1120 0 0 {name=M47 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2520 1090 0 1 {name=l230 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 2520 1150 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 1120 0 0 {name=l232 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 2520 1120 0 1 {name=l233 sig_type=std_logic lab=vss}
T {load, long L for gain} 2620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1280 0 0 {name=M48 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2520 1250 0 1 {name=l234 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 2520 1310 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 1280 0 0 {name=l236 sig_type=std_logic lab=a2d}
C {lab_pin.sym} 2520 1280 0 1 {name=l237 sig_type=std_logic lab=vss}
T {matched to M47} 2620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1440 0 0 {name=C49 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1410 0 0 {name=l238 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 2500 1470 0 0 {name=l239 sig_type=std_logic lab=vss}
T {dominant pole of the V-to-I loop} 2540 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M50 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3020 -30 0 1 {name=l240 sig_type=std_logic lab=a1t}
C {lab_pin.sym} 3020 30 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l242 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3020 0 0 1 {name=l243 sig_type=std_logic lab=vss}
T {tail 4 uA} 3120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 160 0 0 {name=M51 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 3020 130 0 1 {name=l244 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3020 190 0 1 {name=l245 sig_type=std_logic lab=a1t}
C {lab_pin.sym} 2980 160 0 0 {name=l246 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3020 160 0 1 {name=l247 sig_type=std_logic lab=vss}
T {pair at the 1.66 V level} 3120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 320 0 0 {name=M52 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 3020 290 0 1 {name=l248 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 3020 350 0 1 {name=l249 sig_type=std_logic lab=a1t}
C {lab_pin.sym} 2980 320 0 0 {name=l250 sig_type=std_logic lab=ns}
C {lab_pin.sym} 3020 320 0 1 {name=l251 sig_type=std_logic lab=vss}
T {matched to M51} 3120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 480 0 0 {name=M53 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3020 450 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 510 0 1 {name=l253 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 2980 480 0 0 {name=l254 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 3020 480 0 1 {name=l255 sig_type=std_logic lab=vdd}
T {load, 2 uA} 3120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 640 0 0 {name=M54 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3020 610 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 670 0 1 {name=l257 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2980 640 0 0 {name=l258 sig_type=std_logic lab=b1d}
C {lab_pin.sym} 3020 640 0 1 {name=l259 sig_type=std_logic lab=vdd}
T {matched to M53} 3120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 800 0 0 {name=M55 l=4u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.4p as=4.4p pd=26.2u ps=26.2u}
C {lab_pin.sym} 3020 770 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 830 0 1 {name=l261 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 2980 800 0 0 {name=l262 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3020 800 0 1 {name=l263 sig_type=std_logic lab=vdd}
T {5x the load for zero systematic offset} 3120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 960 0 0 {name=M56 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 3020 930 0 1 {name=l264 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 3020 990 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 960 0 0 {name=l266 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3020 960 0 1 {name=l267 sig_type=std_logic lab=vss}
T {second stage sink 10 uA} 3120 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1120 0 0 {name=C57 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1090 0 0 {name=l268 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3000 1150 0 0 {name=l269 sig_type=std_logic lab=cz}
T {Miller cap, sized for code 0} 3040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1280 0 0 {name=R58 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1250 0 0 {name=l270 sig_type=std_logic lab=cz}
C {lab_pin.sym} 3000 1310 0 0 {name=l271 sig_type=std_logic lab=loop_o}
T {nulling resistor} 3040 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1440 0 0 {name=R59 w=1u l=3.598u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1410 0 0 {name=l272 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 3000 1470 0 0 {name=l273 sig_type=std_logic lab=vtune}
T {isolates the amplifier from the gate line} 3040 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1600 0 0 {name=C60 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l274 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 3000 1630 0 0 {name=l275 sig_type=std_logic lab=vss}
T {wire estimate} 3040 1580 0 0 0.2 0.2 {}
