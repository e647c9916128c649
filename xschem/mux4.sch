v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux4: four transmission gates onto out} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=in0}
C {iopin.sym} -200 -300 0 0 {name=p4 lab=in1}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=in2}
C {iopin.sym} -200 -260 0 0 {name=p6 lab=in3}
C {iopin.sym} -200 -240 0 0 {name=p7 lab=out}
C {ipin.sym} -200 -220 0 0 {name=p8 lab=en_h0}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=en_h1}
C {ipin.sym} -200 -180 0 0 {name=p10 lab=en_h2}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=en_h3}
C {ipin.sym} -200 -140 0 0 {name=p12 lab=en_hb0}
C {ipin.sym} -200 -120 0 0 {name=p13 lab=en_hb1}
C {ipin.sym} -200 -100 0 0 {name=p14 lab=en_hb2}
C {ipin.sym} -200 -80 0 0 {name=p15 lab=en_hb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN0 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=en_h0}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=in0}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=en_hb0}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=in0}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 60 0 0 {name=MN1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 240 60 0 0 {name=l9 lab=en_h1}
C {lab_pin.sym} 280 30 0 1 {name=l10 lab=in1}
C {lab_pin.sym} 280 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 90 0 1 {name=l12 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -60 0 0 {name=MP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 240 -60 0 0 {name=l13 lab=en_hb1}
C {lab_pin.sym} 280 -90 0 1 {name=l14 lab=in1}
C {lab_pin.sym} 280 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -30 0 1 {name=l16 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=MN2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 500 60 0 0 {name=l17 lab=en_h2}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=in2}
C {lab_pin.sym} 540 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 90 0 1 {name=l20 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=MP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 500 -60 0 0 {name=l21 lab=en_hb2}
C {lab_pin.sym} 540 -90 0 1 {name=l22 lab=in2}
C {lab_pin.sym} 540 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 540 -30 0 1 {name=l24 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 60 0 0 {name=MN3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 760 60 0 0 {name=l25 lab=en_h3}
C {lab_pin.sym} 800 30 0 1 {name=l26 lab=in3}
C {lab_pin.sym} 800 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 90 0 1 {name=l28 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -60 0 0 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 760 -60 0 0 {name=l29 lab=en_hb3}
C {lab_pin.sym} 800 -90 0 1 {name=l30 lab=in3}
C {lab_pin.sym} 800 -60 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 800 -30 0 1 {name=l32 lab=out}
T {Channel NMOS: carries the bottom of the range alone, 1.5 kOhm at 0.3 V, ss, 85 C} 0 130 0 0 0.2 0.2 {}
T {Channel PMOS: twice the NMOS width, for 1.5 V at 3.0 V where the NMOS has body effect; 3.3 kOhm or less over 0.3 to 1.5 V at 3.0 V, ss, 85 C} 0 -150 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 1100 -30 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1100 30 0 1 {name=l34 lab=vss}
T {wire estimate, 40 um joining the four drains} 1120 -10 0 0 0.2 0.2 {}
