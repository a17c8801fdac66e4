v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 0 0 0 {name=p2 lab=inn}
C {opin.sym} 240 0 0 0 {name=p3 lab=out}
C {iopin.sym} 360 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MT l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=t}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail, gate at vss, 120 ua} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=t}
T {pmos pair for 0.4 v common mode} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1420 230 0 1 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 170 0 1 {name=l11 sig_type=std_logic lab=t}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=t}
T {pmos pair for 0.4 v common mode} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 170 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2080 200 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror load} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror load, single ended} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 390 0 1 {name=l21 sig_type=std_logic lab=e}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 450 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {restores full swing} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 450 0 1 {name=l25 sig_type=std_logic lab=e}
C {lab_pin.sym} 1380 420 0 0 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 390 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 420 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {restores full swing} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 390 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 420 0 0 {name=l30 sig_type=std_logic lab=e}
C {lab_pin.sym} 2120 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {35 ps edge into 15 ff} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MI2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {35 ps edge into 15 ff} 120 620 0 0 0.2 0.2 {}
C {capa.sym} 700 640 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 610 0 1 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 670 0 1 {name=l38 sig_type=std_logic lab=vss}
T {local} 820 620 0 0 0.2 0.2 {}
C {capa.sym} 1400 640 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 610 0 1 {name=l39 sig_type=std_logic lab=e}
C {lab_pin.sym} 1400 670 0 1 {name=l40 sig_type=std_logic lab=vss}
T {local} 1520 620 0 0 0.2 0.2 {}
