v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ictl}
C {ipin.sym} 120 0 0 0 {name=p2 lab=band0}
C {ipin.sym} 240 0 0 0 {name=p3 lab=band1}
C {ipin.sym} 360 0 0 0 {name=p4 lab=band2}
C {opin.sym} 480 0 0 0 {name=p5 lab=outp}
C {opin.sym} 600 0 0 0 {name=p6 lab=outn}
C {ipin.sym} 720 0 0 0 {name=p7 lab=iband}
C {iopin.sym} 840 0 0 0 {name=p8 lab=vdd}
C {iopin.sym} 960 0 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MC l=1u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=76.6p ad=76p ps=480.6u pd=476u}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {3.1x control diode} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MC1 l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=y1}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {+10% control a band, evens k1} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MC2 l=1u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=15.8p ad=15.2p ps=99.8u pd=95.2u}
C {lab_pin.sym} 1420 230 0 1 {name=l9 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1420 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {two bands} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MC4 l=1u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=31p ad=30.4p ps=195u pd=190.4u}
C {lab_pin.sym} 2120 230 0 1 {name=l13 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2080 200 0 0 {name=l14 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 2120 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {four bands} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MT1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 20 390 0 1 {name=l19 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {wide, small drop} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MT2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 720 450 0 1 {name=l21 sig_type=std_logic lab=vr}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 720 390 0 1 {name=l23 sig_type=std_logic lab=y2}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {wide, small drop} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=MT4 l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 1420 450 0 1 {name=l25 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1380 420 0 0 {name=l26 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1420 390 0 1 {name=l27 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1420 420 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {wide, small drop} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=MF0 l=1u w=206u ng=103 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=39.44p ad=39.44p ps=247.4u pd=247.4u}
C {lab_pin.sym} 2120 450 0 1 {name=l29 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2080 420 0 0 {name=l30 sig_type=std_logic lab=iband}
C {lab_pin.sym} 2120 390 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {base, same l as line diode} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MF1 l=0.5u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=22.4p ad=20.9p ps=129u pd=118.4u}
C {lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=iband}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {l and rhigh make the step rise with t} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MF2 l=0.5u w=220u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=43.3p ad=41.8p ps=247.3u pd=236.7u}
C {lab_pin.sym} 720 670 0 1 {name=l37 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 640 0 0 {name=l38 sig_type=std_logic lab=iband}
C {lab_pin.sym} 720 610 0 1 {name=l39 sig_type=std_logic lab=g2}
C {lab_pin.sym} 720 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {two steps} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MF4 l=0.5u w=440u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=85.1p ad=83.6p ps=484u pd=473.4u}
C {lab_pin.sym} 1420 670 0 1 {name=l41 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1380 640 0 0 {name=l42 sig_type=std_logic lab=iband}
C {lab_pin.sym} 1420 610 0 1 {name=l43 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1420 640 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {four steps} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MS1 l=0.13u w=20.8u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=4.576p ad=3.952p ps=29.36u pd=24.6u}
C {lab_pin.sym} 2120 670 0 1 {name=l45 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2080 640 0 0 {name=l46 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 2120 610 0 1 {name=l47 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2120 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {drop under 70 mv} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MS2 l=0.13u w=41.6u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=8.528p ad=7.904p ps=53.96u pd=49.2u}
C {lab_pin.sym} 20 890 0 1 {name=l49 sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 860 0 0 {name=l50 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drop under 70 mv} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 860 0 0 {name=MS4 l=0.13u w=83.2u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=16.43p ad=15.81p ps=103.2u pd=98.4u}
C {lab_pin.sym} 720 890 0 1 {name=l53 sig_type=std_logic lab=vr}
C {lab_pin.sym} 680 860 0 0 {name=l54 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=x4}
C {lab_pin.sym} 720 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {drop under 70 mv} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 860 0 0 {name=RF1 w=8u l=0.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 830 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 890 0 1 {name=l58 sig_type=std_logic lab=g1}
T {-2300 ppm/k, step rises with t} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 860 0 0 {name=RF2 w=16u l=0.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 830 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 890 0 1 {name=l60 sig_type=std_logic lab=g2}
T {two steps} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1080 0 0 {name=RF4 w=32u l=0.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1110 0 1 {name=l62 sig_type=std_logic lab=g4}
T {four steps} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=MI0N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 1050 0 1 {name=l63 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 680 1080 0 0 {name=l64 sig_type=std_logic lab=band0}
C {lab_pin.sym} 720 1110 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1080 0 1 {name=l66 sig_type=std_logic lab=vss}
T {static, long so two fingers fit the row} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=MI0P l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1420 1110 0 1 {name=l67 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 1380 1080 0 0 {name=l68 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1420 1050 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1080 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {static, long so two fingers fit the row} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1080 0 0 {name=MI1N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 1050 0 1 {name=l71 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2080 1080 0 0 {name=l72 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2120 1110 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1080 0 1 {name=l74 sig_type=std_logic lab=vss}
T {static, long so two fingers fit the row} 2220 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MI1P l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 1330 0 1 {name=l75 sig_type=std_logic lab=b1n}
C {lab_pin.sym} -20 1300 0 0 {name=l76 sig_type=std_logic lab=band1}
C {lab_pin.sym} 20 1270 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {static, long so two fingers fit the row} 120 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MI2N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 1270 0 1 {name=l79 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 680 1300 0 0 {name=l80 sig_type=std_logic lab=band2}
C {lab_pin.sym} 720 1330 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l82 sig_type=std_logic lab=vss}
T {static, long so two fingers fit the row} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MI2P l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1420 1330 0 1 {name=l83 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1380 1300 0 0 {name=l84 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1420 1270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1300 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {static, long so two fingers fit the row} 1520 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MCV l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {lab_pin.sym} 2120 1270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1300 0 0 {name=l88 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 1330 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l90 sig_type=std_logic lab=vss}
T {0.9 pf mos cap, holds vr over a cycle} 2220 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M1AN l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 20 1490 0 1 {name=l91 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 1520 0 0 {name=l92 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1550 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l94 sig_type=std_logic lab=vss}
T {2x min l for flicker} 120 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1520 0 0 {name=M1AP l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 720 1550 0 1 {name=l95 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 1520 0 0 {name=l96 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 1490 0 1 {name=l97 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 1520 0 1 {name=l98 sig_type=std_logic lab=vr}
T {min l, vr headroom} 820 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1520 0 0 {name=M1BN l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 1420 1490 0 1 {name=l99 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 1520 0 0 {name=l100 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 1550 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1520 0 1 {name=l102 sig_type=std_logic lab=vss}
T {2x min l for flicker} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=M1BP l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 2120 1550 0 1 {name=l103 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2080 1520 0 0 {name=l104 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 1490 0 1 {name=l105 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 1520 0 1 {name=l106 sig_type=std_logic lab=vr}
T {min l, vr headroom} 2220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=M1LAN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 1710 0 1 {name=l107 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 1740 0 0 {name=l108 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1770 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=l110 sig_type=std_logic lab=vss}
T {latch at 1/4} 120 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1740 0 0 {name=M1LAP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 720 1770 0 1 {name=l111 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 1740 0 0 {name=l112 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 1710 0 1 {name=l113 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 1740 0 1 {name=l114 sig_type=std_logic lab=vr}
T {latch at 1/4} 820 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1740 0 0 {name=M1LBN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1420 1710 0 1 {name=l115 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 1740 0 0 {name=l116 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 1770 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1740 0 1 {name=l118 sig_type=std_logic lab=vss}
T {latch at 1/4} 1520 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1740 0 0 {name=M1LBP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 2120 1770 0 1 {name=l119 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2080 1740 0 0 {name=l120 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 1710 0 1 {name=l121 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 1740 0 1 {name=l122 sig_type=std_logic lab=vr}
T {latch at 1/4} 2220 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1960 0 0 {name=CL1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1930 0 1 {name=l123 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 1990 0 1 {name=l124 sig_type=std_logic lab=vss}
T {28 ff beside 88 ff of drawn wiring, sets the lock points} 120 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1960 0 0 {name=CL2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1930 0 1 {name=l125 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 1990 0 1 {name=l126 sig_type=std_logic lab=vss}
T {28 ff beside 88 ff of drawn wiring, sets the lock points} 820 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1960 0 0 {name=M2AN l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 1420 1930 0 1 {name=l127 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 1960 0 0 {name=l128 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 1990 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1960 0 1 {name=l130 sig_type=std_logic lab=vss}
T {2x min l for flicker} 1520 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1960 0 0 {name=M2AP l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 2120 1990 0 1 {name=l131 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2080 1960 0 0 {name=l132 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2120 1930 0 1 {name=l133 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 1960 0 1 {name=l134 sig_type=std_logic lab=vr}
T {min l, vr headroom} 2220 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=M2BN l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 20 2150 0 1 {name=l135 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 2180 0 0 {name=l136 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 2210 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2180 0 1 {name=l138 sig_type=std_logic lab=vss}
T {2x min l for flicker} 120 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2180 0 0 {name=M2BP l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 720 2210 0 1 {name=l139 sig_type=std_logic lab=p2}
C {lab_pin.sym} 680 2180 0 0 {name=l140 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 2150 0 1 {name=l141 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 2180 0 1 {name=l142 sig_type=std_logic lab=vr}
T {min l, vr headroom} 820 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2180 0 0 {name=M2LAN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1420 2150 0 1 {name=l143 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 2180 0 0 {name=l144 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 2210 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2180 0 1 {name=l146 sig_type=std_logic lab=vss}
T {latch at 1/4} 1520 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2180 0 0 {name=M2LAP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 2120 2210 0 1 {name=l147 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2080 2180 0 0 {name=l148 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2120 2150 0 1 {name=l149 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 2180 0 1 {name=l150 sig_type=std_logic lab=vr}
T {latch at 1/4} 2220 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M2LBN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 2370 0 1 {name=l151 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 2400 0 0 {name=l152 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2430 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l154 sig_type=std_logic lab=vss}
T {latch at 1/4} 120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=M2LBP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 720 2430 0 1 {name=l155 sig_type=std_logic lab=p2}
C {lab_pin.sym} 680 2400 0 0 {name=l156 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 2370 0 1 {name=l157 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 2400 0 1 {name=l158 sig_type=std_logic lab=vr}
T {latch at 1/4} 820 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=CL3 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 1 {name=l159 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1400 2430 0 1 {name=l160 sig_type=std_logic lab=vss}
T {28 ff beside 88 ff of drawn wiring, sets the lock points} 1520 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CL4 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l161 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 2430 0 1 {name=l162 sig_type=std_logic lab=vss}
T {28 ff beside 88 ff of drawn wiring, sets the lock points} 2220 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=M3AN l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 20 2590 0 1 {name=l163 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 2620 0 0 {name=l164 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 2650 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2620 0 1 {name=l166 sig_type=std_logic lab=vss}
T {2x min l for flicker} 120 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2620 0 0 {name=M3AP l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 720 2650 0 1 {name=l167 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 2620 0 0 {name=l168 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 2590 0 1 {name=l169 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 2620 0 1 {name=l170 sig_type=std_logic lab=vr}
T {min l, vr headroom} 820 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2620 0 0 {name=M3BN l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 1420 2590 0 1 {name=l171 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 2620 0 0 {name=l172 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 2650 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2620 0 1 {name=l174 sig_type=std_logic lab=vss}
T {2x min l for flicker} 1520 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2620 0 0 {name=M3BP l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=12.76p ad=12.16p ps=80.76u pd=76.16u}
C {lab_pin.sym} 2120 2650 0 1 {name=l175 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 2620 0 0 {name=l176 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2120 2590 0 1 {name=l177 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 2620 0 1 {name=l178 sig_type=std_logic lab=vr}
T {min l, vr headroom} 2220 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=M3LAN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 2810 0 1 {name=l179 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 2840 0 0 {name=l180 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2870 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l182 sig_type=std_logic lab=vss}
T {latch at 1/4} 120 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2840 0 0 {name=M3LAP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 720 2870 0 1 {name=l183 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 2840 0 0 {name=l184 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 2810 0 1 {name=l185 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 2840 0 1 {name=l186 sig_type=std_logic lab=vr}
T {latch at 1/4} 820 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2840 0 0 {name=M3LBN l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1420 2810 0 1 {name=l187 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 2840 0 0 {name=l188 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 2870 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2840 0 1 {name=l190 sig_type=std_logic lab=vss}
T {latch at 1/4} 1520 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2840 0 0 {name=M3LBP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 2120 2870 0 1 {name=l191 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 2840 0 0 {name=l192 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 2810 0 1 {name=l193 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2120 2840 0 1 {name=l194 sig_type=std_logic lab=vr}
T {latch at 1/4} 2220 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3060 0 0 {name=CL5 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3030 0 1 {name=l195 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 3090 0 1 {name=l196 sig_type=std_logic lab=vss}
T {28 ff beside 88 ff of drawn wiring, sets the lock points} 120 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 3060 0 0 {name=CL6 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 700 3030 0 1 {name=l197 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 3090 0 1 {name=l198 sig_type=std_logic lab=vss}
T {28 ff beside 88 ff of drawn wiring, sets the lock points} 820 3040 0 0 0.2 0.2 {}
