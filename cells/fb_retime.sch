v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 120 0 0 0 {name=p2 lab=d}
C {opin.sym} 240 0 0 0 {name=p3 lab=q}
C {iopin.sym} 360 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {one gate load on the tap} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPC1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=cb}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one gate load on the tap} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 170 0 1 {name=l9 sig_type=std_logic lab=ci}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {40 ps clock edge at slow} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 230 0 1 {name=l13 sig_type=std_logic lab=ci}
C {lab_pin.sym} 2080 200 0 0 {name=l14 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {40 ps clock edge at slow} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=di}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gate load only for the logic} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 450 0 1 {name=l21 sig_type=std_logic lab=di}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 720 390 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gate load only for the logic} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MNT1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1420 390 0 1 {name=l25 sig_type=std_logic lab=di}
C {lab_pin.sym} 1380 420 0 0 {name=l26 sig_type=std_logic lab=ci}
C {lab_pin.sym} 1420 450 0 1 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pass gate into the master} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=MPT1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2120 450 0 1 {name=l29 sig_type=std_logic lab=di}
C {lab_pin.sym} 2080 420 0 0 {name=l30 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 390 0 1 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 2120 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {pass gate into the master} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 610 0 1 {name=l33 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 670 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {drives the slave gates} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MPM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 670 0 1 {name=l37 sig_type=std_logic lab=mb}
C {lab_pin.sym} 680 640 0 0 {name=l38 sig_type=std_logic lab=m}
C {lab_pin.sym} 720 610 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {drives the slave gates} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MNM2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1420 610 0 1 {name=l41 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1380 640 0 0 {name=l42 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1420 670 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {weak keeper} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MPM2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2120 670 0 1 {name=l45 sig_type=std_logic lab=mf}
C {lab_pin.sym} 2080 640 0 0 {name=l46 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2120 610 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {weak keeper} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNT2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=mf}
C {lab_pin.sym} -20 860 0 0 {name=l50 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 890 0 1 {name=l51 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vss}
T {keeper switch} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 860 0 0 {name=MPT2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 720 890 0 1 {name=l53 sig_type=std_logic lab=mf}
C {lab_pin.sym} 680 860 0 0 {name=l54 sig_type=std_logic lab=ci}
C {lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=m}
C {lab_pin.sym} 720 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {keeper switch} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 860 0 0 {name=MPK1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1420 890 0 1 {name=l57 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1380 860 0 0 {name=l58 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1420 830 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 860 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {sharp slave edge, set by the clock} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 860 0 0 {name=MPK2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2120 890 0 1 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 2080 860 0 0 {name=l62 sig_type=std_logic lab=ci}
C {lab_pin.sym} 2120 830 0 1 {name=l63 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2120 860 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {sharp slave edge, set by the clock} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1050 0 1 {name=l65 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1080 0 0 {name=l66 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1110 0 1 {name=l67 sig_type=std_logic lab=kn}
C {lab_pin.sym} 20 1080 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sharp slave edge, set by the clock} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=MNK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 1050 0 1 {name=l69 sig_type=std_logic lab=kn}
C {lab_pin.sym} 680 1080 0 0 {name=l70 sig_type=std_logic lab=mb}
C {lab_pin.sym} 720 1110 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1080 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sharp slave edge, set by the clock} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1080 0 0 {name=MNS2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1420 1050 0 1 {name=l73 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1380 1080 0 0 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 1110 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1080 0 1 {name=l76 sig_type=std_logic lab=vss}
T {weak keeper} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=MPS2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2120 1110 0 1 {name=l77 sig_type=std_logic lab=sf}
C {lab_pin.sym} 2080 1080 0 0 {name=l78 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 1050 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1080 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {weak keeper} 2220 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNT4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=sf}
C {lab_pin.sym} -20 1300 0 0 {name=l82 sig_type=std_logic lab=ci}
C {lab_pin.sym} 20 1330 0 1 {name=l83 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {keeper switch} 120 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MPT4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 720 1330 0 1 {name=l85 sig_type=std_logic lab=sf}
C {lab_pin.sym} 680 1300 0 0 {name=l86 sig_type=std_logic lab=cb}
C {lab_pin.sym} 720 1270 0 1 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 720 1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {keeper switch} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MNS1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1420 1270 0 1 {name=l89 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 sig_type=std_logic lab=s}
C {lab_pin.sym} 1420 1330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {light load on the slave node} 1520 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MPS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 1330 0 1 {name=l93 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 sig_type=std_logic lab=s}
C {lab_pin.sym} 2120 1270 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {light load on the slave node} 2220 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1490 0 1 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1520 0 0 {name=l98 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 1550 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l100 sig_type=std_logic lab=vss}
T {taper to the output stage} 120 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1520 0 0 {name=MPX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 1550 0 1 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 1520 0 0 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 720 1490 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1520 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {taper to the output stage} 820 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1520 0 0 {name=MNQ l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1420 1490 0 1 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 1520 0 0 {name=l106 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 1550 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1520 0 1 {name=l108 sig_type=std_logic lab=vss}
T {under 60 ps into the pfd at slow} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=MPQ l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 1550 0 1 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 1520 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 1490 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1520 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {under 60 ps into the pfd at slow} 2220 1500 0 0 0.2 0.2 {}
C {capa.sym} 0 1740 0 0 {name=CWci m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1710 0 1 {name=l113 sig_type=std_logic lab=ci}
C {lab_pin.sym} 0 1770 0 1 {name=l114 sig_type=std_logic lab=vss}
T {clock net over eight gates} 120 1720 0 0 0.2 0.2 {}
