v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter: vdd_logic to vdd, out_h follows in} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=in}
C {opin.sym} -200 -180 0 0 {name=p5 lab=out_h}
C {opin.sym} -200 -160 0 0 {name=p6 lab=outb_h}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.381p ad=0.381p ps=2.92u pd=2.92u}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd_logic}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd_logic}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=inb}
T {input inverter, inv_1 sizes} -20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.252p ad=0.252p ps=2.16u pd=2.16u}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
C {capa.sym} 120 60 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=inb}
C {lab_pin.sym} 120 90 0 1 {name=l10 lab=vss}
T {wire estimate, 20 um} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=out_h}
C {lab_pin.sym} 320 -90 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=outb_h}
T {weak and long, so that 1.08 V on the pull-down wins at ss and sf, -40 C, 3.6 V} 300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -60 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 -60 0 0 {name=l15 lab=outb_h}
C {lab_pin.sym} 580 -90 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 580 -60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -30 0 1 {name=l18 lab=out_h}
T {matches M5} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 280 60 0 0 {name=l19 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=outb_h}
C {lab_pin.sym} 320 60 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l22 lab=vss}
T {two fingers of 2 um, wide against M5 for the small overdrive at 1.08 V, ss, -40 C; still flips at 0.85 V logic at sf, -40 C, 3.6 V} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 540 60 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 580 30 0 1 {name=l24 lab=out_h}
C {lab_pin.sym} 580 60 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 580 90 0 1 {name=l26 lab=vss}
T {matches M3} 560 160 0 0 0.2 0.2 {}
C {capa.sym} 760 -60 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 760 -90 0 1 {name=l27 lab=out_h}
C {lab_pin.sym} 760 -30 0 1 {name=l28 lab=vss}
T {wire estimate, 30 um with the cross-coupling} 780 -70 0 0 0.2 0.2 {}
C {capa.sym} 760 60 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 760 30 0 1 {name=l29 lab=outb_h}
C {lab_pin.sym} 760 90 0 1 {name=l30 lab=vss}
T {wire estimate, 30 um with the cross-coupling} 780 50 0 0 0.2 0.2 {}
T {logic-rail detector and enable clamp} 1000 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 -60 0 0 {name=l35 lab=logic_on}
C {lab_pin.sym} 1020 -90 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1020 -60 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 -30 0 1 {name=l38 lab=logic_off}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -60 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1240 -60 0 0 {name=l39 lab=logic_off}
C {lab_pin.sym} 1280 -90 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1280 -60 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 -30 0 1 {name=l42 lab=logic_on}
T {a smaller copy of the M3 to M6 latch (one 2/0.45 finger against two of 4/0.45), set by the logic rail itself} 1000 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 980 60 0 0 {name=l43 lab=vdd_logic}
C {lab_pin.sym} 1020 30 0 1 {name=l44 lab=logic_off}
C {lab_pin.sym} 1020 60 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1020 90 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 60 0 0 {name=M10 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1240 60 0 0 {name=l47 lab=logic_off}
C {lab_pin.sym} 1280 30 0 1 {name=l48 lab=logic_on}
C {lab_pin.sym} 1280 60 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1280 90 0 1 {name=l50 lab=vss}
T {weak and long, so that M8 overcomes it as the logic rail comes up} 1260 120 0 0 0.2 0.2 {}
T {With vdd up and the logic rail at 0 V, M10 and M11 let logic_off rise with vdd at any ramp rate,
so that M12 holds out_h low and the mux enables stay off. No device conducts once either state is set.} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -60 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1500 -60 0 0 {name=l51 lab=logic_off}
C {lab_pin.sym} 1540 -90 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1540 -60 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1540 -30 0 1 {name=l54 lab=vdd}
T {gate capacitor to vdd, larger than the load on the enable lines} 1520 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 60 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1500 60 0 0 {name=l55 lab=logic_off}
C {lab_pin.sym} 1540 30 0 1 {name=l56 lab=out_h}
C {lab_pin.sym} 1540 60 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1540 90 0 1 {name=l58 lab=vss}
T {enable clamp, far stronger than M6} 1520 120 0 0 0.2 0.2 {}
