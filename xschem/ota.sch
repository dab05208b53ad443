v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -900 -540 0 0 {name=p3 lab=outp}
C {opin.sym} -900 -510 0 0 {name=p4 lab=outn}
C {opin.sym} -900 -480 0 0 {name=p5 lab=cmo}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=cmi}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=vcm}
C {iopin.sym} -900 -390 0 0 {name=p8 lab=ib}
C {iopin.sym} -900 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -330 0 0 {name=p10 lab=vss}
T {NMOS-input folded cascode, CMFB drives the output sinks through cmo/cmi} -960 -860 0 0 0.30 0.30 {}
T {bias} -660 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -500 0 0 {name=MB l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -580 -530 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -620 -500 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 -470 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, unit of the nmos mirrors} -660 -455 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -350 0 0 {name=MBP l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -580 -380 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} -620 -350 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 -320 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -350 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 ib into the pmos reference, long L for low CLM} -660 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -200 0 0 {name=MPB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -580 -170 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} -620 -200 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} -580 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos unit, 1/26 of a fold source} -660 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -50 0 0 {name=MBC l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -580 -80 0 1 {name=l13 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -620 -50 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 -20 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 ib for the pmos cascode bias} -660 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 100 0 0 {name=MPC l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.85p as=0.85p pd=5.68u ps=5.68u}
C {lab_pin.sym} -580 130 0 1 {name=l17 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -620 100 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -580 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {eighth width, 0.1 V over vdsat across the fold sources at low ib} -660 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 250 0 0 {name=MPN l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -580 280 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -620 250 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} -580 220 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 250 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 ib for the nmos cascode bias} -660 295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 400 0 0 {name=MNC l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.7p as=1.7p pd=10.68u ps=10.68u}
C {lab_pin.sym} -580 370 0 1 {name=l25 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -620 400 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -580 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {eighth of MB in W/L keeps the CMFB sinks 0.1 V over vdsat} -660 445 0 0 0.20 0.20 {}
T {input pair} -360 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -650 0 0 {name=MXP l=0.45u w=1440u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=273.6p as=282.6p pd=1458u ps=1519u}
C {lab_pin.sym} -280 -680 0 1 {name=l29 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -320 -650 0 0 {name=l30 sig_type=std_logic lab=ncin}
C {lab_pin.sym} -280 -620 0 1 {name=l31 sig_type=std_logic lab=dinp}
C {lab_pin.sym} -280 -650 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cascode lifts the fold node resistance} -360 -605 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -500 0 0 {name=MXN l=0.45u w=1440u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=273.6p as=282.6p pd=1458u ps=1519u}
C {lab_pin.sym} -280 -530 0 1 {name=l33 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -320 -500 0 0 {name=l34 sig_type=std_logic lab=ncin}
C {lab_pin.sym} -280 -470 0 1 {name=l35 sig_type=std_logic lab=dinn}
C {lab_pin.sym} -280 -500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same as MXP} -360 -455 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -350 0 0 {name=MIP l=0.45u w=4320u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=820.8p as=829.8p pd=4375u ps=4435u}
C {lab_pin.sym} -280 -380 0 1 {name=l37 sig_type=std_logic lab=dinp}
C {lab_pin.sym} -320 -350 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 -320 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wide for weak inversion, 17.5 mS even when hot} -360 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MIN l=0.45u w=4320u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=820.8p as=829.8p pd=4375u ps=4435u}
C {lab_pin.sym} -280 -230 0 1 {name=l41 sig_type=std_logic lab=dinn}
C {lab_pin.sym} -320 -200 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} -280 -170 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {same as MIP} -360 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -50 0 0 {name=MT l=4u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=152p as=155p pd=830.4u ps=851u}
C {lab_pin.sym} -280 -80 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -50 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 -20 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -50 0 1 {name=l48 sig_type=std_logic lab=vss}
T {40 ib tail, 1 ib of it is MD} -360 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 100 0 0 {name=MPX l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -280 130 0 1 {name=l49 sig_type=std_logic lab=ncin}
C {lab_pin.sym} -320 100 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} -280 70 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 ib for the input cascode bias} -360 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 250 0 0 {name=MD l=8u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} -280 220 0 1 {name=l53 sig_type=std_logic lab=ncin}
C {lab_pin.sym} -320 250 0 0 {name=l54 sig_type=std_logic lab=ncin}
C {lab_pin.sym} -280 280 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {diode on the tail, pair vds tracks vgs with 0.1 V over vdsat in stage 3; L as MNC to share its row} -360 295 0 0 0.20 0.20 {}
T {fold and output} -60 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MSP l=1u w=520u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=98.8p as=101.8p pd=539.8u ps=560.4u}
C {lab_pin.sym} 20 -470 0 1 {name=l57 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 -500 0 0 {name=l58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -530 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {26 ib, half the pair current plus 6.5 ib out} -60 -455 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MSN l=1u w=520u ng=52 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=98.8p as=101.8p pd=539.8u ps=560.4u}
C {lab_pin.sym} 20 -320 0 1 {name=l61 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 -350 0 0 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -380 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {same as MSP} -60 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MCP l=0.45u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=60p as=60p pd=326u ps=326u}
C {lab_pin.sym} 20 -170 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -200 0 0 {name=l66 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 -230 0 1 {name=l67 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {wide and short for gm at the fold node} -60 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=MCN l=0.45u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=60p as=60p pd=326u ps=326u}
C {lab_pin.sym} 20 -20 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -50 0 0 {name=l70 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 -80 0 1 {name=l71 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 20 -50 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {same as MCP} -60 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNP l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=11.4p as=14.4p pd=62.28u ps=82.88u}
C {lab_pin.sym} 20 70 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=l74 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 130 0 1 {name=l75 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {low vdsat, output down to 1.0 V} -60 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNN l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=11.4p as=14.4p pd=62.28u ps=82.88u}
C {lab_pin.sym} 20 220 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 250 0 0 {name=l78 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 280 0 1 {name=l79 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 20 250 0 1 {name=l80 sig_type=std_logic lab=vss}
T {same as MNP} -60 295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MKP l=2u w=70u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=13.3p as=15.93p pd=73.04u ps=91.14u}
C {lab_pin.sym} 20 370 0 1 {name=l81 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -20 400 0 0 {name=l82 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 20 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {7.0x MCO, ratio set for a centred CMFB} -60 445 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MKN l=2u w=70u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=13.3p as=15.93p pd=73.04u ps=91.14u}
C {lab_pin.sym} 20 520 0 1 {name=l85 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} -20 550 0 0 {name=l86 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 20 580 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l88 sig_type=std_logic lab=vss}
T {same as MKP} -60 595 0 0 0.20 0.20 {}
T {common-mode feedback} 240 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=RSP w=0.5u l=194.5u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 300 -530 0 1 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -470 0 1 {name=l90 sig_type=std_logic lab=vmid}
T {400 k, light against the 6.8 k load} 240 -455 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 300 -350 0 0 {name=RSN w=0.5u l=194.5u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 300 -380 0 1 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 -320 0 1 {name=l92 sig_type=std_logic lab=vmid}
T {same as RSP} 240 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 500 -500 0 0 {name=CSP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 -470 0 1 {name=l94 sig_type=std_logic lab=vmid}
T {0.5 p bypass moves the sense pole out} 440 -455 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 500 -350 0 0 {name=CSN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -380 0 1 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -320 0 1 {name=l96 sig_type=std_logic lab=vmid}
T {same as CSP} 440 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MCT l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 320 -230 0 1 {name=l97 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 280 -200 0 0 {name=l98 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 -170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {2 ib CMFB tail} 240 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -50 0 0 {name=MC1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 320 -80 0 1 {name=l101 sig_type=std_logic lab=cda}
C {lab_pin.sym} 280 -50 0 0 {name=l102 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 320 -20 0 1 {name=l103 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 320 -50 0 1 {name=l104 sig_type=std_logic lab=vss}
T {moderate gm/Id sets CM loop gain near 11} 240 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MC2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 320 70 0 1 {name=l105 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 280 100 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 130 0 1 {name=l107 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 320 100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {vcm drives only this gate} 240 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -50 0 0 {name=ML1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 520 -20 0 1 {name=l109 sig_type=std_logic lab=cda}
C {lab_pin.sym} 480 -50 0 0 {name=l110 sig_type=std_logic lab=cda}
C {lab_pin.sym} 520 -80 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -50 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {diode load keeps its pole high} 440 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=ML2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 520 130 0 1 {name=l113 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 480 100 0 0 {name=l114 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 520 70 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {balances ML1} 440 145 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MLM l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 520 280 0 1 {name=l117 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 480 250 0 0 {name=l118 sig_type=std_logic lab=cda}
C {lab_pin.sym} 520 220 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 250 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {copies the sense side into cmo} 440 295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MCO l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 520 370 0 1 {name=l121 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 480 400 0 0 {name=l122 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 520 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {short L keeps the cmi pole high} 440 445 0 0 0.20 0.20 {}
T {wire loads} 640 -780 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 700 -500 0 0 {name=CW0 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l125 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 700 -470 0 1 {name=l126 sig_type=std_logic lab=vss}
T {fold route across the pair} 640 -455 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 -350 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 -380 0 1 {name=l127 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 700 -320 0 1 {name=l128 sig_type=std_logic lab=vss}
T {fold route across the pair} 640 -305 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l129 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 -170 0 1 {name=l130 sig_type=std_logic lab=vss}
T {tail route across the pair} 640 -155 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 -50 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l131 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 -20 0 1 {name=l132 sig_type=std_logic lab=vss}
T {output route} 640 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 130 0 1 {name=l134 sig_type=std_logic lab=vss}
T {output route} 640 145 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l135 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 280 0 1 {name=l136 sig_type=std_logic lab=vss}
T {gate line of the fold sources} 640 295 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l137 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 700 430 0 1 {name=l138 sig_type=std_logic lab=vss}
T {gate line of the sinks} 640 445 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 550 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 520 0 1 {name=l139 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 700 580 0 1 {name=l140 sig_type=std_logic lab=vss}
T {cascode gate line} 640 595 0 0 0.20 0.20 {}
