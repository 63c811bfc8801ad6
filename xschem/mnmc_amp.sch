v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
mnmc_amp.sch  Fully differential three-stage MNMC amplifier
================================================================} 0 -1000 0 0 0.4 0.4 {}
T {Ports} -400 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -650 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -620 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 -590 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 -560 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -300 -530 0 0 {name=p11 lab=cmfb_in}
C {devices/iopin.sym} -300 -500 0 0 {name=p13 lab=nb}
C {devices/iopin.sym} -300 -470 0 0 {name=p14 lab=no}
C {devices/iopin.sym} -300 -440 0 0 {name=p15 lab=pb}
T {nb, no and pb are the filtered bias lines from amp_bias_filter} -400 -400 0 0 0.2 0.2 {layer=8}

T {Bias diodes} 80 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -500 0 0 {name=MPB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 170 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 170 -500 0 1 {name=l2 lab=vdd}
N 130 -500 110 -500 {lab=ibn}
N 110 -500 110 -440 {lab=ibn}
N 110 -440 170 -440 {lab=ibn}
N 170 -470 170 -440 {lab=ibn}
N 170 -440 170 -400 {lab=ibn}
C {devices/iopin.sym} 170 -400 1 0 {name=p8 lab=ibn}
T {20 uA diode,
unit of the PMOS mirrors} 40 -600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -150 0 0 {name=MNT l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 170 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l4 lab=vss}
N 130 -150 110 -150 {lab=ibp}
N 110 -150 110 -210 {lab=ibp}
N 110 -210 170 -210 {lab=ibp}
N 170 -180 170 -210 {lab=ibp}
N 170 -210 170 -260 {lab=ibp}
C {devices/iopin.sym} 170 -260 3 0 {name=p9 lab=ibp}
T {Tail diode, 10 um finger at 2 uA/um
keeps every tail saturated at slow_cold} 40 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -500 0 0 {name=MPO l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 370 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 370 -500 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 330 -500 0 0 {name=l7 lab=pb}
T {20 uA copy for the
output load line} 280 -600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -150 0 0 {name=MNO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 370 -120 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 370 -150 0 1 {name=l9 lab=vss}
N 370 -470 370 -300 {lab=ibo}
N 370 -300 370 -210 {lab=ibo}
N 330 -150 310 -150 {lab=ibo}
N 310 -150 310 -210 {lab=ibo}
N 310 -210 370 -210 {lab=ibo}
N 370 -180 370 -210 {lab=ibo}
C {devices/iopin.sym} 370 -300 0 0 {name=p12 lab=ibo}
T {2 um unit finger
of MN3A and MN3B} 280 -60 0 0 0.2 0.2 {layer=8}

T {Stage 1} 560 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} 480 -300 0 0 {name=p3 lab=inp}
N 480 -300 580 -300 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M1A l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l10 lab=vss}
T {50 um2 for offset,
Cin 0.6 pF per side} 480 -280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 1 {name=M1B l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l11 lab=vss}
N 1020 -300 1100 -300 {lab=inn}
C {devices/ipin.sym} 1100 -300 2 0 {name=p4 lab=inn}
T {matched to M1A} 1030 -280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MP1A l=0.3u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l13 lab=vdd}
T {0.06 V overdrive keeps s1a high
for the gm2 tail, 96 um2} 440 -660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 1 {name=MP1B l=0.3u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l15 lab=vdd}
T {matched to MP1A} 1030 -530 0 0 0.2 0.2 {layer=8}
N 620 -470 620 -350 {lab=s1a}
N 620 -350 620 -330 {lab=s1a}
N 760 -370 760 -350 {lab=s1a}
N 760 -350 620 -350 {lab=s1a}
C {devices/lab_wire.sym} 680 -350 0 0 {name=l16 lab=s1a}
N 980 -470 980 -350 {lab=s1b}
N 980 -350 980 -330 {lab=s1b}
N 860 -370 860 -350 {lab=s1b}
N 860 -350 980 -350 {lab=s1b}
C {devices/lab_wire.sym} 940 -350 0 0 {name=l17 lab=s1b}
C {sg13g2_pr/rppd.sym} 760 -400 2 0 {name=RAVA w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 -400 2 0 {name=RAVB w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm average,
far above the stage 1
output resistance} 780 -440 0 0 0.2 0.2 {layer=8}
N 760 -430 760 -450 {lab=cm1}
N 760 -450 810 -450 {lab=cm1}
N 810 -450 860 -450 {lab=cm1}
N 860 -450 860 -430 {lab=cm1}
N 810 -450 810 -560 {lab=cm1}
N 810 -560 560 -560 {lab=cm1}
N 560 -560 560 -500 {lab=cm1}
N 560 -500 580 -500 {lab=cm1}
N 810 -560 1040 -560 {lab=cm1}
N 1040 -560 1040 -500 {lab=cm1}
N 1040 -500 1020 -500 {lab=cm1}
C {devices/lab_wire.sym} 700 -560 0 0 {name=l18 lab=cm1}
N 620 -270 620 -230 {lab=t1}
N 620 -230 820 -230 {lab=t1}
N 820 -230 980 -230 {lab=t1}
N 980 -230 980 -270 {lab=t1}
N 820 -230 820 -180 {lab=t1}
C {devices/lab_wire.sym} 900 -230 0 0 {name=l19 lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M1T l=0.5u w=330u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=64.2p ad=64.2p ps=352.84u pd=352.84u}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l22 lab=vss}
T {33 units of MNT, 0.66 mA} 840 -110 0 0 0.2 0.2 {layer=8}

