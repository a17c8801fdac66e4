v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vcp}
C {ipin.sym} 120 0 0 0 {name=p2 lab=vcz}
C {opin.sym} 240 0 0 0 {name=p3 lab=ictl}
C {opin.sym} 360 0 0 0 {name=p4 lab=iband}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=2u w=77.6u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=15.326p ad=14.744p ps=97.28u pd=92.8u}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {senses vgs over r1b, wide for gm, trimmed for r3} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP2 l=4u w=792u ng=198 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=151.68p ad=150.48p ps=875.84u pd=867.24u}
C {lab_pin.sym} 720 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=iband}
C {lab_pin.sym} 720 230 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mn1 load, long for low gm} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN3 l=1u w=26.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=5.5817p ad=5.016p ps=36.0914u pd=31.72u}
C {lab_pin.sym} 1420 170 0 1 {name=l9 sig_type=std_logic lab=iband}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives the band line} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R3 w=3.3u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 1 {name=l13 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2100 230 0 1 {name=l14 sig_type=std_logic lab=vss}
T {caps loop current, mp2 drops out before mp5} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MP1 l=1u w=52.8u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=10.6412p ad=10.032p ps=67.3415u pd=62.68u}
C {lab_pin.sym} 20 390 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l16 sig_type=std_logic lab=iband}
C {lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=iband}
C {lab_pin.sym} 20 420 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {line diode, loop holds its noise} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MP5 l=2u w=1680u ng=336 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=320.5p ad=319.2p ps=1816.7u pd=1807.7u}
C {lab_pin.sym} 720 390 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 420 0 0 {name=l20 sig_type=std_logic lab=iband}
C {lab_pin.sym} 720 450 0 1 {name=l21 sig_type=std_logic lab=ah}
C {lab_pin.sym} 720 420 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {sense copy at 1.6 ma, long for flicker} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 420 0 0 {name=R1A w=11.2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 390 0 1 {name=l23 sig_type=std_logic lab=ah}
C {lab_pin.sym} 1400 450 0 1 {name=l24 sig_type=std_logic lab=a}
T {mp5 drain near vr, clm cancels} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 420 0 0 {name=R1B w=11.2u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 390 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 2100 450 0 1 {name=l26 sig_type=std_logic lab=r1s}
T {vgs over r sets iref} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 640 0 0 {name=R1S w=2.8u l=20u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 1 {name=l27 sig_type=std_logic lab=r1s}
C {lab_pin.sym} 0 670 0 1 {name=l28 sig_type=std_logic lab=vss}
T {+3100 ppm/k, line falls with t} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MS l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 610 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 640 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 670 0 1 {name=l31 sig_type=std_logic lab=st}
C {lab_pin.sym} 720 640 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {start-up pull-up, 0.2 ua} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 640 0 0 {name=CB model=cap_cmim w=18.1659u l=18.1659u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 1 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 1400 670 0 1 {name=l34 sig_type=std_logic lab=vss}
T {damps reference start-up} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=RZB w=3.3u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 610 0 1 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 2100 670 0 1 {name=l36 sig_type=std_logic lab=bz}
T {lead zero of the loop} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MCZ l=10u w=264u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=53.2062p ad=50.16p ps=294.7877u pd=273.88u}
C {lab_pin.sym} 20 830 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 860 0 0 {name=l38 sig_type=std_logic lab=bz}
C {lab_pin.sym} 20 890 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l40 sig_type=std_logic lab=vss}
T {loop margin 60 deg, to vss so supply steps miss b} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=MGP l=1u w=280u ng=140 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=53.8p ad=53.2p ps=337.8u pd=333.2u}
C {lab_pin.sym} 720 830 0 1 {name=l41 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 680 860 0 0 {name=l42 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 890 0 1 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 860 0 1 {name=l44 sig_type=std_logic lab=vss}
T {k1, 2x l of ring for flicker} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 860 0 0 {name=RP w=1.75u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 830 0 1 {name=l45 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1400 890 0 1 {name=l46 sig_type=std_logic lab=vss}
T {degeneration, flat tc over window} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 860 0 0 {name=MGZ l=1u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=16.56p ad=15.96p ps=104.56u pd=99.96u}
C {lab_pin.sym} 2120 830 0 1 {name=l47 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2080 860 0 0 {name=l48 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 2120 890 0 1 {name=l49 sig_type=std_logic lab=sz}
C {lab_pin.sym} 2120 860 0 1 {name=l50 sig_type=std_logic lab=vss}
T {0.3 of mgp} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=RZ w=1.75u l=8.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 1 {name=l51 sig_type=std_logic lab=sz}
C {lab_pin.sym} 0 1110 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1/0.3 of rp} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=MZD l=4u w=224u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=43.16p ad=42.56p ps=271.16u pd=266.56u}
C {lab_pin.sym} 720 1050 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1080 0 0 {name=l54 sig_type=std_logic lab=zd}
C {lab_pin.sym} 720 1110 0 1 {name=l55 sig_type=std_logic lab=zd}
C {lab_pin.sym} 720 1080 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {vcz diode, long for flicker} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=MZM l=4u w=224u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=43.16p ad=42.56p ps=271.16u pd=266.56u}
C {lab_pin.sym} 1420 1050 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1080 0 0 {name=l58 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1420 1110 0 1 {name=l59 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1420 1080 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {subtracts vcz current} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1080 0 0 {name=RC w=8u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1050 0 1 {name=l61 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2100 1110 0 1 {name=l62 sig_type=std_logic lab=vss}
T {cancels the ring's supply pushing, slow at 1.08 v sets it} 2220 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPD l=2u w=896u ng=448 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=170.84p ad=170.24p ps=1070.84u pd=1066.24u}
C {lab_pin.sym} 20 1270 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l64 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 20 1330 0 1 {name=l65 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 20 1300 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {control diode, long for flicker} 120 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MPX l=2u w=440u ng=110 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=84.8p ad=83.6p ps=490.4u pd=481.8u}
C {lab_pin.sym} 720 1270 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1300 0 0 {name=l68 sig_type=std_logic lab=iband}
C {lab_pin.sym} 720 1330 0 1 {name=l69 sig_type=std_logic lab=xd}
C {lab_pin.sym} 720 1300 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {offset copy of the band line, long for flicker} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MND l=0.5u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=9.42p ad=9.12p ps=68.84u pd=66.24u}
C {lab_pin.sym} 1420 1270 0 1 {name=l71 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1380 1300 0 0 {name=l72 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1420 1330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l74 sig_type=std_logic lab=vss}
T {short diode, offset flat in t} 1520 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNO l=2u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=18.84p ad=18.24p ps=118.84u pd=114.24u}
C {lab_pin.sym} 20 1490 0 1 {name=l77 sig_type=std_logic lab=ictl}
C {lab_pin.sym} -20 1520 0 0 {name=l78 sig_type=std_logic lab=xd}
C {lab_pin.sym} 20 1550 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l80 sig_type=std_logic lab=vss}
T {offset keeps mpd biased at 0.35 v} 120 1500 0 0 0.2 0.2 {}
C {capa.sym} 1400 1520 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 1490 0 1 {name=l83 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1400 1550 0 1 {name=l84 sig_type=std_logic lab=vss}
T {to ring feed} 1520 1500 0 0 0.2 0.2 {}
C {capa.sym} 2100 1520 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1490 0 1 {name=l85 sig_type=std_logic lab=iband}
C {lab_pin.sym} 2100 1550 0 1 {name=l86 sig_type=std_logic lab=vss}
T {to ring feed} 2220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1710 0 1 {name=l87 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1740 0 0 {name=l88 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1770 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=l90 sig_type=std_logic lab=vss}
T {releases start-up once a rises} 120 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1740 0 0 {name=MSU l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 1710 0 1 {name=l91 sig_type=std_logic lab=iband}
C {lab_pin.sym} 680 1740 0 0 {name=l92 sig_type=std_logic lab=st}
C {lab_pin.sym} 720 1770 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1740 0 1 {name=l94 sig_type=std_logic lab=vss}
T {pulls the band line on at power-up} 820 1720 0 0 0.2 0.2 {}
