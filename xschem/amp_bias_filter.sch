v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
amp_bias_filter.sch  RC filters on the amplifier bias lines
================================================================} 0 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -370 0 0 {name=p2 lab=vss}

T {Tail line} 200 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 200 -320 0 0 {name=p3 lab=ibp}
N 200 -320 260 -320 {lab=ibp}
N 260 -320 260 -290 {lab=ibp}
C {sg13g2_pr/rppd.sym} 260 -260 0 0 {name=RBN w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 -230 260 -200 {lab=nb}
N 260 -200 340 -200 {lab=nb}
N 340 -200 340 -170 {lab=nb}
C {sg13g2_pr/cap_cmim.sym} 340 -140 0 0 {name=CBN model=cap_cmim w=51.64u l=51.64u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l1 lab=vss}
C {devices/iopin.sym} 420 -200 0 0 {name=p4 lab=nb}
N 340 -200 420 -200 {lab=nb}
T {RBN about 0.3 kohm only separates the nodes:
nb rests on the diode's 1/gm (about 4 kohm) and
16 pF in four 4 pF plates. A larger series R lifts
nb's impedance near 1 MHz, where the tails' Cgd
close a positive common-mode loop through nb} 200 -80 0 0 0.2 0.2 {layer=8}

T {Output load line} 600 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 600 -320 0 0 {name=p5 lab=ibo}
N 600 -320 660 -320 {lab=ibo}
N 660 -320 660 -290 {lab=ibo}
C {sg13g2_pr/rppd.sym} 660 -260 0 0 {name=RBO w=0.5u l=388.96u model=rppd body=vss spiceprefix=X b=0 m=1}
N 660 -230 660 -200 {lab=no}
N 660 -200 740 -200 {lab=no}
N 740 -200 740 -170 {lab=no}
C {sg13g2_pr/cap_cmim.sym} 740 -140 0 0 {name=CBO model=cap_cmim w=44.72u l=44.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l2 lab=vss}
C {devices/iopin.sym} 820 -200 0 0 {name=p6 lab=no}
N 740 -200 820 -200 {lab=no}
T {200 kohm, 3 pF, 0.6 us, slower
than the tails so the outputs
stay up at power-up} 600 -80 0 0 0.2 0.2 {layer=8}

T {Fixed load line} 1000 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 1000 -320 0 0 {name=p7 lab=ibn}
N 1000 -320 1060 -320 {lab=ibn}
N 1060 -320 1060 -290 {lab=ibn}
C {sg13g2_pr/rppd.sym} 1060 -260 0 0 {name=RBP w=0.5u l=194.34u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1060 -230 1060 -200 {lab=pb}
N 1060 -200 1140 -200 {lab=pb}
N 1140 -200 1140 -230 {lab=pb}
C {sg13g2_pr/cap_cmim.sym} 1140 -260 2 0 {name=CBP model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -290 0 0 {name=l3 lab=vdd}
C {devices/iopin.sym} 1220 -200 0 0 {name=p8 lab=pb}
N 1140 -200 1220 -200 {lab=pb}
T {100 kohm, 2 pF to vdd} 1000 -80 0 0 0.2 0.2 {layer=8}
