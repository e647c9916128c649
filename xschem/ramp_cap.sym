v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vramp dir=inout}
T {vramp} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vramp0 dir=inout}
T {vramp0} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=reset_h dir=inout}
T {reset_h} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
T {vss} -75 54 0 0 0.15 0.15 {}
T {@symname} -70 85 0 0 0.2 0.2 {}
T {@name} -70 -35 0 0 0.2 0.2 {}