T {Feedforward and replica} 1360 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MFA l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l24 lab=vss}
N 1420 -330 1420 -400 {lab=s2a}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l25 lab=s2a}
T {gmf near gm1, L 0.5 um for a
low threshold, tf stays above VDSAT} 1240 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MFRA l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l27 lab=vss}
T {quarter replica of MFA,
cancels the tail CM current} 1480 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 1 {name=MFRB l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l28 lab=inn}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 1 {name=MFB l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l30 lab=inn}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l31 lab=vss}
N 1980 -330 1980 -400 {lab=s2b}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l32 lab=s2b}
T {matched to MFA} 2030 -280 0 0 0.2 0.2 {layer=8}
N 1420 -270 1420 -230 {lab=tf}
N 1420 -230 1620 -230 {lab=tf}
N 1620 -270 1620 -230 {lab=tf}
N 1620 -230 1720 -230 {lab=tf}
N 1720 -230 1780 -230 {lab=tf}
N 1780 -270 1780 -230 {lab=tf}
N 1780 -230 1980 -230 {lab=tf}
N 1980 -230 1980 -270 {lab=tf}
N 1720 -230 1720 -180 {lab=tf}
C {devices/lab_wire.sym} 1880 -230 0 0 {name=l33 lab=tf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=MFT l=0.5u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l36 lab=vss}
T {32 units, 0.5 mA pair
plus 0.125 mA replica} 1740 -110 0 0 0.2 0.2 {layer=8}
N 1620 -330 1620 -370 {lab=rep}
N 1620 -370 1700 -370 {lab=rep}
N 1700 -370 1780 -370 {lab=rep}
N 1780 -370 1780 -330 {lab=rep}
N 1700 -470 1700 -440 {lab=rep}
N 1700 -440 1700 -370 {lab=rep}
N 1660 -500 1640 -500 {lab=rep}
N 1640 -500 1640 -440 {lab=rep}
N 1640 -440 1700 -440 {lab=rep}
C {devices/lab_pin.sym} 1640 -440 0 0 {name=l37 lab=rep}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -500 0 0 {name=MPR l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=l39 lab=vdd}
T {replica diode, 6 units} 1720 -560 0 0 0.2 0.2 {layer=8}

T {Stage 2} 2360 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MP2RA l=0.5u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.1p ad=13.1p ps=75.24u pd=75.24u}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l40 lab=rep}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l42 lab=vdd}
T {13 units against the 6-unit
replica, a little above
one MFA drain} 2440 -620 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MP2FA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l45 lab=vdd}
T {fixed 20 uA, 10 % of the
gm2 tail for start-up} 2600 -680 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -500 0 0 {name=MP2CA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l46 lab=cmfb_in}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l48 lab=vdd}
T {CMFB load, 8 units against
the 5-unit CMFB diode} 2800 -620 0 0 0.2 0.2 {layer=8}
N 2420 -470 2420 -420 {lab=s2a}
N 2420 -420 2620 -420 {lab=s2a}
N 2620 -470 2620 -420 {lab=s2a}
N 2620 -420 2820 -420 {lab=s2a}
N 2820 -470 2820 -420 {lab=s2a}
N 2820 -420 2820 -330 {lab=s2a}
C {devices/lab_pin.sym} 2420 -420 0 0 {name=l49 lab=s2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=M2A l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.8p ad=22.8p ps=145.16u pd=124.56u}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l50 lab=s1b}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l51 lab=vss}
T {crossed gates make stage 2
non-inverting, low VGS
for the tail headroom} 2560 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 1 {name=M2B l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.8p ad=22.8p ps=145.16u pd=124.56u}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l52 lab=s1a}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l53 lab=vss}
T {matched to M2A} 3240 -280 0 0 0.2 0.2 {layer=8}
N 2820 -270 2820 -230 {lab=t2}
N 2820 -230 3020 -230 {lab=t2}
N 3020 -230 3180 -230 {lab=t2}
N 3180 -230 3180 -270 {lab=t2}
N 3020 -230 3020 -180 {lab=t2}
C {devices/lab_wire.sym} 3100 -230 0 0 {name=l54 lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=M2T l=0.5u w=190u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.6p ad=37.6p ps=207.52u pd=207.52u}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l57 lab=vss}
T {19 units, 0.4 mA} 3040 -110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 1 {name=MP2CB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l58 lab=cmfb_in}
C {devices/lab_pin.sym} 3180 -530 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -500 0 1 {name=MP2FB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 3420 -500 0 1 {name=l61 lab=pb}
C {devices/lab_pin.sym} 3380 -530 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 1 {name=MP2RB l=0.5u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.1p ad=13.1p ps=75.24u pd=75.24u}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=l64 lab=rep}
C {devices/lab_pin.sym} 3580 -530 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l66 lab=vdd}
T {loads matched to the A side} 3300 -620 0 0 0.2 0.2 {layer=8}
N 3180 -470 3180 -420 {lab=s2b}
N 3180 -420 3380 -420 {lab=s2b}
N 3380 -470 3380 -420 {lab=s2b}
N 3380 -420 3580 -420 {lab=s2b}
N 3580 -470 3580 -420 {lab=s2b}
N 3180 -420 3180 -330 {lab=s2b}
C {devices/lab_pin.sym} 3580 -420 0 1 {name=l67 lab=s2b}

