v {xschem version=3.4.8RC file_version=1.2
*================================================================
* amp_bias_filter.sym  RC filters on the amplifier bias lines
*================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibp dir=inout}
L 4 -120 40 -100 40 {}
T {ibp} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=nb dir=inout}
L 4 120 0 100 0 {}
T {nb} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibo dir=inout}
L 4 -120 60 -100 60 {}
T {ibo} -95 54 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=no dir=inout}
L 4 120 20 100 20 {}
T {no} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ibn dir=inout}
L 4 -120 80 -100 80 {}
T {ibn} -95 74 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=pb dir=inout}
L 4 120 40 100 40 {}
T {pb} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.3 0.3 {}
