v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vcp}
C {iopin.sym} 120 0 0 0 {name=p2 lab=vcz}
C {ipin.sym} 240 0 0 0 {name=p3 lab=pre}
C {ipin.sym} 360 0 0 0 {name=p4 lab=vmid}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} 600 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RZ w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=vcz}
T {22 kohm zero resistor, set from the measured k1 and beta, rppd like the pump's bias resistor so that icp rz holds over the resistor corner} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CP1 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l3 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 230 0 1 {name=l4 sig_type=std_logic lab=vss}
T {cp 9.7 pf in four 2.44 pf plates} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CP2 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1400 230 0 1 {name=l6 sig_type=std_logic lab=vss}
T {cp plate} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CP3 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l7 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2100 230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cp plate} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CP4 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l9 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 450 0 1 {name=l10 sig_type=std_logic lab=vss}
T {cp plate} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 420 0 0 {name=CZ1 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 700 390 0 1 {name=l11 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 700 450 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cz equal to cp} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 420 0 0 {name=CZ2 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l13 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 1400 450 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cz plate} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 420 0 0 {name=CZ3 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l15 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 2100 450 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cz plate} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CZ4 model=cap_cmim w=40.2u l=40.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l17 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 0 670 0 1 {name=l18 sig_type=std_logic lab=vss}
T {cz plate} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MNPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 610 0 1 {name=l19 sig_type=std_logic lab=preb}
C {lab_pin.sym} 680 640 0 0 {name=l20 sig_type=std_logic lab=pre}
C {lab_pin.sym} 720 670 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l22 sig_type=std_logic lab=vss}
T {precharge inverter, drives the two p switch gates} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MPPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1420 670 0 1 {name=l23 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1380 640 0 0 {name=l24 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1420 610 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {precharge inverter} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNSP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 610 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 640 0 0 {name=l28 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2120 670 0 1 {name=l29 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2120 640 0 1 {name=l30 sig_type=std_logic lab=vss}
T {vcp precharge switch, 0.3 um keeps its leakage low at 125 c} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MPSP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 890 0 1 {name=l31 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 860 0 0 {name=l32 sig_type=std_logic lab=preb}
C {lab_pin.sym} 20 830 0 1 {name=l33 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 860 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {p half of the vcp switch for a flat on-resistance over the window} 120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=MNSZ l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 830 0 1 {name=l35 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 680 860 0 0 {name=l36 sig_type=std_logic lab=pre}
C {lab_pin.sym} 720 890 0 1 {name=l37 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 720 860 0 1 {name=l38 sig_type=std_logic lab=vss}
T {vcz precharge switch} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 860 0 0 {name=MPSZ l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 890 0 1 {name=l39 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 1380 860 0 0 {name=l40 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1420 830 0 1 {name=l41 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1420 860 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {p half of the vcz switch} 1520 840 0 0 0.2 0.2 {}
C {capa.sym} 2100 860 0 0 {name=CWP m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 830 0 1 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2100 890 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pumps, filter and oscillator input share vcp} 2220 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1080 0 0 {name=CWZ m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1050 0 1 {name=l45 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 0 1110 0 1 {name=l46 sig_type=std_logic lab=vss}
T {pumps, filter and oscillator input share vcz} 120 1060 0 0 0.2 0.2 {}
C {capa.sym} 700 1080 0 0 {name=CWM m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 1050 0 1 {name=l47 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 700 1110 0 1 {name=l48 sig_type=std_logic lab=vss}
T {vmid from bias_gen} 820 1060 0 0 0.2 0.2 {}
