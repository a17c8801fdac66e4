v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {opin.sym} 120 0 0 0 {name=p2 lab=q}
C {opin.sym} 240 0 0 0 {name=p3 lab=qb}
C {iopin.sym} 360 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=o3}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {follows d while clk is low} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 230 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 170 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {follows d while clk is low} 820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1420 170 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {follows d while clk is low} 1520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2120 230 0 1 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2080 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge within half of 2.8 ghz} 2220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {discharge before n1 falls} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 720 390 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 450 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {discharge before n1 falls} 820 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=MP7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1420 450 0 1 {name=l25 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1380 420 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 390 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 420 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pulls o3 up once n2 falls} 1520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MN8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 390 0 1 {name=l29 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2080 420 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 450 0 1 {name=l31 sig_type=std_logic lab=c}
C {lab_pin.sym} 2120 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {o3 down within half a period} 2220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 610 0 1 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 670 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {o3 down within half a period} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 720 610 0 1 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 640 0 0 {name=l38 sig_type=std_logic lab=o3}
C {lab_pin.sym} 720 670 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l40 sig_type=std_logic lab=vss}
T {next stage clock or the tap} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1420 670 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 640 0 0 {name=l42 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1420 610 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {next stage clock or the tap} 1520 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2120 610 0 1 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 640 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 670 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l48 sig_type=std_logic lab=vss}
T {complement, light load} 2220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MPQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 890 0 1 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 860 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {complement, light load} 120 840 0 0 0.2 0.2 {}
C {capa.sym} 700 860 0 0 {name=CWo3 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 830 0 1 {name=l53 sig_type=std_logic lab=o3}
C {lab_pin.sym} 700 890 0 1 {name=l54 sig_type=std_logic lab=vss}
T {feedback from stage three to stage one} 820 840 0 0 0.2 0.2 {}
C {capa.sym} 1400 860 0 0 {name=CWclk m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 830 0 1 {name=l55 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 890 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clock over four gates} 1520 840 0 0 0.2 0.2 {}
