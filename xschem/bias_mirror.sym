v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bias_mirror.sym  Cascoded 20 uA bias distribution} -80 -200 0 0 0.25 0.25 {layer=8}
B 4 -80 -140 80 140 {}
T {@symname} -60 -165 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.3 0.3 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
L 4 -100 -120 -80 -120 {}
T {vdd} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 4 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=in}
L 4 -100 -40 -80 -40 {}
T {ibias} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibn1 dir=inout}
L 4 -100 0 -80 0 {}
T {ibn1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibp1 dir=inout}
L 4 -100 40 -80 40 {}
T {ibp1} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ibn2 dir=inout}
L 4 -100 80 -80 80 {}
T {ibn2} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ibp2 dir=inout}
L 4 -100 120 -80 120 {}
T {ibp2} -75 114 0 0 0.2 0.2 {}
