v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track_hold: 2 pF top-plate sampler with half-size dummies} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=vin}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=vhold}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=track_h}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=track_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M1 l=0.45u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.75p ad=0.75p ps=5.08u pd=5.08u}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=track_h}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vin}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vhold}
T {1 um2 of gate, which keeps the channel charge and its input dependence small} -20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2 l=0.45u w=2.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.75p ad=0.75p ps=5.08u pd=5.08u}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=track_hb}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=vin}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vhold}
T {same gate area as M1, so the two channel charges roughly cancel} -20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M3 l=0.45u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.37p ad=0.37p ps=2.88u pd=2.88u}
C {lab_pin.sym} 280 60 0 0 {name=l9 lab=track_hb}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=vhold}
C {lab_pin.sym} 320 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l12 lab=vhold}
T {dummy, half of M1: takes back the half of its charge that lands on vhold} 280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=M4 l=0.45u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.37p ad=0.37p ps=2.88u pd=2.88u}
C {lab_pin.sym} 280 -60 0 0 {name=l13 lab=track_h}
C {lab_pin.sym} 320 -90 0 1 {name=l14 lab=vhold}
C {lab_pin.sym} 320 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l16 lab=vhold}
T {dummy, half of M2} 280 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=vhold}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=vss}
T {2.0 pF at 1.5 fF/um2; top plate held, bottom plate on vss} 620 -10 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=vhold}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=vss}
T {wire estimate, 30 um from the switches to the capacitor} 820 -10 0 0 0.2 0.2 {}
