v {xschem version=3.4.8RC file_version=1.2
*================================================================
* mnmc_amp.sym  Fully differential three-stage MNMC amplifier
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
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inp dir=in}
L 4 -120 40 -100 40 {}
T {inp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=inn dir=in}
L 4 -120 60 -100 60 {}
T {inn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 120 0 100 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 120 20 100 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcm dir=in}
L 4 -120 80 -100 80 {}
T {vcm} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ibn dir=inout}
L 4 -120 100 -100 100 {}
T {ibn} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ibp dir=inout}
L 4 -120 120 -100 120 {}
T {ibp} -95 114 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=cmfb_out dir=out}
L 4 120 40 100 40 {}
T {cmfb_out} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=cmfb_in dir=in}
L 4 -120 140 -100 140 {}
T {cmfb_in} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ibo dir=inout}
L 4 -120 160 -100 160 {}
T {ibo} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=nb dir=inout}
L 4 -120 180 -100 180 {}
T {nb} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=no dir=inout}
L 4 -120 200 -100 200 {}
T {no} -95 194 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=pb dir=inout}
L 4 120 60 100 60 {}
T {pb} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.3 0.3 {}
