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
C {opin.sym} 960 -400 0 0 {name=p8 lab=lv_o}
C {ipin.sym} 1080 -400 0 0 {name=p9 lab=lv_i}
C {iopin.sym} 1200 -400 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1320 -400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=145u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=nb}
T {38k x 10 uA = 0.38 V cascode bias, 0.1 V over vdsat} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=nx}
C {lab_pin.sym} -20 160 0 0 {name=l4 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 160 0 1 {name=l5 sig_type=std_logic lab=vss}
T {cascode of the ib diode} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M2 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=15.2p as=18.2p pd=83.04u ps=103.64u}
C {lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=nx}
C {lab_pin.sym} 20 350 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 320 0 1 {name=l9 sig_type=std_logic lab=vss}
T {ib diode, 10 uA, wide for a low vdsat on every mirror of nb} 120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M3 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 20 450 0 1 {name=l10 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 20 510 0 1 {name=l11 sig_type=std_logic lab=nx3}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=vss}
T {cascoded 1:1 copy to the PMOS bias} 120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M4 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=15.2p as=18.2p pd=83.04u ps=103.64u}
C {lab_pin.sym} 20 610 0 1 {name=l14 sig_type=std_logic lab=nx3}
C {lab_pin.sym} 20 670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 640 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 640 0 1 {name=l17 sig_type=std_logic lab=vss}
T {matched to M3} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 830 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wire estimate} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M10 l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 520 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=px}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {PMOS bias diode, 10 uA, wide for a low vdsat} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 160 0 0 {name=M11 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 520 130 0 1 {name=l24 sig_type=std_logic lab=px}
C {lab_pin.sym} 520 190 0 1 {name=l25 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 480 160 0 0 {name=l26 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 520 160 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {its cascode} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=R12 w=1u l=212u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 290 0 0 {name=l28 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 500 350 0 0 {name=l29 sig_type=std_logic lab=ppa}
T {0.55 V cascode bias: l=4u PMOS mirrors need 0.43 V at fast} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 480 0 0 {name=M13 l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 520 450 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 510 0 1 {name=l31 sig_type=std_logic lab=lx}
C {lab_pin.sym} 480 480 0 0 {name=l32 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 520 480 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {level current 10 uA into the string} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 640 0 0 {name=M14 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 520 610 0 1 {name=l34 sig_type=std_logic lab=lx}
C {lab_pin.sym} 520 670 0 1 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 640 0 0 {name=l36 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 520 640 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {cascoded so the level ignores vdd} 620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R15 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1000 30 0 0 {name=l39 sig_type=std_logic lab=pm}
T {2.5k unit: 25 mV above the midpoint} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 800 0 0 {name=C17 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l174 sig_type=std_logic lab=ppb}
C {lab_pin.sym} 500 830 0 0 {name=l175 sig_type=std_logic lab=vss}
T {wire estimate} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 960 0 0 {name=C18 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l176 sig_type=std_logic lab=ppa}
C {lab_pin.sym} 500 990 0 0 {name=l177 sig_type=std_logic lab=vss}
T {wire estimate} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M20 l=4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.19p as=1.19p pd=7.68u ps=7.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l178 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 30 0 1 {name=l179 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 0 0 0 {name=l180 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 1520 0 0 1 {name=l181 sig_type=std_logic lab=ns}
T {replica unit, L of the tune PMOS} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 160 0 0 {name=M21 l=4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.19p as=1.19p pd=7.68u ps=7.68u}
C {lab_pin.sym} 1520 130 0 1 {name=l182 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 190 0 1 {name=l183 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 160 0 0 {name=l184 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 1520 160 0 1 {name=l185 sig_type=std_logic lab=ns}
T {four units: 50 mV at the current of two} 1620 140 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 2020 30 0 1 {name=l191 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1980 0 0 0 {name=l192 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2020 0 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {set-current diode, 0.9 to 4 uA} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 320 0 0 {name=M32 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 290 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 350 0 1 {name=l199 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1980 320 0 0 {name=l200 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2020 320 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {1:1 copy into the replica source, no cascode: a shared cascode bias left no headroom at code 0} 2120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M40 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=5.44p pd=16.76u ps=33.36u}
C {lab_pin.sym} 2520 -30 0 1 {name=l206 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2520 30 0 1 {name=l207 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2480 0 0 0 {name=l208 sig_type=std_logic lab=vi_i}
C {lab_pin.sym} 2520 0 0 1 {name=l209 sig_type=std_logic lab=vss}
T {V-to-I device, wide so that A2 keeps its input pair saturated at code 15} 2620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 160 0 0 {name=R41 w=1u l=580.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 130 0 0 {name=l210 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2500 190 0 0 {name=l211 sig_type=std_logic lab=vss}
T {Rs sets the replica current from vtap} 2540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 320 0 0 {name=M42 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=5.44p pd=16.76u ps=33.36u}
C {lab_pin.sym} 2520 290 0 1 {name=l212 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2520 350 0 1 {name=l213 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2480 320 0 0 {name=l214 sig_type=std_logic lab=vi_i}
C {lab_pin.sym} 2520 320 0 1 {name=l215 sig_type=std_logic lab=vss}
T {copy sinks the set current from nd} 2620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 480 0 0 {name=R43 w=1u l=580.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 450 0 0 {name=l216 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2500 510 0 0 {name=l217 sig_type=std_logic lab=vss}
T {same Rs, degenerates the copy} 2540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 640 0 0 {name=M44 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M50 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=6.08p as=8.48p pd=33.52u ps=50.12u}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 960 0 0 {name=M56 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=15.2p as=18.2p pd=83.04u ps=103.64u}
C {lab_pin.sym} 3020 930 0 1 {name=l264 sig_type=std_logic lab=loop_o}
C {lab_pin.sym} 3020 990 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 960 0 0 {name=l266 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3020 960 0 1 {name=l267 sig_type=std_logic lab=vss}
T {second stage sink 10 uA, wide for 0.1 V of margin at vtune 0.28 V (fast, code 15)} 3120 940 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=R100 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 130 0 0 {name=l276 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1000 190 0 0 {name=l277 sig_type=std_logic lab=lv1}
T {level string 200k: 8 uA of the 10 uA, M60 sinks the rest} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=R101 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 290 0 0 {name=l278 sig_type=std_logic lab=lv1}
C {lab_pin.sym} 1000 350 0 0 {name=l279 sig_type=std_logic lab=lv2}
T {same as R100} 1040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=R102 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 0 {name=l280 sig_type=std_logic lab=lv2}
C {lab_pin.sym} 1000 510 0 0 {name=l281 sig_type=std_logic lab=lv3}
T {same as R100} 1040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 640 0 0 {name=R103 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 610 0 0 {name=l282 sig_type=std_logic lab=lv3}
C {lab_pin.sym} 1000 670 0 0 {name=l283 sig_type=std_logic lab=lv4}
T {same as R100} 1040 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R104 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l284 sig_type=std_logic lab=lv4}
C {lab_pin.sym} 1000 830 0 0 {name=l285 sig_type=std_logic lab=lv5}
T {same as R100} 1040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 960 0 0 {name=R105 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 930 0 0 {name=l286 sig_type=std_logic lab=lv5}
C {lab_pin.sym} 1000 990 0 0 {name=l287 sig_type=std_logic lab=lv6}
T {same as R100} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1120 0 0 {name=R106 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l288 sig_type=std_logic lab=lv6}
C {lab_pin.sym} 1000 1150 0 0 {name=l289 sig_type=std_logic lab=lv7}
T {same as R100} 1040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1280 0 0 {name=R107 w=1u l=94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1250 0 0 {name=l290 sig_type=std_logic lab=lv7}
C {lab_pin.sym} 1000 1310 0 0 {name=l291 sig_type=std_logic lab=vss}
T {same as R100} 1040 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=M60 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3520 -30 0 1 {name=l292 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3520 30 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 0 0 0 {name=l294 sig_type=std_logic lab=lv_i}
C {lab_pin.sym} 3520 0 0 1 {name=l295 sig_type=std_logic lab=vss}
T {level sink, 2 uA, long L so its gain into nd is near 1} 3620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 160 0 0 {name=M61 l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 3520 130 0 1 {name=l296 sig_type=std_logic lab=a3t}
C {lab_pin.sym} 3520 190 0 1 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 160 0 0 {name=l298 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3520 160 0 1 {name=l299 sig_type=std_logic lab=vss}
T {tail 0.5 uA, 1/20 of M2} 3620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 320 0 0 {name=M62 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3520 290 0 1 {name=l300 sig_type=std_logic lab=a3d}
C {lab_pin.sym} 3520 350 0 1 {name=l301 sig_type=std_logic lab=a3t}
C {lab_pin.sym} 3480 320 0 0 {name=l302 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3520 320 0 1 {name=l303 sig_type=std_logic lab=vss}
T {pair compares the replica midpoint with vcm} 3620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 480 0 0 {name=M63 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3520 450 0 1 {name=l304 sig_type=std_logic lab=lv_o}
C {lab_pin.sym} 3520 510 0 1 {name=l305 sig_type=std_logic lab=a3t}
C {lab_pin.sym} 3480 480 0 0 {name=l306 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3520 480 0 1 {name=l307 sig_type=std_logic lab=vss}
T {matched to M62} 3620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 640 0 0 {name=M64 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 3520 610 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 670 0 1 {name=l309 sig_type=std_logic lab=a3d}
C {lab_pin.sym} 3480 640 0 0 {name=l310 sig_type=std_logic lab=a3d}
C {lab_pin.sym} 3520 640 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {mirror load} 3620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 800 0 0 {name=M65 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 3520 770 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 830 0 1 {name=l313 sig_type=std_logic lab=lv_o}
C {lab_pin.sym} 3480 800 0 0 {name=l314 sig_type=std_logic lab=a3d}
C {lab_pin.sym} 3520 800 0 1 {name=l315 sig_type=std_logic lab=vdd}
T {matched to M64} 3620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 960 0 0 {name=C66 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 930 0 0 {name=l316 sig_type=std_logic lab=lv_o}
C {lab_pin.sym} 3500 990 0 0 {name=l317 sig_type=std_logic lab=vss}
T {dominant pole, level loop near 0.5 MHz} 3540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=R16 w=1u l=9.402u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l318 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1000 1630 0 0 {name=l319 sig_type=std_logic lab=nd}
T {matched to R15: replica Vds 50 mV, midpoint pm held at vcm} 1040 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 640 0 0 {name=M22 l=4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.19p as=1.19p pd=7.68u ps=7.68u}
C {lab_pin.sym} 1520 610 0 1 {name=l320 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 670 0 1 {name=l321 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 640 0 0 {name=l322 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 1520 640 0 1 {name=l323 sig_type=std_logic lab=ns}
T {same as M20} 1620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=M23 l=4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.19p as=1.19p pd=7.68u ps=7.68u}
C {lab_pin.sym} 1520 770 0 1 {name=l324 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 830 0 1 {name=l325 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 800 0 0 {name=l326 sig_type=std_logic lab=loop_i}
C {lab_pin.sym} 1520 800 0 1 {name=l327 sig_type=std_logic lab=ns}
T {same as M20} 1620 780 0 0 0.2 0.2 {}
