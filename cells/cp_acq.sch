v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=up}
C {ipin.sym} 120 0 0 0 {name=p2 lab=dn}
C {ipin.sym} 240 0 0 0 {name=p3 lab=en}
C {ipin.sym} 360 0 0 0 {name=p4 lab=nsel}
C {ipin.sym} 480 0 0 0 {name=p5 lab=ibias}
C {iopin.sym} 600 0 0 0 {name=p6 lab=vcp}
C {iopin.sym} 720 0 0 0 {name=p7 lab=vcz}
C {iopin.sym} 840 0 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 0 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mgun1 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=upbi}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=gux}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pulse gate nand, sharp edges into the switches} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mgun2 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 720 170 0 1 {name=l5 sig_type=std_logic lab=gux}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pulse gate nand, sharp edges into the switches} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mgup1 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 1420 230 0 1 {name=l9 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=up}
C {lab_pin.sym} 1420 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pulse gate nand, sharp edges into the switches} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mgup2 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 2120 230 0 1 {name=l13 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 2080 200 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pulse gate nand, sharp edges into the switches} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Mguin l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=upi}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {switch drive, sharp edges into the switches} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=Mguip l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 450 0 1 {name=l21 sig_type=std_logic lab=upi}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 720 390 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {switch drive, sharp edges into the switches} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=Mgdn1 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 1420 390 0 1 {name=l25 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 1380 420 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 450 0 1 {name=l27 sig_type=std_logic lab=gdx}
C {lab_pin.sym} 1420 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pulse gate nand, sharp edges into the switches} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=Mgdn2 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 2120 390 0 1 {name=l29 sig_type=std_logic lab=gdx}
C {lab_pin.sym} 2080 420 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {pulse gate nand, sharp edges into the switches} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mgdp1 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pulse gate nand, sharp edges into the switches} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=Mgdp2 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 720 670 0 1 {name=l37 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 680 640 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 610 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {pulse gate nand, sharp edges into the switches} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=Mgdin l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1420 610 0 1 {name=l41 sig_type=std_logic lab=dni}
C {lab_pin.sym} 1380 640 0 0 {name=l42 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 1420 670 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {switch drive, sharp edges into the switches} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=Mgdip l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 670 0 1 {name=l45 sig_type=std_logic lab=dni}
C {lab_pin.sym} 2080 640 0 0 {name=l46 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 2120 610 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {switch drive, sharp edges into the switches} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Minsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=nselb}
C {lab_pin.sym} -20 860 0 0 {name=l50 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 20 890 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vss}
T {ratio select complement, static} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 860 0 0 {name=Minsp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 890 0 1 {name=l53 sig_type=std_logic lab=nselb}
C {lab_pin.sym} 680 860 0 0 {name=l54 sig_type=std_logic lab=nsel}
C {lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {ratio select complement, static} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=Mref l=4.8u w=3.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.864p ad=0.864p ps=6.24u pd=6.24u}
C {lab_pin.sym} 1420 830 0 1 {name=l57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 860 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 890 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 860 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reference diode, three sink fingers} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 860 0 0 {name=Mrefsel l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2120 830 0 1 {name=l61 sig_type=std_logic lab=nref4}
C {lab_pin.sym} 2080 860 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 890 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 860 0 1 {name=l64 sig_type=std_logic lab=vss}
T {fourth diode finger for n = 24} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=Mselsw l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1050 0 1 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 1080 0 0 {name=l66 sig_type=std_logic lab=nselb}
C {lab_pin.sym} 20 1110 0 1 {name=l67 sig_type=std_logic lab=nref4}
C {lab_pin.sym} 20 1080 0 1 {name=l68 sig_type=std_logic lab=vss}
T {joins the fourth finger at n = 24} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=Mtbn l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 720 1050 0 1 {name=l69 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 680 1080 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 1110 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1080 0 1 {name=l72 sig_type=std_logic lab=vss}
T {one sink finger feeds the tail diode} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=Mtbp l=2.4u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1420 1110 0 1 {name=l73 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1380 1080 0 0 {name=l74 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1420 1050 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1080 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {tail diode, one source finger} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=Mnetup l=2.4u w=7.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.728p ad=1.368p ps=12.48u pd=9.48u}
C {lab_pin.sym} 2120 1110 0 1 {name=l77 sig_type=std_logic lab=npd}
C {lab_pin.sym} 2080 1080 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 1050 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1080 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {sets net up, 6 fingers at the replica density} 2220 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mnetdn l=4.8u w=7.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.728p ad=1.368p ps=12.48u pd=9.48u}
C {lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=nnd}
C {lab_pin.sym} -20 1300 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {sets net down, 6 fingers at the replica density} 120 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=Mxup l=2.4u w=16.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.552p ad=3.192p ps=25.12u pd=22.12u}
C {lab_pin.sym} 720 1330 0 1 {name=l85 sig_type=std_logic lab=pud}
C {lab_pin.sym} 680 1300 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 1270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {transfer into vcp on up, 14 fingers, area for matching} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=Mxun l=4.8u w=16.8u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.552p ad=3.192p ps=25.12u pd=22.12u}
C {lab_pin.sym} 1420 1270 0 1 {name=l89 sig_type=std_logic lab=nud}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 1330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {transfer out of vcz on up, 14 fingers, area for matching} 1520 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=Mxdp l=2.4u w=16.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.552p ad=3.192p ps=25.12u pd=22.12u}
C {lab_pin.sym} 2120 1330 0 1 {name=l93 sig_type=std_logic lab=pdd}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 1270 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {transfer into vcz on dn, 14 fingers, area for matching} 2220 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=Mxdn l=4.8u w=16.8u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.552p ad=3.192p ps=25.12u pd=22.12u}
C {lab_pin.sym} 20 1490 0 1 {name=l97 sig_type=std_logic lab=ndd}
C {lab_pin.sym} -20 1520 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1550 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l100 sig_type=std_logic lab=vss}
T {transfer out of vcp on dn, 14 fingers, area for matching} 120 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1520 0 0 {name=Mrp l=2.4u w=33.6u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.744p ad=6.384p ps=47.24u pd=44.24u}
C {lab_pin.sym} 720 1550 0 1 {name=l101 sig_type=std_logic lab=prd}
C {lab_pin.sym} 680 1520 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 1490 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1520 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {replica, 28 fingers as the error reaches every source} 820 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1520 0 0 {name=Mrn l=4.8u w=33.6u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.744p ad=6.384p ps=47.24u pd=44.24u}
C {lab_pin.sym} 1420 1490 0 1 {name=l105 sig_type=std_logic lab=nrd}
C {lab_pin.sym} 1380 1520 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 1550 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1520 0 1 {name=l108 sig_type=std_logic lab=vss}
T {replica, 28 fingers as the error reaches every sink} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=Msnu l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2120 1550 0 1 {name=l109 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 1520 0 0 {name=l110 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 2120 1490 0 1 {name=l111 sig_type=std_logic lab=npd}
C {lab_pin.sym} 2120 1520 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {to vcp on up, 0.4 um per 2.25 ua} 2220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=Msnui l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 1770 0 1 {name=l113 sig_type=std_logic lab=vidle}
C {lab_pin.sym} -20 1740 0 0 {name=l114 sig_type=std_logic lab=upi}
C {lab_pin.sym} 20 1710 0 1 {name=l115 sig_type=std_logic lab=npd}
C {lab_pin.sym} 20 1740 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {idles at the buffer, same drop as the output switch} 120 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1740 0 0 {name=Msnd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 1710 0 1 {name=l117 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 680 1740 0 0 {name=l118 sig_type=std_logic lab=dni}
C {lab_pin.sym} 720 1770 0 1 {name=l119 sig_type=std_logic lab=nnd}
C {lab_pin.sym} 720 1740 0 1 {name=l120 sig_type=std_logic lab=vss}
T {to vcp on dn, 0.2 um per 2.25 ua} 820 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1740 0 0 {name=Msndi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1420 1710 0 1 {name=l121 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 1380 1740 0 0 {name=l122 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 1420 1770 0 1 {name=l123 sig_type=std_logic lab=nnd}
C {lab_pin.sym} 1420 1740 0 1 {name=l124 sig_type=std_logic lab=vss}
T {idles at the buffer, same drop as the output switch} 1520 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1740 0 0 {name=Msuu l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 2120 1770 0 1 {name=l125 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 1740 0 0 {name=l126 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 2120 1710 0 1 {name=l127 sig_type=std_logic lab=pud}
C {lab_pin.sym} 2120 1740 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {to vcp on up, 0.4 um per 2.25 ua} 2220 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=Msuui l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 20 1990 0 1 {name=l129 sig_type=std_logic lab=vidle}
C {lab_pin.sym} -20 1960 0 0 {name=l130 sig_type=std_logic lab=upi}
C {lab_pin.sym} 20 1930 0 1 {name=l131 sig_type=std_logic lab=pud}
C {lab_pin.sym} 20 1960 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {idles at the buffer, same drop as the output switch} 120 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1960 0 0 {name=Msun l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 720 1930 0 1 {name=l133 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 680 1960 0 0 {name=l134 sig_type=std_logic lab=upi}
C {lab_pin.sym} 720 1990 0 1 {name=l135 sig_type=std_logic lab=nud}
C {lab_pin.sym} 720 1960 0 1 {name=l136 sig_type=std_logic lab=vss}
T {to vcz on up, 0.2 um per 2.25 ua} 820 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1960 0 0 {name=Msuni l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1420 1930 0 1 {name=l137 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 1380 1960 0 0 {name=l138 sig_type=std_logic lab=upbi}
C {lab_pin.sym} 1420 1990 0 1 {name=l139 sig_type=std_logic lab=nud}
C {lab_pin.sym} 1420 1960 0 1 {name=l140 sig_type=std_logic lab=vss}
T {idles at the buffer, same drop as the output switch} 1520 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1960 0 0 {name=Msdp l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 2120 1990 0 1 {name=l141 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 2080 1960 0 0 {name=l142 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 2120 1930 0 1 {name=l143 sig_type=std_logic lab=pdd}
C {lab_pin.sym} 2120 1960 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {to vcz on dn, 0.4 um per 2.25 ua} 2220 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2180 0 0 {name=Msdpi l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 20 2210 0 1 {name=l145 sig_type=std_logic lab=vidle}
C {lab_pin.sym} -20 2180 0 0 {name=l146 sig_type=std_logic lab=dni}
C {lab_pin.sym} 20 2150 0 1 {name=l147 sig_type=std_logic lab=pdd}
C {lab_pin.sym} 20 2180 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {idles at the buffer, same drop as the output switch} 120 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2180 0 0 {name=Msdd l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 720 2150 0 1 {name=l149 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 680 2180 0 0 {name=l150 sig_type=std_logic lab=dni}
C {lab_pin.sym} 720 2210 0 1 {name=l151 sig_type=std_logic lab=ndd}
C {lab_pin.sym} 720 2180 0 1 {name=l152 sig_type=std_logic lab=vss}
T {to vcp on dn, 0.2 um per 2.25 ua} 820 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2180 0 0 {name=Msddi l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1420 2150 0 1 {name=l153 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 1380 2180 0 0 {name=l154 sig_type=std_logic lab=dnbi}
C {lab_pin.sym} 1420 2210 0 1 {name=l155 sig_type=std_logic lab=ndd}
C {lab_pin.sym} 1420 2180 0 1 {name=l156 sig_type=std_logic lab=vss}
T {idles at the buffer, same drop as the output switch} 1520 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2180 0 0 {name=Msrp l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.904p ad=1.064p ps=12.56u pd=6.36u}
C {lab_pin.sym} 2120 2210 0 1 {name=l157 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2080 2180 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2150 0 1 {name=l159 sig_type=std_logic lab=prd}
C {lab_pin.sym} 2120 2180 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {replica of the source switch, same drop} 2220 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Msrn l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.532p ps=6.96u pd=3.56u}
C {lab_pin.sym} 20 2370 0 1 {name=l161 sig_type=std_logic lab=vrep}
C {lab_pin.sym} -20 2400 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l163 sig_type=std_logic lab=nrd}
C {lab_pin.sym} 20 2400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {replica of the sink switch, same drop} 120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=Mstn l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 720 2370 0 1 {name=l165 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 680 2400 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 2430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2400 0 1 {name=l168 sig_type=std_logic lab=vss}
T {servo nmos tail, 1 sink fingers} 820 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=Msn1 l=2.0u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1420 2370 0 1 {name=l169 sig_type=std_logic lab=sda}
C {lab_pin.sym} 1380 2400 0 0 {name=l170 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1420 2430 0 1 {name=l171 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 1420 2400 0 1 {name=l172 sig_type=std_logic lab=vss}
T {nmos pair for the upper half of the window, long for offset} 1520 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=Msn2 l=2.0u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 2370 0 1 {name=l173 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 2080 2400 0 0 {name=l174 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 2430 0 1 {name=l175 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2120 2400 0 1 {name=l176 sig_type=std_logic lab=vss}
T {nmos pair for the upper half of the window, long for offset} 2220 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=Msla l=4.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2650 0 1 {name=l177 sig_type=std_logic lab=sda}
C {lab_pin.sym} -20 2620 0 0 {name=l178 sig_type=std_logic lab=sda}
C {lab_pin.sym} 20 2590 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2620 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {pmos diode load, long for offset} 120 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2620 0 0 {name=Mslb l=4.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 2650 0 1 {name=l181 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 680 2620 0 0 {name=l182 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 720 2590 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2620 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {pmos diode load, long for offset} 820 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2620 0 0 {name=Msoa l=4.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 2650 0 1 {name=l185 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 2620 0 0 {name=l186 sig_type=std_logic lab=sda}
C {lab_pin.sym} 1420 2590 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2620 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {sources into the output, same as its diode} 1520 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2620 0 0 {name=Msob l=4.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 2650 0 1 {name=l189 sig_type=std_logic lab=sdc}
C {lab_pin.sym} 2080 2620 0 0 {name=l190 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 2120 2590 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2620 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {turns the other side, same as its diode} 2220 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=Mslc l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2810 0 1 {name=l193 sig_type=std_logic lab=sdc}
C {lab_pin.sym} -20 2840 0 0 {name=l194 sig_type=std_logic lab=sdc}
C {lab_pin.sym} 20 2870 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l196 sig_type=std_logic lab=vss}
T {nmos diode of the turned side} 120 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2840 0 0 {name=Msoc l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 2810 0 1 {name=l197 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 2840 0 0 {name=l198 sig_type=std_logic lab=sdc}
C {lab_pin.sym} 720 2870 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2840 0 1 {name=l200 sig_type=std_logic lab=vss}
T {sinks from the output, same as its diode} 820 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2840 0 0 {name=Mstp l=2.4u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1420 2870 0 1 {name=l201 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1380 2840 0 0 {name=l202 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1420 2810 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2840 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {servo pmos tail, 1 source fingers} 1520 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2840 0 0 {name=Msp1 l=2.0u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 2870 0 1 {name=l205 sig_type=std_logic lab=sea}
C {lab_pin.sym} 2080 2840 0 0 {name=l206 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2120 2810 0 1 {name=l207 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 2120 2840 0 1 {name=l208 sig_type=std_logic lab=ssp}
T {pmos pair for the lower half of the window, long for offset} 2220 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=Msp2 l=2.0u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 3090 0 1 {name=l209 sig_type=std_logic lab=seb}
C {lab_pin.sym} -20 3060 0 0 {name=l210 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 3030 0 1 {name=l211 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 20 3060 0 1 {name=l212 sig_type=std_logic lab=ssp}
T {pmos pair for the lower half of the window, long for offset} 120 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3060 0 0 {name=Msle l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 3030 0 1 {name=l213 sig_type=std_logic lab=sea}
C {lab_pin.sym} 680 3060 0 0 {name=l214 sig_type=std_logic lab=sea}
C {lab_pin.sym} 720 3090 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3060 0 1 {name=l216 sig_type=std_logic lab=vss}
T {nmos diode load, long for offset} 820 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3060 0 0 {name=Mslf l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 3030 0 1 {name=l217 sig_type=std_logic lab=seb}
C {lab_pin.sym} 1380 3060 0 0 {name=l218 sig_type=std_logic lab=seb}
C {lab_pin.sym} 1420 3090 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3060 0 1 {name=l220 sig_type=std_logic lab=vss}
T {nmos diode load, long for offset} 1520 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3060 0 0 {name=Msoe l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 3030 0 1 {name=l221 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 3060 0 0 {name=l222 sig_type=std_logic lab=sea}
C {lab_pin.sym} 2120 3090 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3060 0 1 {name=l224 sig_type=std_logic lab=vss}
T {sinks from the output, same as its diode} 2220 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3280 0 0 {name=Msof l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 3250 0 1 {name=l225 sig_type=std_logic lab=sec}
C {lab_pin.sym} -20 3280 0 0 {name=l226 sig_type=std_logic lab=seb}
C {lab_pin.sym} 20 3310 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3280 0 1 {name=l228 sig_type=std_logic lab=vss}
T {turns the other side, same as its diode} 120 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3280 0 0 {name=Mslg l=4.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 3310 0 1 {name=l229 sig_type=std_logic lab=sec}
C {lab_pin.sym} 680 3280 0 0 {name=l230 sig_type=std_logic lab=sec}
C {lab_pin.sym} 720 3250 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 3280 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {pmos diode of the turned side} 820 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3280 0 0 {name=Msog l=4.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 3310 0 1 {name=l233 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 3280 0 0 {name=l234 sig_type=std_logic lab=sec}
C {lab_pin.sym} 1420 3250 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3280 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {sources into the output, same as its diode} 1520 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3280 0 0 {name=Rsc w=1u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3250 0 1 {name=l237 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2100 3310 0 1 {name=l238 sig_type=std_logic lab=ncomp}
T {15 kohm moves the miller zero to the left half plane} 2220 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=Csc model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 1 {name=l239 sig_type=std_logic lab=ncomp}
C {lab_pin.sym} 0 3530 0 1 {name=l240 sig_type=std_logic lab=vrep}
T {1.4 pf miller cap, servo near 2 mhz} 120 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3500 0 0 {name=Mbtn l=4.8u w=12.0u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.64p ad=2.28p ps=18.8u pd=15.8u}
C {lab_pin.sym} 720 3470 0 1 {name=l241 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 680 3500 0 0 {name=l242 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 3530 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3500 0 1 {name=l244 sig_type=std_logic lab=vss}
T {buffer nmos tail, 10 sink fingers} 820 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3500 0 0 {name=Mbn1 l=1.0u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1420 3470 0 1 {name=l245 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 1380 3500 0 0 {name=l246 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 3530 0 1 {name=l247 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 1420 3500 0 1 {name=l248 sig_type=std_logic lab=vss}
T {nmos pair for the upper half of the window, long for offset} 1520 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3500 0 0 {name=Mbn2 l=1.0u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 3470 0 1 {name=l249 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 2080 3500 0 0 {name=l250 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 2120 3530 0 1 {name=l251 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 2120 3500 0 1 {name=l252 sig_type=std_logic lab=vss}
T {nmos pair for the upper half of the window, long for offset} 2220 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3720 0 0 {name=Mbl1 l=1.0u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 3750 0 1 {name=l253 sig_type=std_logic lab=bdn}
C {lab_pin.sym} -20 3720 0 0 {name=l254 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 20 3690 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3720 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {pmos mirror load, long for gain} 120 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3720 0 0 {name=Mbl2 l=1.0u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 3750 0 1 {name=l257 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 680 3720 0 0 {name=l258 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 720 3690 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 3720 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {pmos mirror load, long for gain} 820 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3720 0 0 {name=Mbtp l=2.4u w=12.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.64p ad=2.28p ps=18.8u pd=15.8u}
C {lab_pin.sym} 1420 3750 0 1 {name=l261 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 1380 3720 0 0 {name=l262 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 1420 3690 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3720 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {buffer pmos tail, 10 source fingers} 1520 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3720 0 0 {name=Mbp1 l=1.0u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 3750 0 1 {name=l265 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 2080 3720 0 0 {name=l266 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 3690 0 1 {name=l267 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 2120 3720 0 1 {name=l268 sig_type=std_logic lab=bsp}
T {pmos pair for the lower half of the window, long for offset} 2220 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=Mbp2 l=1.0u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 3970 0 1 {name=l269 sig_type=std_logic lab=vidle}
C {lab_pin.sym} -20 3940 0 0 {name=l270 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 20 3910 0 1 {name=l271 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 20 3940 0 1 {name=l272 sig_type=std_logic lab=bsp}
T {pmos pair for the lower half of the window, long for offset} 120 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3940 0 0 {name=Mbl3 l=2.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 3910 0 1 {name=l273 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 680 3940 0 0 {name=l274 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 720 3970 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3940 0 1 {name=l276 sig_type=std_logic lab=vss}
T {nmos mirror load, long for gain} 820 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3940 0 0 {name=Mbl4 l=2.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 3910 0 1 {name=l277 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 1380 3940 0 0 {name=l278 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 1420 3970 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3940 0 1 {name=l280 sig_type=std_logic lab=vss}
T {nmos mirror load, long for gain} 1520 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3940 0 0 {name=Cbuf model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3910 0 1 {name=l281 sig_type=std_logic lab=vidle}
C {lab_pin.sym} 2100 3970 0 1 {name=l282 sig_type=std_logic lab=vss}
T {0.5 pf holds the idle node through a pulse} 2220 3920 0 0 0.2 0.2 {}
