v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {ipin.sym} 120 0 0 0 {name=p2 lab=en}
C {opin.sym} 240 0 0 0 {name=p3 lab=out}
C {iopin.sym} 360 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNC1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {light load on in} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=cb}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {light load on in} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNC2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1420 170 0 1 {name=l9 sig_type=std_logic lab=ci}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clocks the latches} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPC2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 230 0 1 {name=l13 sig_type=std_logic lab=ci}
C {lab_pin.sym} 2080 200 0 0 {name=l14 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {clocks the latches} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gate load only for the logic} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 450 0 1 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 390 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gate load only for the logic} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MATN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 390 0 1 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 420 0 0 {name=l26 sig_type=std_logic lab=ci}
C {lab_pin.sym} 1420 450 0 1 {name=l27 sig_type=std_logic lab=na}
C {lab_pin.sym} 1420 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pass gate, opens after the low latches close} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=MATP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2120 450 0 1 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 420 0 0 {name=l30 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 390 0 1 {name=l31 sig_type=std_logic lab=na}
C {lab_pin.sym} 2120 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {pass gate, opens after the low latches close} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MAIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 610 0 1 {name=l33 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 670 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {loop gain against metastability} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MAIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 670 0 1 {name=l37 sig_type=std_logic lab=oa}
C {lab_pin.sym} 680 640 0 0 {name=l38 sig_type=std_logic lab=na}
C {lab_pin.sym} 720 610 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {loop gain against metastability} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MAFP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1420 670 0 1 {name=l41 sig_type=std_logic lab=afp}
C {lab_pin.sym} 1380 640 0 0 {name=l42 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 610 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MAFP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 670 0 1 {name=l45 sig_type=std_logic lab=na}
C {lab_pin.sym} 2080 640 0 0 {name=l46 sig_type=std_logic lab=ci}
C {lab_pin.sym} 2120 610 0 1 {name=l47 sig_type=std_logic lab=afp}
C {lab_pin.sym} 2120 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MAFN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 860 0 0 {name=l50 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 890 0 1 {name=l51 sig_type=std_logic lab=afn}
C {lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=MAFN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 720 830 0 1 {name=l53 sig_type=std_logic lab=afn}
C {lab_pin.sym} 680 860 0 0 {name=l54 sig_type=std_logic lab=oa}
C {lab_pin.sym} 720 890 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=MBTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 830 0 1 {name=l57 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1380 860 0 0 {name=l58 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1420 890 0 1 {name=l59 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 860 0 1 {name=l60 sig_type=std_logic lab=vss}
T {pass gate, closes as in rises} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 860 0 0 {name=MBTP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2120 890 0 1 {name=l61 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2080 860 0 0 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 2120 830 0 1 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 860 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {pass gate, closes as in rises} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MBIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 1050 0 1 {name=l65 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 1080 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1110 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l68 sig_type=std_logic lab=vss}
T {loop gain against metastability} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=MBIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 1110 0 1 {name=l69 sig_type=std_logic lab=ob}
C {lab_pin.sym} 680 1080 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 1050 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1080 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {loop gain against metastability} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=MBFP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1420 1110 0 1 {name=l73 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 1380 1080 0 0 {name=l74 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1420 1050 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1080 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=MBFP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 1110 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2080 1080 0 0 {name=l78 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 1050 0 1 {name=l79 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 2120 1080 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 2220 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MBFN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 1300 0 0 {name=l82 sig_type=std_logic lab=ci}
C {lab_pin.sym} 20 1330 0 1 {name=l83 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 20 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 120 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MBFN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 720 1270 0 1 {name=l85 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 680 1300 0 0 {name=l86 sig_type=std_logic lab=ob}
C {lab_pin.sym} 720 1330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MCTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 1270 0 1 {name=l89 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 sig_type=std_logic lab=ci}
C {lab_pin.sym} 1420 1330 0 1 {name=l91 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1420 1300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {pass gate, opens after the low latches close} 1520 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MCTP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2120 1330 0 1 {name=l93 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 1270 0 1 {name=l95 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2120 1300 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {pass gate, opens after the low latches close} 2220 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MCIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 1490 0 1 {name=l97 sig_type=std_logic lab=oc}
C {lab_pin.sym} -20 1520 0 0 {name=l98 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 1550 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l100 sig_type=std_logic lab=vss}
T {loop gain against metastability} 120 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1520 0 0 {name=MCIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 1550 0 1 {name=l101 sig_type=std_logic lab=oc}
C {lab_pin.sym} 680 1520 0 0 {name=l102 sig_type=std_logic lab=nc}
C {lab_pin.sym} 720 1490 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1520 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {loop gain against metastability} 820 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1520 0 0 {name=MCFP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1420 1550 0 1 {name=l105 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 1380 1520 0 0 {name=l106 sig_type=std_logic lab=oc}
C {lab_pin.sym} 1420 1490 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1520 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=MCFP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 1550 0 1 {name=l109 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2080 1520 0 0 {name=l110 sig_type=std_logic lab=ci}
C {lab_pin.sym} 2120 1490 0 1 {name=l111 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 2120 1520 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 2220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MCFN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 1710 0 1 {name=l113 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 1740 0 0 {name=l114 sig_type=std_logic lab=cb}
C {lab_pin.sym} 20 1770 0 1 {name=l115 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 20 1740 0 1 {name=l116 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 120 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1740 0 0 {name=MCFN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 720 1710 0 1 {name=l117 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 680 1740 0 0 {name=l118 sig_type=std_logic lab=oc}
C {lab_pin.sym} 720 1770 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1740 0 1 {name=l120 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 820 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1740 0 0 {name=MDTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 1710 0 1 {name=l121 sig_type=std_logic lab=oc}
C {lab_pin.sym} 1380 1740 0 0 {name=l122 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1420 1770 0 1 {name=l123 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1420 1740 0 1 {name=l124 sig_type=std_logic lab=vss}
T {pass gate, closes as in rises} 1520 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1740 0 0 {name=MDTP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2120 1770 0 1 {name=l125 sig_type=std_logic lab=oc}
C {lab_pin.sym} 2080 1740 0 0 {name=l126 sig_type=std_logic lab=in}
C {lab_pin.sym} 2120 1710 0 1 {name=l127 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2120 1740 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {pass gate, closes as in rises} 2220 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MDIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 1930 0 1 {name=l129 sig_type=std_logic lab=od}
C {lab_pin.sym} -20 1960 0 0 {name=l130 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1990 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1960 0 1 {name=l132 sig_type=std_logic lab=vss}
T {loop gain against metastability} 120 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1960 0 0 {name=MDIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 1990 0 1 {name=l133 sig_type=std_logic lab=od}
C {lab_pin.sym} 680 1960 0 0 {name=l134 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 1930 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1960 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {loop gain against metastability} 820 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1960 0 0 {name=MDFP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1420 1990 0 1 {name=l137 sig_type=std_logic lab=dfp}
C {lab_pin.sym} 1380 1960 0 0 {name=l138 sig_type=std_logic lab=od}
C {lab_pin.sym} 1420 1930 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1960 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 1520 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1960 0 0 {name=MDFP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 1990 0 1 {name=l141 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2080 1960 0 0 {name=l142 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2120 1930 0 1 {name=l143 sig_type=std_logic lab=dfp}
C {lab_pin.sym} 2120 1960 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {clocked feedback, full strength} 2220 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=MDFN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 2150 0 1 {name=l145 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 2180 0 0 {name=l146 sig_type=std_logic lab=ci}
C {lab_pin.sym} 20 2210 0 1 {name=l147 sig_type=std_logic lab=dfn}
C {lab_pin.sym} 20 2180 0 1 {name=l148 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 120 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2180 0 0 {name=MDFN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 720 2150 0 1 {name=l149 sig_type=std_logic lab=dfn}
C {lab_pin.sym} 680 2180 0 0 {name=l150 sig_type=std_logic lab=od}
C {lab_pin.sym} 720 2210 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2180 0 1 {name=l152 sig_type=std_logic lab=vss}
T {clocked feedback, full strength} 820 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2180 0 0 {name=MNEL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1420 2150 0 1 {name=l153 sig_type=std_logic lab=el}
C {lab_pin.sym} 1380 2180 0 0 {name=l154 sig_type=std_logic lab=od}
C {lab_pin.sym} 1420 2210 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2180 0 1 {name=l156 sig_type=std_logic lab=vss}
T {drives the gate input} 1520 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2180 0 0 {name=MPEL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 2210 0 1 {name=l157 sig_type=std_logic lab=el}
C {lab_pin.sym} 2080 2180 0 0 {name=l158 sig_type=std_logic lab=od}
C {lab_pin.sym} 2120 2150 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2180 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {drives the gate input} 2220 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNG1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 2370 0 1 {name=l161 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 2400 0 0 {name=l162 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 2430 0 1 {name=l163 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 2400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {series pair, near-equal edges} 120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=MNG2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 2370 0 1 {name=l165 sig_type=std_logic lab=gm}
C {lab_pin.sym} 680 2400 0 0 {name=l166 sig_type=std_logic lab=el}
C {lab_pin.sym} 720 2430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2400 0 1 {name=l168 sig_type=std_logic lab=vss}
T {series pair, near-equal edges} 820 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPG1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1420 2430 0 1 {name=l169 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 2400 0 0 {name=l170 sig_type=std_logic lab=in}
C {lab_pin.sym} 1420 2370 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {near-equal edges} 1520 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPG2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 2430 0 1 {name=l173 sig_type=std_logic lab=g}
C {lab_pin.sym} 2080 2400 0 0 {name=l174 sig_type=std_logic lab=el}
C {lab_pin.sym} 2120 2370 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2400 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {near-equal edges} 2220 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2590 0 1 {name=l177 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 2620 0 0 {name=l178 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 2650 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2620 0 1 {name=l180 sig_type=std_logic lab=vss}
T {taper of about three} 120 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2620 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 2650 0 1 {name=l181 sig_type=std_logic lab=a1}
C {lab_pin.sym} 680 2620 0 0 {name=l182 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 2590 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2620 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {taper of about three} 820 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2620 0 0 {name=MNA2 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=0.608p ps=7.76u pd=3.96u}
C {lab_pin.sym} 1420 2590 0 1 {name=l185 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1380 2620 0 0 {name=l186 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1420 2650 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2620 0 1 {name=l188 sig_type=std_logic lab=vss}
T {taper of about three} 1520 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2620 0 0 {name=MPA2 l=0.13u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.696p ad=1.216p ps=11.72u pd=7.92u}
C {lab_pin.sym} 2120 2650 0 1 {name=l189 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2080 2620 0 0 {name=l190 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 2590 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2620 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {taper of about three} 2220 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=MNA3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 20 2810 0 1 {name=l193 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 2840 0 0 {name=l194 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 2870 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l196 sig_type=std_logic lab=vss}
T {under 80 ps into 150 fF} 120 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2840 0 0 {name=MPA3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=4.55p ad=3.8p ps=28.64u pd=23.04u}
C {lab_pin.sym} 720 2870 0 1 {name=l197 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 2840 0 0 {name=l198 sig_type=std_logic lab=a2}
C {lab_pin.sym} 720 2810 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2840 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {under 80 ps into 150 fF} 820 2820 0 0 0.2 0.2 {}
C {capa.sym} 1400 2840 0 0 {name=CWa2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 2810 0 1 {name=l201 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1400 2870 0 1 {name=l202 sig_type=std_logic lab=vss}
T {wide gate of the output stage} 1520 2820 0 0 0.2 0.2 {}
