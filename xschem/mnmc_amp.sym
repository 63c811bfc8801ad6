v {xschem version=3.4.8RC file_version=1.2
*===============================================================
* mnmc_amp.sym  Fully differential three-stage MNMC amplifier
*===============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 130 -130 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -130 {}
L 7 0 -160 0 -130 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} -10 -125 0 0 0.2 0.2 {}
L 7 0 130 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} -10 110 0 0 0.2 0.2 {}
L 7 -160 -100 -130 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inp dir=in}
T {inp} -125 -106 0 0 0.2 0.2 {}
L 7 -160 -60 -130 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=inn dir=in}
T {inn} -125 -66 0 0 0.2 0.2 {}
L 7 130 -60 160 -60 {}
B 5 157.5 -62.5 162.5 -57.5 {name=outp dir=out}
T {outp} 125 -66 0 1 0.2 0.2 {}
L 7 130 -20 160 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=outn dir=out}
T {outn} 125 -26 0 1 0.2 0.2 {}
L 7 -160 -20 -130 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vcm dir=in}
T {vcm} -125 -26 0 0 0.2 0.2 {}
L 7 -160 20 -130 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=ibn dir=inout}
T {ibn} -125 14 0 0 0.2 0.2 {}
L 7 -160 60 -130 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=ibp dir=inout}
T {ibp} -125 54 0 0 0.2 0.2 {}
L 7 130 60 160 60 {}
B 5 157.5 57.5 162.5 62.5 {name=cmfb_out dir=out}
T {cmfb_out} 125 54 0 1 0.2 0.2 {}
L 7 -160 100 -130 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=cmfb_in dir=in}
T {cmfb_in} -125 94 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 135 -155 0 0 0.25 0.25 {}
