v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vdd dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in0 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=in1 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in2 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in3 dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=out dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en_h0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en_h1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en_h2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en_h3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=en_hb0 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=en_hb1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=en_hb2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=en_hb3 dir=in}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -140 100 -140 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
T {vdd} -75 -146 0 0 0.2 0.2 {}
T {vss} -75 -126 0 0 0.2 0.2 {}
T {in0} -75 -106 0 0 0.2 0.2 {}
T {in1} -75 -86 0 0 0.2 0.2 {}
T {in2} -75 -66 0 0 0.2 0.2 {}
T {in3} -75 -46 0 0 0.2 0.2 {}
T {out} 75 -146 0 1 0.2 0.2 {}
T {en_h0} -75 -6 0 0 0.2 0.2 {}
T {en_h1} -75 14 0 0 0.2 0.2 {}
T {en_h2} -75 34 0 0 0.2 0.2 {}
T {en_h3} -75 54 0 0 0.2 0.2 {}
T {en_hb0} -75 74 0 0 0.2 0.2 {}
T {en_hb1} -75 94 0 0 0.2 0.2 {}
T {en_hb2} -75 114 0 0 0.2 0.2 {}
T {en_hb3} -75 134 0 0 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 -180 0 0 0.25 0.25 {}
