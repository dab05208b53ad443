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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MAP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vddd}
T {thick oxide takes the 3.3 V input} 140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 -30 0 1 {name=l4 sig_type=std_logic lab=inb}
C {lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {thick oxide takes the 3.3 V input} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l8 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1020 30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1020 0 0 1 {name=l11 sig_type=std_logic lab=vddd}
T {output on vddd} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {output on vddd} 140 180 0 0 0.2 0.2 {}
