v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
bias_mirror.sch  Cascoded 20 uA bias distribution
========================================================} -40 -780 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -500 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -40 -470 0 0 {name=p4 lab=ibn1}
C {devices/iopin.sym} -40 -440 0 0 {name=p5 lab=ibp1}
C {devices/iopin.sym} -40 -410 0 0 {name=p6 lab=ibn2}
C {devices/iopin.sym} -40 -380 0 0 {name=p7 lab=ibp2}
T {NMOS input and sinks} 100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 -460 0 0 {name=R1 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -490 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 140 -430 0 0 {name=l2 lab=nmos_gate}
T {7.8 kohm, its 156 mV drop
sets the mirror VDS} 120 -410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -320 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l3 lab=nmos_gate}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 140 -290 0 1 {name=l5 lab=nmos_drain0}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l6 lab=vss}
T {20/1 um, wide for low VDSAT} 100 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=M1 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 140 -210 0 1 {name=l7 lab=nmos_drain0}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l8 lab=nmos_gate}
C {devices/lab_pin.sym} 140 -150 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l10 lab=vss}
T {10/4 um, long L for matching} 100 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -320 0 0 {name=M4 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l11 lab=ibn1}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l13 lab=nmos_drain1}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l14 lab=vss}
T {20/1 um, wide for low VDSAT} 400 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=M3 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l15 lab=nmos_drain1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l16 lab=nmos_gate}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l18 lab=vss}
T {10/4 um, long L for matching} 400 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -320 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l19 lab=ibn2}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 740 -290 0 1 {name=l21 lab=nmos_drain2}
C {devices/lab_pin.sym} 740 -320 0 1 {name=l22 lab=vss}
T {20/1 um, wide for low VDSAT} 700 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -180 0 0 {name=M5 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l23 lab=nmos_drain2}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l24 lab=nmos_gate}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 740 -180 0 1 {name=l26 lab=vss}
T {10/4 um, long L for matching} 700 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -320 0 0 {name=M8 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/lab_pin.sym} 1040 -350 0 1 {name=l27 lab=pmos_cascode}
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 1040 -290 0 1 {name=l29 lab=nmos_drain3}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l30 lab=vss}
T {20/1 um, wide for low VDSAT} 1000 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -180 0 0 {name=M7 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 1040 -210 0 1 {name=l31 lab=nmos_drain3}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l32 lab=nmos_gate}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1040 -180 0 1 {name=l34 lab=vss}
T {10/4 um, long L for matching} 1000 -130 0 0 0.2 0.2 {layer=8}
T {PMOS turnaround and sources} 100 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 420 0 0 {name=R2 w=1e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 390 0 0 {name=l35 lab=pmos_gate}
C {devices/lab_pin.sym} 140 450 0 0 {name=l36 lab=pmos_cascode}
T {4.7 kohm, 94 mV drop, kept small
for turnaround headroom} 120 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=M9 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 440 170 0 1 {name=l37 lab=pmos_drain0}
C {devices/lab_pin.sym} 400 140 0 0 {name=l38 lab=pmos_gate}
C {devices/lab_pin.sym} 440 110 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 440 140 0 1 {name=l40 lab=vdd}
T {40/2 um, wide for headroom at 1.08 V} 400 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=M10 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 440 310 0 1 {name=l41 lab=pmos_gate}
C {devices/lab_pin.sym} 400 280 0 0 {name=l42 lab=pmos_cascode}
C {devices/lab_pin.sym} 440 250 0 1 {name=l43 lab=pmos_drain0}
C {devices/lab_pin.sym} 440 280 0 1 {name=l44 lab=vdd}
T {40/1 um, wide for low VDSAT} 400 330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 140 0 0 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 740 170 0 1 {name=l45 lab=pmos_drain1}
C {devices/lab_pin.sym} 700 140 0 0 {name=l46 lab=pmos_gate}
C {devices/lab_pin.sym} 740 110 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 740 140 0 1 {name=l48 lab=vdd}
T {40/2 um, wide for headroom at 1.08 V} 700 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=M12 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 740 310 0 1 {name=l49 lab=ibp1}
C {devices/lab_pin.sym} 700 280 0 0 {name=l50 lab=pmos_cascode}
C {devices/lab_pin.sym} 740 250 0 1 {name=l51 lab=pmos_drain1}
C {devices/lab_pin.sym} 740 280 0 1 {name=l52 lab=vdd}
T {40/1 um, wide for low VDSAT} 700 330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 140 0 0 {name=M13 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l53 lab=pmos_drain2}
C {devices/lab_pin.sym} 1000 140 0 0 {name=l54 lab=pmos_gate}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l56 lab=vdd}
T {40/2 um, wide for headroom at 1.08 V} 1000 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 280 0 0 {name=M14 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l57 lab=ibp2}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l58 lab=pmos_cascode}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l59 lab=pmos_drain2}
C {devices/lab_pin.sym} 1040 280 0 1 {name=l60 lab=vdd}
T {40/1 um, wide for low VDSAT} 1000 330 0 0 0.2 0.2 {layer=8}
