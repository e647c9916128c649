v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: PMOS pair with mirror load, common-source stage and inverter} -600 -520 0 0 0.3 0.3 {}
T {The ramp drives the diode side and vhold the output side, so stage1 rests near vss and rises by the same swing at every common mode.} -600 -480 0 0 0.2 0.2 {}
T {vbpc is not used. The common source sits 0.39 V below vdd at 1.6 V common mode on 3.0 V, which leaves no room for a cascode.} -600 -460 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vramp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vhold}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=vbp}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vbpc}
C {ipin.sym} -600 -290 0 0 {name=p8 lab=clamp_h}
C {opin.sym} -600 -280 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M10 l=4u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.84p ad=18.24p ps=123.6u pd=99.04u}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=vtail}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=common_source}
T {Tail of about 30 uA. W/L of 24 puts it near weak inversion, so it stays saturated at 1.6 V common mode on 3.0 V, with 117 mV to spare at ss_hot. l=4u keeps its output resistance, so the trip does not follow the common mode.} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -460 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -420 -460 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} -380 -490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -380 -460 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -380 -430 0 1 {name=l73 lab=tail_sink}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -340 0 0 {name=M15 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -420 -340 0 0 {name=l74 lab=tail_sink}
C {lab_pin.sym} -380 -370 0 1 {name=l75 lab=tail_sink}
C {lab_pin.sym} -380 -340 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -380 -310 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 -340 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -270 -340 0 0 {name=l78 lab=tail_sink}
C {lab_pin.sym} -230 -370 0 1 {name=l79 lab=vtail}
C {lab_pin.sym} -230 -340 0 1 {name=l80 lab=vss}
C {lab_pin.sym} -230 -310 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -460 0 0 {name=M17 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -270 -460 0 0 {name=l82 lab=vtail}
C {lab_pin.sym} -230 -490 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -230 -460 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} -230 -430 0 1 {name=l85 lab=vtail}
T {Tail bias. vbp devices sit 0.34 V from saturation at ss, 85 C, which is more than the tail has at the top of the range. M14 copies half the reference into the M15-M16 mirror, which feeds the diode M17, 1/12 of M10, so the tail runs at low overdrive.} -600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 -160 0 0 {name=l60 lab=clamp_h}
C {lab_pin.sym} 420 -190 0 1 {name=l61 lab=common_source}
C {lab_pin.sym} 420 -160 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -160 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 530 -160 0 0 {name=l64 lab=clamp_h}
C {lab_pin.sym} 570 -190 0 1 {name=l65 lab=stage1}
C {lab_pin.sym} 570 -160 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 570 -130 0 1 {name=l67 lab=vss}
T {Clamp while clamp_h is high. M12 pulls the common source to vss and sinks the tail current, so the pair is off for every input and vbp sees no change. M13 holds stage1 at vss, so out reads untripped.} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} -220 0 0 0 {name=l9 lab=vramp}
C {lab_pin.sym} -180 -30 0 1 {name=l10 lab=common_source}
C {lab_pin.sym} -180 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -180 30 0 1 {name=l12 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=vhold}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=common_source}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=stage1}
T {Pair of 24 um2 each in moderate inversion, for offset sigma under 2 mV. Width is kept to 24 um because the hold side couples the moving common source into vhold.} -420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -220 200 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} -180 170 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} -180 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -180 230 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M4 l=4u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.55p ad=2.55p ps=15.68u pd=15.68u}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 220 170 0 1 {name=l22 lab=stage1}
C {lab_pin.sym} 220 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} 420 170 0 1 {name=l26 lab=stage1}
C {lab_pin.sym} 420 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=vss}
T {Long mirror (32 um2, low gm) keeps its share of the offset small. M4 and the diode M5 together match M3.} -420 270 0 0 0.2 0.2 {}
T {M5 takes 1/16 of the load current as a diode, which bounds the first-stage gain (92 to 232 over the corners and common modes) and so keeps the delay flat.} -420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M7 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 720 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l32 lab=stage2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 680 200 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 720 170 0 1 {name=l34 lab=stage2}
C {lab_pin.sym} 720 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 230 0 1 {name=l36 lab=vss}
T {M6 is a quarter of M3 at a quarter of its current (3.75 uA from M7), so it switches at the balanced stage1 level.} 560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 0 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 1020 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l40 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 200 0 0 {name=l41 lab=stage2}
C {lab_pin.sym} 1020 170 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1020 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 230 0 1 {name=l44 lab=vss}
T {Small output inverter, loaded by level_down only.} 900 360 0 0 0.2 0.2 {}
