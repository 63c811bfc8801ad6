v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
vcm_buffer.sch  Mid-supply common-mode reference
================================================================} -40 -780 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -530 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -40 -500 0 0 {name=p3 lab=vcm}

T {Reference string} 60 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 -420 0 0 {name=R1 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l1 lab=vdd}
T {3.9 kohm, sets the string
current, 33 uA at tt} 180 -440 0 0 0.2 0.2 {layer=8}
N 140 -390 140 -360 {lab=ngate}
N 140 -360 140 -330 {lab=ngate}
N 80 -360 140 -360 {lab=ngate}
N 80 -360 80 -300 {lab=ngate}
N 80 -300 100 -300 {lab=ngate}
C {devices/lab_pin.sym} 140 -360 0 1 {name=l2 lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l3 lab=vss}
T {Replica of M3. L 0.5 um gives its
VGS, body effect included, the
temperature slope of VSG(M2)} 180 -330 0 0 0.2 0.2 {layer=8}
N 140 -270 140 -210 {lab=tap}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l4 lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -180 0 0 {name=M2 l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5p ad=5.5p ps=32.2u pd=32.2u}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l5 lab=tap}
T {Replica of M4, body on its source.
25/0.5 um puts VSG equal to VGS(M1),
so the tap sits at vdd/2} 180 -210 0 0 0.2 0.2 {layer=8}
N 140 -150 140 -120 {lab=pgate}
N 140 -120 140 -90 {lab=pgate}
N 80 -120 140 -120 {lab=pgate}
N 80 -180 80 -120 {lab=pgate}
N 80 -180 100 -180 {lab=pgate}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l6 lab=pgate}
C {sg13g2_pr/rppd.sym} 140 -60 0 0 {name=R2 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l7 lab=vss}
T {Matched to R1} 180 -70 0 0 0.2 0.2 {layer=8}

T {Complementary followers} 460 -560 0 0 0.3 0.3 {}
T {The two gate-source drops of the string
and of the followers form one loop, so
the output sits at the tap and carries
3x the string current in both followers.
It can sink as well as source, because
the input source returns its current here} 460 -530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=M3 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=21.44u pd=21.44u}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l10 lab=ngate}
T {3x M1, sources} 580 -320 0 0 0.2 0.2 {layer=8}
N 540 -270 540 -210 {lab=vcm}
N 540 -240 700 -240 {lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=M4 l=0.5u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15p ad=15p ps=86u pd=86u}
C {devices/lab_pin.sym} 540 -180 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l13 lab=pgate}
T {3x M2, sinks} 580 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 700 -210 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 1 {name=l14 lab=vss}
T {2.0 pF at typ} 740 -200 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 760 -240 0 1 {name=l15 lab=vcm}
N 700 -240 760 -240 {lab=vcm}
