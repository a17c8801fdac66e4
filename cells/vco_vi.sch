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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {density sets iref tc} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP2 l=4u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.08p ps=42.68u pd=38.08u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=iband}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {long l, low clm} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1420 170 0 1 {name=l9 sig_type=std_logic lab=iband}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {loop gain} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R3 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 1 {name=l13 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2100 230 0 1 {name=l14 sig_type=std_logic lab=vss}
T {caps loop current, no high state} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MP1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=iband}
C {lab_pin.sym} -20 420 0 0 {name=l16 sig_type=std_logic lab=iband}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {unit diode of the legs} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MP5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 450 0 1 {name=l19 sig_type=std_logic lab=ah}
C {lab_pin.sym} 680 420 0 0 {name=l20 sig_type=std_logic lab=iband}
C {lab_pin.sym} 720 390 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {half l of legs, shapes tc} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 420 0 0 {name=R1A w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 390 0 1 {name=l23 sig_type=std_logic lab=ah}
C {lab_pin.sym} 1400 450 0 1 {name=l24 sig_type=std_logic lab=a}
T {mp5 drain near vr, clm cancels} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 420 0 0 {name=R1B w=0.5u l=49u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 390 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 2100 450 0 1 {name=l26 sig_type=std_logic lab=vss}
T {vgs over r sets iref} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MS l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 640 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 610 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {start-up leak, 0.2 ua} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 640 0 0 {name=CB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 610 0 1 {name=l31 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 670 0 1 {name=l32 sig_type=std_logic lab=vss}
T {damps reference start-up} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 640 0 0 {name=RA w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 610 0 1 {name=l33 sig_type=std_logic lab=a}
C {lab_pin.sym} 1400 670 0 1 {name=l34 sig_type=std_logic lab=am}
T {hides moff gate from the loop} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MOFF l=4u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} 2120 610 0 1 {name=l35 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 2080 640 0 0 {name=l36 sig_type=std_logic lab=am}
C {lab_pin.sym} 2120 670 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l38 sig_type=std_logic lab=vss}
T {long l above ztc, falls with t} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MGP l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=15.8p ad=15.2p ps=99.8u pd=95.2u}
C {lab_pin.sym} 20 830 0 1 {name=l39 sig_type=std_logic lab=ictl}
C {lab_pin.sym} -20 860 0 0 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 890 0 1 {name=l41 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 860 0 1 {name=l42 sig_type=std_logic lab=vss}
T {k1, 2x l of ring for flicker} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 860 0 0 {name=RP w=0.5u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 830 0 1 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 890 0 1 {name=l44 sig_type=std_logic lab=vss}
T {degeneration, flat tc over window} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=MGZ l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {lab_pin.sym} 1420 830 0 1 {name=l45 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1380 860 0 0 {name=l46 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 1420 890 0 1 {name=l47 sig_type=std_logic lab=sz}
C {lab_pin.sym} 1420 860 0 1 {name=l48 sig_type=std_logic lab=vss}
T {0.3 of mgp} 1520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 860 0 0 {name=RZ w=0.5u l=8.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 830 0 1 {name=l49 sig_type=std_logic lab=sz}
C {lab_pin.sym} 2100 890 0 1 {name=l50 sig_type=std_logic lab=vss}
T {1/0.3 of rp} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MZD l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 20 1110 0 1 {name=l51 sig_type=std_logic lab=zd}
C {lab_pin.sym} -20 1080 0 0 {name=l52 sig_type=std_logic lab=zd}
C {lab_pin.sym} 20 1050 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {vcz diode} 120 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=MZM l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 720 1110 0 1 {name=l55 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 680 1080 0 0 {name=l56 sig_type=std_logic lab=zd}
C {lab_pin.sym} 720 1050 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1080 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {subtracts vcz current} 820 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1080 0 0 {name=RC w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1050 0 1 {name=l59 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1400 1110 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cancels supply slope of control} 1520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=MPD l=1u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=24.92p ad=24.32p ps=156.9u pd=152.3u}
C {lab_pin.sym} 2120 1110 0 1 {name=l61 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 2080 1080 0 0 {name=l62 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 2120 1050 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1080 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {control diode, 1/4 of mc} 2220 1060 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1270 0 1 {name=l65 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 0 1330 0 1 {name=l66 sig_type=std_logic lab=vss}
T {to ring feed} 120 1280 0 0 0.2 0.2 {}
C {capa.sym} 700 1300 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 1270 0 1 {name=l67 sig_type=std_logic lab=iband}
C {lab_pin.sym} 700 1330 0 1 {name=l68 sig_type=std_logic lab=vss}
T {to ring feed} 820 1280 0 0 0.2 0.2 {}
