v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cw=@cw cl=@cl sw=@sw"
template="name=x1 cw=5.27u cl=5.27u sw=6u"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 440 100 440 {}
L 4 -100 -20 -100 440 {}
L 4 100 -20 100 440 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vg dir=inout}
L 4 -120 0 -100 0 {}
T {vg} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=out dir=inout}
L 4 -120 20 -100 20 {}
T {out} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout}
L 4 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
L 4 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=on_a0 dir=inout}
L 4 -120 80 -100 80 {}
T {on_a0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=on_a1 dir=inout}
L 4 -120 100 -100 100 {}
T {on_a1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=on_a2 dir=inout}
L 4 -120 120 -100 120 {}
T {on_a2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=on_a3 dir=inout}
L 4 -120 140 -100 140 {}
T {on_a3} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=on_bb dir=inout}
L 4 -120 160 -100 160 {}
T {on_bb} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=on_b0 dir=inout}
L 4 -120 180 -100 180 {}
T {on_b0} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=on_b1 dir=inout}
L 4 -120 200 -100 200 {}
T {on_b1} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=on_b2 dir=inout}
L 4 -120 220 -100 220 {}
T {on_b2} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=on_b3 dir=inout}
L 4 -120 240 -100 240 {}
T {on_b3} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=off_a0 dir=inout}
L 4 -120 260 -100 260 {}
T {off_a0} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=off_a1 dir=inout}
L 4 -120 280 -100 280 {}
T {off_a1} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=off_a2 dir=inout}
L 4 -120 300 -100 300 {}
T {off_a2} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=off_a3 dir=inout}
L 4 -120 320 -100 320 {}
T {off_a3} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=off_bb dir=inout}
L 4 -120 340 -100 340 {}
T {off_bb} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=off_b0 dir=inout}
L 4 -120 360 -100 360 {}
T {off_b0} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=off_b1 dir=inout}
L 4 -120 380 -100 380 {}
T {off_b1} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=off_b2 dir=inout}
L 4 -120 400 -100 400 {}
T {off_b2} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=off_b3 dir=inout}
L 4 -120 420 -100 420 {}
T {off_b3} -95 414 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.3 0.3 {}