T {Output stage} 3940 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -500 0 0 {name=M3A l=0.15u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
C {devices/lab_pin.sym} 3980 -500 0 0 {name=l68 lab=s2a}
C {devices/lab_pin.sym} 4020 -530 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 4020 -500 0 1 {name=l70 lab=vdd}
T {25 mS at 2.5 mA,
L 0.15 um for output resistance} 3840 -620 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -150 0 0 {name=MN3A l=0.5u w=234u ng=117 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.76p ad=44.76p ps=280.76u pd=280.76u}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l71 lab=no}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l73 lab=vss}
T {117 units of MNO, 2.5 mA} 3840 -80 0 0 0.2 0.2 {layer=8}
N 4020 -470 4020 -320 {lab=outp}
N 4020 -320 4020 -180 {lab=outp}
N 4020 -320 4100 -320 {lab=outp}
C {devices/lab_pin.sym} 4100 -320 0 1 {name=l74 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -500 0 1 {name=M3B l=0.15u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
C {devices/lab_pin.sym} 4420 -500 0 1 {name=l75 lab=s2b}
C {devices/lab_pin.sym} 4380 -530 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 4380 -500 0 0 {name=l77 lab=vdd}
T {matched to M3A} 4440 -560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -150 0 1 {name=MN3B l=0.5u w=234u ng=117 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.76p ad=44.76p ps=280.76u pd=280.76u}
C {devices/lab_pin.sym} 4420 -150 0 1 {name=l78 lab=no}
C {devices/lab_pin.sym} 4380 -120 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 4380 -150 0 0 {name=l80 lab=vss}
T {matched to MN3A} 4440 -110 0 0 0.2 0.2 {layer=8}
N 4380 -470 4380 -320 {lab=outn}
N 4380 -320 4380 -180 {lab=outn}
N 4380 -320 4300 -320 {lab=outn}
C {devices/lab_pin.sym} 4300 -320 0 0 {name=l81 lab=outn}

T {Compensation} 4640 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4750 -400 0 0 {name=RZA w=2u l=0.62u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4750 -430 4750 -460 {lab=outp}
C {devices/lab_pin.sym} 4750 -460 0 0 {name=l82 lab=outp}
T {115 ohm nulling resistor
shared by Cm1 and Cm2} 4770 -450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 4650 -250 0 0 {name=CM1A model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4650 -280 0 0 {name=l83 lab=s1a}
T {Cm1 0.85 pF sets
the 0.8 GHz GBW} 4540 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 4850 -250 0 0 {name=CM2A model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4850 -280 0 1 {name=l84 lab=s2a}
T {Cm2 1.5 pF keeps gmf/Cm2
below the main path} 4870 -240 0 0 0.2 0.2 {layer=8}
N 4650 -220 4650 -190 {lab=za}
N 4650 -190 4750 -190 {lab=za}
N 4750 -190 4850 -190 {lab=za}
N 4850 -190 4850 -220 {lab=za}
N 4750 -370 4750 -190 {lab=za}
C {devices/lab_wire.sym} 4700 -190 0 0 {name=l85 lab=za}
C {sg13g2_pr/rppd.sym} 5250 -400 0 0 {name=RZB w=2u l=0.62u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5250 -430 5250 -460 {lab=outn}
C {devices/lab_pin.sym} 5250 -460 0 0 {name=l86 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 5150 -250 0 0 {name=CM1B model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5150 -280 0 0 {name=l87 lab=s1b}
C {sg13g2_pr/cap_cmim.sym} 5350 -250 0 0 {name=CM2B model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5350 -280 0 1 {name=l88 lab=s2b}
N 5150 -220 5150 -190 {lab=zb}
N 5150 -190 5250 -190 {lab=zb}
N 5250 -190 5350 -190 {lab=zb}
N 5350 -190 5350 -220 {lab=zb}
N 5250 -370 5250 -190 {lab=zb}
C {devices/lab_wire.sym} 5200 -190 0 0 {name=l89 lab=zb}
T {matched to the A side} 5270 -450 0 0 0.2 0.2 {layer=8}

T {Common-mode feedback} 5640 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 5700 -450 0 0 {name=RCMA w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 5800 -450 0 0 {name=CCMA model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6000 -450 0 0 {name=RCMB w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 6100 -450 0 0 {name=CCMB model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
T {20 kohm output CM sense, 0.2 pF lead
across each for CM phase margin} 5640 -620 0 0 0.2 0.2 {layer=8}
N 5700 -480 5700 -510 {lab=outp}
N 5700 -510 5800 -510 {lab=outp}
N 5800 -510 5800 -480 {lab=outp}
C {devices/lab_pin.sym} 5700 -510 0 0 {name=l90 lab=outp}
N 6000 -480 6000 -510 {lab=outn}
N 6000 -510 6100 -510 {lab=outn}
N 6100 -510 6100 -480 {lab=outn}
C {devices/lab_pin.sym} 6100 -510 0 1 {name=l91 lab=outn}
N 5700 -420 5700 -390 {lab=ocm}
N 5700 -390 5800 -390 {lab=ocm}
N 5800 -420 5800 -390 {lab=ocm}
N 5800 -390 6000 -390 {lab=ocm}
N 6000 -420 6000 -390 {lab=ocm}
N 6000 -390 6100 -390 {lab=ocm}
N 6100 -420 6100 -390 {lab=ocm}
N 6100 -390 6300 -390 {lab=ocm}
N 6300 -390 6300 -230 {lab=ocm}
N 6300 -230 6380 -230 {lab=ocm}
C {devices/lab_wire.sym} 6200 -390 0 0 {name=l92 lab=ocm}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -230 0 0 {name=MCA l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 6420 -230 0 1 {name=l93 lab=vss}
T {CMFB pair, 0.1 mA each} 6440 -210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -230 0 1 {name=MCB l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 6780 -230 0 0 {name=l94 lab=vss}
N 6820 -230 6900 -230 {lab=vcm}
C {devices/lab_pin.sym} 6900 -230 0 1 {name=l95 lab=vcm}
N 6420 -200 6420 -170 {lab=tc}
N 6420 -170 6620 -170 {lab=tc}
N 6620 -170 6780 -170 {lab=tc}
N 6780 -170 6780 -200 {lab=tc}
N 6620 -170 6620 -130 {lab=tc}
C {devices/lab_wire.sym} 6700 -170 0 0 {name=l96 lab=tc}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -100 0 0 {name=MCT l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
C {devices/lab_pin.sym} 6580 -100 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 6620 -70 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 6620 -100 0 1 {name=l99 lab=vss}
T {10 units, 0.2 mA} 6640 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -450 0 0 {name=MPCA l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5p ad=5.5p ps=32.2u pd=32.2u}
C {devices/lab_pin.sym} 6420 -480 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 6420 -450 0 1 {name=l101 lab=vdd}
T {CMFB diode, 5 units} 6440 -560 0 0 0.2 0.2 {layer=8}
N 6420 -420 6420 -330 {lab=cmfb_out}
N 6420 -330 6420 -260 {lab=cmfb_out}
N 6380 -450 6350 -450 {lab=cmfb_out}
N 6350 -450 6350 -330 {lab=cmfb_out}
N 6350 -330 6420 -330 {lab=cmfb_out}
N 6420 -330 6500 -330 {lab=cmfb_out}
C {devices/opin.sym} 6500 -330 0 0 {name=p10 lab=cmfb_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -450 0 1 {name=MPCB l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5p ad=5.5p ps=32.2u pd=32.2u}
C {devices/lab_pin.sym} 6780 -480 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 6780 -450 0 0 {name=l103 lab=vdd}
T {dummy diode for equal
drain voltages} 6840 -560 0 0 0.2 0.2 {layer=8}
N 6780 -420 6780 -330 {lab=cmref}
N 6780 -330 6780 -260 {lab=cmref}
N 6820 -450 6850 -450 {lab=cmref}
N 6850 -450 6850 -330 {lab=cmref}
N 6850 -330 6780 -330 {lab=cmref}
C {devices/lab_pin.sym} 6850 -330 0 1 {name=l104 lab=cmref}
