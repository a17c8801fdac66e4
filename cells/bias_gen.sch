v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {opin.sym} 120 0 0 0 {name=p2 lab=vmid}
C {opin.sym} 240 0 0 0 {name=p3 lab=ibias_cpl}
C {opin.sym} 360 0 0 0 {name=p4 lab=ibias_cph}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mienn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {enable complement, static} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=Mienp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {enable complement, static} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mdsw l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 230 0 1 {name=l9 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {cuts the divider when off} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=Rd1 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 1 {name=l13 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 2100 230 0 1 {name=l14 sig_type=std_logic lab=d3}
T {50 kohm segment, equal segments set vdd / 4} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=Rd2 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 1 {name=l15 sig_type=std_logic lab=d3}
C {lab_pin.sym} 0 450 0 1 {name=l16 sig_type=std_logic lab=d2}
T {50 kohm segment, equal segments set vdd / 4} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 420 0 0 {name=Rd3 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 390 0 1 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 450 0 1 {name=l18 sig_type=std_logic lab=vref}
T {50 kohm segment, equal segments set vdd / 4} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 420 0 0 {name=Rd4 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 390 0 1 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1400 450 0 1 {name=l20 sig_type=std_logic lab=vss}
T {50 kohm segment, equal segments set vdd / 4} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=Mvt l=5.0u w=6.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.14p ps=11.12u pd=7.52u}
C {lab_pin.sym} 2120 450 0 1 {name=l21 sig_type=std_logic lab=vst}
C {lab_pin.sym} 2080 420 0 0 {name=l22 sig_type=std_logic lab=g}
C {lab_pin.sym} 2120 390 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {ota tail, four mirror fingers for a fast start} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mv1 l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 670 0 1 {name=l25 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 640 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 610 0 1 {name=l27 sig_type=std_logic lab=vst}
C {lab_pin.sym} 20 640 0 1 {name=l28 sig_type=std_logic lab=vst}
T {narrow pmos pair keeps its drain headroom} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=Mv2 l=8.0u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 670 0 1 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 680 640 0 0 {name=l30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 610 0 1 {name=l31 sig_type=std_logic lab=vst}
C {lab_pin.sym} 720 640 0 1 {name=l32 sig_type=std_logic lab=vst}
T {narrow pmos pair keeps its drain headroom} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=Mv3 l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 610 0 1 {name=l33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1380 640 0 0 {name=l34 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1420 670 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {mirror load diode} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=Mv4 l=4.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 610 0 1 {name=l37 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2080 640 0 0 {name=l38 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 670 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l40 sig_type=std_logic lab=vss}
T {mirror load} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Mv5 l=1.0u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 830 0 1 {name=l41 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 860 0 0 {name=l42 sig_type=std_logic lab=va}
C {lab_pin.sym} 20 890 0 1 {name=l43 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 860 0 1 {name=l44 sig_type=std_logic lab=vss}
T {lifts the diode side to the cascode gate} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=Mv6 l=1.0u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 830 0 1 {name=l45 sig_type=std_logic lab=g}
C {lab_pin.sym} 680 860 0 0 {name=l46 sig_type=std_logic lab=va}
C {lab_pin.sym} 720 890 0 1 {name=l47 sig_type=std_logic lab=vm}
C {lab_pin.sym} 720 860 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode, holds vm at vb} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 860 0 0 {name=Mpass l=5.0u w=15.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.3p ad=2.85p ps=22.4u pd=18.8u}
C {lab_pin.sym} 1420 890 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 860 0 0 {name=l50 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 830 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 860 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {ten 0.62 ua fingers, 6.2 ua through ru} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 860 0 0 {name=Ru w=2u l=370u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 830 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 890 0 1 {name=l54 sig_type=std_logic lab=vss}
T {48 kohm of rppd, 2 um wide like rz, sets the loop gain in lock, under 1.2 mhz at fast and n = 32} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=Mgoff l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1110 0 1 {name=l55 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 1080 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1050 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {turns every mirror off, long so it leaks little when hot} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=Mocpl l=5.0u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 720 1110 0 1 {name=l59 sig_type=std_logic lab=ibias_cpl}
C {lab_pin.sym} 680 1080 0 0 {name=l60 sig_type=std_logic lab=g}
C {lab_pin.sym} 720 1050 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1080 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {1.25 ua for cp_track, two fingers} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=Mocph l=5.0u w=7.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.65p ad=1.65p ps=11.2u pd=11.2u}
C {lab_pin.sym} 1420 1110 0 1 {name=l63 sig_type=std_logic lab=ibias_cph}
C {lab_pin.sym} 1380 1080 0 0 {name=l64 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 1050 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1080 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {3.1 ua for cp_acq, five fingers} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=Mnf l=5.0u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2120 1110 0 1 {name=l67 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2080 1080 0 0 {name=l68 sig_type=std_logic lab=g}
C {lab_pin.sym} 2120 1050 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1080 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {one finger senses the current} 2220 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mnd l=2.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1270 0 1 {name=l71 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 1300 0 0 {name=l72 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l74 sig_type=std_logic lab=vss}
T {diode of the sensed current} 120 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=Msd l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 1270 0 1 {name=l75 sig_type=std_logic lab=s}
C {lab_pin.sym} 680 1300 0 0 {name=l76 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 1330 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l78 sig_type=std_logic lab=vss}
T {holds s low while current flows} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=Msu l=10.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 1330 0 1 {name=l79 sig_type=std_logic lab=s}
C {lab_pin.sym} 1380 1300 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1270 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1300 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {weak pull-up, tens of na} 1520 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=Msoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 1270 0 1 {name=l83 sig_type=std_logic lab=s}
C {lab_pin.sym} 2080 1300 0 0 {name=l84 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 1330 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l86 sig_type=std_logic lab=vss}
T {keeps start-up off when disabled} 2220 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=Mst l=4.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1490 0 1 {name=l87 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 1520 0 0 {name=l88 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1550 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l90 sig_type=std_logic lab=vss}
T {pulls g down at start-up, long so it leaks little when hot} 120 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1520 0 0 {name=Mmsw l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 720 1550 0 1 {name=l91 sig_type=std_logic lab=mtop}
C {lab_pin.sym} 680 1520 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 1490 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1520 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {top switch, 100 ohm} 820 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1520 0 0 {name=Rm1 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1490 0 1 {name=l95 sig_type=std_logic lab=mtop}
C {lab_pin.sym} 1400 1550 0 1 {name=l96 sig_type=std_logic lab=vmid}
T {4 kohm upper half} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1520 0 0 {name=Rm2 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1490 0 1 {name=l97 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2100 1550 0 1 {name=l98 sig_type=std_logic lab=mbot}
T {4 kohm lower half} 2220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=Mmbsw l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 20 1710 0 1 {name=l99 sig_type=std_logic lab=mbot}
C {lab_pin.sym} -20 1740 0 0 {name=l100 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1770 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=l102 sig_type=std_logic lab=vss}
T {bottom switch, matched to the top one} 120 1720 0 0 0.2 0.2 {}
C {capa.sym} 700 1740 0 0 {name=CWg m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 1710 0 1 {name=l103 sig_type=std_logic lab=g}
C {lab_pin.sym} 700 1770 0 1 {name=l104 sig_type=std_logic lab=vss}
T {estimated wire load} 820 1720 0 0 0.2 0.2 {}
C {capa.sym} 1400 1740 0 0 {name=CWx m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 1710 0 1 {name=l105 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 1770 0 1 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 1720 0 0 0.2 0.2 {}
C {capa.sym} 2100 1740 0 0 {name=CWvmid m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1710 0 1 {name=l107 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2100 1770 0 1 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire load} 2220 1720 0 0 0.2 0.2 {}
C {capa.sym} 0 1960 0 0 {name=CWibias_cpl m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1930 0 1 {name=l109 sig_type=std_logic lab=ibias_cpl}
C {lab_pin.sym} 0 1990 0 1 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 120 1940 0 0 0.2 0.2 {}
C {capa.sym} 700 1960 0 0 {name=CWibias_cph m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 1930 0 1 {name=l111 sig_type=std_logic lab=ibias_cph}
C {lab_pin.sym} 700 1990 0 1 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load} 820 1940 0 0 0.2 0.2 {}
