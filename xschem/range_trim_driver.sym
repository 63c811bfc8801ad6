v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 360 100 360 {}
L 4 -100 -20 -100 360 {}
L 4 100 -20 100 360 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=range_sel dir=inout}
L 4 -120 40 -100 40 {}
T {range_sel} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trim0 dir=inout}
L 4 -120 60 -100 60 {}
T {trim0} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trim1 dir=inout}
L 4 -120 80 -100 80 {}
T {trim1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim2 dir=inout}
L 4 -120 100 -100 100 {}
T {trim2} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim3 dir=inout}
L 4 -120 120 -100 120 {}
T {trim3} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=on_a0 dir=out}
L 4 100 0 120 0 {}
T {on_a0} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=on_a1 dir=out}
L 4 100 20 120 20 {}
T {on_a1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=on_a2 dir=out}
L 4 100 40 120 40 {}
T {on_a2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=on_a3 dir=out}
L 4 100 60 120 60 {}
T {on_a3} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=on_bb dir=out}
L 4 100 80 120 80 {}
T {on_bb} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=on_b0 dir=out}
L 4 100 100 120 100 {}
T {on_b0} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=on_b1 dir=out}
L 4 100 120 120 120 {}
T {on_b1} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=on_b2 dir=out}
L 4 100 140 120 140 {}
T {on_b2} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=on_b3 dir=out}
L 4 100 160 120 160 {}
T {on_b3} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=off_a0 dir=out}
L 4 100 180 120 180 {}
T {off_a0} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=off_a1 dir=out}
L 4 100 200 120 200 {}
T {off_a1} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=off_a2 dir=out}
L 4 100 220 120 220 {}
T {off_a2} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=off_a3 dir=out}
L 4 100 240 120 240 {}
T {off_a3} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=off_bb dir=out}
L 4 100 260 120 260 {}
T {off_bb} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=off_b0 dir=out}
L 4 100 280 120 280 {}
T {off_b0} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=off_b1 dir=out}
L 4 100 300 120 300 {}
T {off_b1} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=off_b2 dir=out}
L 4 100 320 120 320 {}
T {off_b2} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=off_b3 dir=out}
L 4 100 340 120 340 {}
T {off_b3} 95 334 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.3 0.3 {}
