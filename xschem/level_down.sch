v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down: sg13_hv inverter on the logic rail} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=in}
C {opin.sym} -200 -140 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {Only 1.08 V of gate drive at the slow corner, so it is made 2 um wide for the rising edge.} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {Small device. Its gate swings to the analog rail, which gives ample drive.} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd_logic}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd_logic}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=out}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
