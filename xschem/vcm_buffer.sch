v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vcm_buffer.sch  Mid-supply common-mode reference
========================================================} -40 -780 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -470 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -40 -440 0 0 {name=p3 lab=vcm}
T {Reference string} 100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 -420 0 0 {name=R1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 140 -390 0 0 {name=l2 lab=replica_gate}
T {6 kohm, string 31 uA at tt} 120 -370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l3 lab=replica_gate}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l4 lab=replica_gate}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l5 lab=tap}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l6 lab=vss}
T {Replica of M3, source at tap
10/1 um, VGS below vdd/2 at slow_cold} 100 -250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 140 -160 0 0 {name=R2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l7 lab=tap}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l8 lab=sink_gate}
T {Matched to R1} 120 -110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -40 0 0 {name=M2 l=1u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.768p ad=1.768p ps=11.08u pd=11.08u}
C {devices/lab_pin.sym} 140 -70 0 1 {name=l9 lab=sink_gate}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l10 lab=sink_gate}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l12 lab=vss}
T {5.2/1 um, twice the density of M1
so its VGS rises by about the
60 mV body effect of M1} 100 10 0 0 0.2 0.2 {layer=8}
T {Follower and sink} 600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=M3 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l14 lab=replica_gate}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l16 lab=vss}
T {3x M1, same current density} 600 -350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -220 0 0 {name=M4 l=1u w=15.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.744p ad=3.744p ps=22.24u pd=22.24u}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l18 lab=sink_gate}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l20 lab=vss}
T {3x M2, 94 uA at tt} 600 -170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l22 lab=vss}
T {36.5x36.5 um, 2.0 pF at typ} 880 -250 0 0 0.2 0.2 {layer=8}
