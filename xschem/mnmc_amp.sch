v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
mnmc_amp.sch  Fully differential three-stage MNMC amplifier
================================================================} -400 -1500 0 0 0.5 0.5 {}
T {Ports} -400 -1250 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -1150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -1090 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -1030 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -970 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -910 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 -850 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 -790 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -300 -730 0 0 {name=p8 lab=ibn}
C {devices/iopin.sym} -300 -670 0 0 {name=p9 lab=ibp}
C {devices/opin.sym} -300 -610 0 0 {name=p10 lab=cmfb_out}
C {devices/ipin.sym} -300 -550 0 0 {name=p11 lab=cmfb_in}
T {Bias} 60 -1350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1200 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 120 -1230 120 -1270 {lab=ibp}
C {devices/lab_pin.sym} 120 -1270 0 1 {name=l1 sig_type=std_logic lab=ibp}
N 120 -1170 120 -1130 {lab=vss}
C {devices/lab_pin.sym} 120 -1130 0 1 {name=l2 sig_type=std_logic lab=vss}
N 80 -1200 40 -1200 {lab=ibp}
C {devices/lab_pin.sym} 40 -1200 0 0 {name=l3 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {NMOS bias diode, 20 uA at 10 uA/um,
unit finger of every NMOS mirror} 40 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 540 -1200 0 0 {name=RBN w=0.5u l=194.34u model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 -1230 540 -1270 {lab=ibp}
C {devices/lab_pin.sym} 540 -1270 0 1 {name=l5 sig_type=std_logic lab=ibp}
N 540 -1170 540 -1130 {lab=nb}
C {devices/lab_pin.sym} 540 -1130 0 1 {name=l6 sig_type=std_logic lab=nb}
T {tail bias filter with CBN,
0.4 us, isolates the tail gates} 480 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 980 -1200 0 0 {name=CBN model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
N 980 -1230 980 -1270 {lab=nb}
C {devices/lab_pin.sym} 980 -1270 0 1 {name=l7 sig_type=std_logic lab=nb}
N 980 -1170 980 -1130 {lab=vss}
C {devices/lab_pin.sym} 980 -1130 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 pF, holds the tail gates
against drain coupling} 920 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1420 -1200 0 0 {name=RBO w=0.5u l=388.96u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1420 -1230 1420 -1270 {lab=ibp}
C {devices/lab_pin.sym} 1420 -1270 0 1 {name=l9 sig_type=std_logic lab=ibp}
N 1420 -1170 1420 -1130 {lab=no}
C {devices/lab_pin.sym} 1420 -1130 0 1 {name=l10 sig_type=std_logic lab=no}
T {output load bias filter with CBO,
0.6 us, slower than the tails} 1360 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -1200 0 0 {name=CBO model=cap_cmim w=44.72u l=44.72u m=1 spiceprefix=X}
N 1860 -1230 1860 -1270 {lab=no}
C {devices/lab_pin.sym} 1860 -1270 0 1 {name=l11 sig_type=std_logic lab=no}
N 1860 -1170 1860 -1130 {lab=vss}
C {devices/lab_pin.sym} 1860 -1130 0 1 {name=l12 sig_type=std_logic lab=vss}
T {3 pF, slower output load bias
keeps the outputs up at power-up} 1800 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1200 0 0 {name=MPB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 2320 -1230 2320 -1270 {lab=vdd}
C {devices/lab_pin.sym} 2320 -1270 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 2320 -1170 2320 -1130 {lab=ibn}
C {devices/lab_pin.sym} 2320 -1130 0 1 {name=l14 sig_type=std_logic lab=ibn}
N 2280 -1200 2240 -1200 {lab=ibn}
C {devices/lab_pin.sym} 2240 -1200 0 0 {name=l15 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 2320 -1200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS bias diode, 20 uA at 4 uA/um,
unit finger of the fixed loads} 2240 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2740 -1200 0 0 {name=RBP w=0.5u l=194.34u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2740 -1230 2740 -1270 {lab=ibn}
C {devices/lab_pin.sym} 2740 -1270 0 1 {name=l17 sig_type=std_logic lab=ibn}
N 2740 -1170 2740 -1130 {lab=pb}
C {devices/lab_pin.sym} 2740 -1130 0 1 {name=l18 sig_type=std_logic lab=pb}
T {fixed load bias filter with CBP} 2680 -1105 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3180 -1200 0 0 {name=CBP model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
N 3180 -1230 3180 -1270 {lab=pb}
C {devices/lab_pin.sym} 3180 -1270 0 1 {name=l19 sig_type=std_logic lab=pb}
N 3180 -1170 3180 -1130 {lab=vdd}
C {devices/lab_pin.sym} 3180 -1130 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 pF to vdd} 3120 -1105 0 0 0.22 0.22 {}
T {Stage 1} 60 -930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -780 0 0 {name=M1A l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
N 120 -810 120 -850 {lab=s1a}
C {devices/lab_pin.sym} 120 -850 0 1 {name=l21 sig_type=std_logic lab=s1a}
N 120 -750 120 -710 {lab=t1}
C {devices/lab_pin.sym} 120 -710 0 1 {name=l22 sig_type=std_logic lab=t1}
N 80 -780 40 -780 {lab=inp}
C {devices/lab_pin.sym} 40 -780 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l24 sig_type=std_logic lab=vss}
T {50 um2 for 0.7 mV offset sigma,
wide for tail headroom, Cin 0.6 pF} 40 -685 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -780 0 0 {name=M1B l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
N 560 -810 560 -850 {lab=s1b}
C {devices/lab_pin.sym} 560 -850 0 1 {name=l25 sig_type=std_logic lab=s1b}
N 560 -750 560 -710 {lab=t1}
C {devices/lab_pin.sym} 560 -710 0 1 {name=l26 sig_type=std_logic lab=t1}
N 520 -780 480 -780 {lab=inn}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 -780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matched to M1A} 480 -685 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -780 0 0 {name=M1T l=0.5u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.28p ad=13.68p ps=90.28u pd=85.68u}
N 1000 -810 1000 -850 {lab=t1}
C {devices/lab_pin.sym} 1000 -850 0 1 {name=l29 sig_type=std_logic lab=t1}
N 1000 -750 1000 -710 {lab=vss}
C {devices/lab_pin.sym} 1000 -710 0 1 {name=l30 sig_type=std_logic lab=vss}
N 960 -780 920 -780 {lab=nb}
C {devices/lab_pin.sym} 920 -780 0 0 {name=l31 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 -780 0 1 {name=l32 sig_type=std_logic lab=vss}
T {36 units, 0.66 mA} 920 -685 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -780 0 0 {name=MP1A l=0.3u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
N 1440 -810 1440 -850 {lab=vdd}
C {devices/lab_pin.sym} 1440 -850 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1440 -750 1440 -710 {lab=s1a}
C {devices/lab_pin.sym} 1440 -710 0 1 {name=l34 sig_type=std_logic lab=s1a}
N 1400 -780 1360 -780 {lab=cm1}
C {devices/lab_pin.sym} 1360 -780 0 0 {name=l35 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 1440 -780 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {0.06 V overdrive keeps stage 1 output
high for the gm2 tail, 96 um2} 1360 -685 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -780 0 0 {name=MP1B l=0.3u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
N 1880 -810 1880 -850 {lab=vdd}
C {devices/lab_pin.sym} 1880 -850 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1880 -750 1880 -710 {lab=s1b}
C {devices/lab_pin.sym} 1880 -710 0 1 {name=l38 sig_type=std_logic lab=s1b}
N 1840 -780 1800 -780 {lab=cm1}
C {devices/lab_pin.sym} 1800 -780 0 0 {name=l39 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 1880 -780 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matched to MP1A} 1800 -685 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2300 -780 0 0 {name=RAVA w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2300 -810 2300 -850 {lab=s1a}
C {devices/lab_pin.sym} 2300 -850 0 1 {name=l41 sig_type=std_logic lab=s1a}
N 2300 -750 2300 -710 {lab=cm1}
C {devices/lab_pin.sym} 2300 -710 0 1 {name=l42 sig_type=std_logic lab=cm1}
T {40 kohm, well above the stage 1
output resistance} 2240 -685 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2740 -780 0 0 {name=RAVB w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2740 -810 2740 -850 {lab=s1b}
C {devices/lab_pin.sym} 2740 -850 0 1 {name=l43 sig_type=std_logic lab=s1b}
N 2740 -750 2740 -710 {lab=cm1}
C {devices/lab_pin.sym} 2740 -710 0 1 {name=l44 sig_type=std_logic lab=cm1}
T {matched to RAVA} 2680 -685 0 0 0.22 0.22 {}
T {Feedforward and replica} 60 -510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -360 0 0 {name=MFA l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
N 120 -390 120 -430 {lab=s2a}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l45 sig_type=std_logic lab=s2a}
N 120 -330 120 -290 {lab=tf}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l46 sig_type=std_logic lab=tf}
N 80 -360 40 -360 {lab=inp}
C {devices/lab_pin.sym} 40 -360 0 0 {name=l47 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l48 sig_type=std_logic lab=vss}
T {gmf near gm1, short L for
input capacitance} 40 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -360 0 0 {name=MFB l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
N 560 -390 560 -430 {lab=s2b}
C {devices/lab_pin.sym} 560 -430 0 1 {name=l49 sig_type=std_logic lab=s2b}
N 560 -330 560 -290 {lab=tf}
C {devices/lab_pin.sym} 560 -290 0 1 {name=l50 sig_type=std_logic lab=tf}
N 520 -360 480 -360 {lab=inn}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l51 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matched to MFA} 480 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -360 0 0 {name=MFT l=0.5u w=70u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=85.6u pd=85.6u}
N 1000 -390 1000 -430 {lab=tf}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l53 sig_type=std_logic lab=tf}
N 1000 -330 1000 -290 {lab=vss}
C {devices/lab_pin.sym} 1000 -290 0 1 {name=l54 sig_type=std_logic lab=vss}
N 960 -360 920 -360 {lab=nb}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l55 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l56 sig_type=std_logic lab=vss}
T {35 units, 0.5 mA pair plus
0.125 mA replica} 920 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -360 0 0 {name=MFRA l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N 1440 -390 1440 -430 {lab=rep}
C {devices/lab_pin.sym} 1440 -430 0 1 {name=l57 sig_type=std_logic lab=rep}
N 1440 -330 1440 -290 {lab=tf}
C {devices/lab_pin.sym} 1440 -290 0 1 {name=l58 sig_type=std_logic lab=tf}
N 1400 -360 1360 -360 {lab=inp}
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l59 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1440 -360 0 1 {name=l60 sig_type=std_logic lab=vss}
T {quarter replica of MFA, cancels
the gmf tail common-mode current} 1360 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -360 0 0 {name=MFRB l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N 1880 -390 1880 -430 {lab=rep}
C {devices/lab_pin.sym} 1880 -430 0 1 {name=l61 sig_type=std_logic lab=rep}
N 1880 -330 1880 -290 {lab=tf}
C {devices/lab_pin.sym} 1880 -290 0 1 {name=l62 sig_type=std_logic lab=tf}
N 1840 -360 1800 -360 {lab=inn}
C {devices/lab_pin.sym} 1800 -360 0 0 {name=l63 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1880 -360 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matched to MFRA} 1800 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -360 0 0 {name=MPR l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 2320 -390 2320 -430 {lab=vdd}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 2320 -330 2320 -290 {lab=rep}
C {devices/lab_pin.sym} 2320 -290 0 1 {name=l66 sig_type=std_logic lab=rep}
N 2280 -360 2240 -360 {lab=rep}
C {devices/lab_pin.sym} 2240 -360 0 0 {name=l67 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {replica diode, 6 units} 2240 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -360 0 0 {name=MP2RA l=0.5u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.1p ad=13.1p ps=75.24u pd=75.24u}
N 2760 -390 2760 -430 {lab=vdd}
C {devices/lab_pin.sym} 2760 -430 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2760 -330 2760 -290 {lab=s2a}
C {devices/lab_pin.sym} 2760 -290 0 1 {name=l70 sig_type=std_logic lab=s2a}
N 2720 -360 2680 -360 {lab=rep}
C {devices/lab_pin.sym} 2680 -360 0 0 {name=l71 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2760 -360 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {13 units against the 6-unit replica
diode, a little above one MFA drain
to cancel the gmf tail CM current} 2680 -265 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -360 0 0 {name=MP2RB l=0.5u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.1p ad=13.1p ps=75.24u pd=75.24u}
N 3200 -390 3200 -430 {lab=vdd}
C {devices/lab_pin.sym} 3200 -430 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 3200 -330 3200 -290 {lab=s2b}
C {devices/lab_pin.sym} 3200 -290 0 1 {name=l74 sig_type=std_logic lab=s2b}
N 3160 -360 3120 -360 {lab=rep}
C {devices/lab_pin.sym} 3120 -360 0 0 {name=l75 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 3200 -360 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {matched to MP2RA} 3120 -265 0 0 0.22 0.22 {}
T {Stage 2} 60 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2A l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.8p ad=22.8p ps=145.16u pd=124.56u}
N 120 30 120 -10 {lab=s2a}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l77 sig_type=std_logic lab=s2a}
N 120 90 120 130 {lab=t2}
C {devices/lab_pin.sym} 120 130 0 1 {name=l78 sig_type=std_logic lab=t2}
N 80 60 40 60 {lab=s1b}
C {devices/lab_pin.sym} 40 60 0 0 {name=l79 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 120 60 0 1 {name=l80 sig_type=std_logic lab=vss}
T {0.2 mA at low VGS for the
gm2 tail headroom} 40 155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=M2B l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.8p ad=22.8p ps=145.16u pd=124.56u}
N 560 30 560 -10 {lab=s2b}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l81 sig_type=std_logic lab=s2b}
N 560 90 560 130 {lab=t2}
C {devices/lab_pin.sym} 560 130 0 1 {name=l82 sig_type=std_logic lab=t2}
N 520 60 480 60 {lab=s1a}
C {devices/lab_pin.sym} 480 60 0 0 {name=l83 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 560 60 0 1 {name=l84 sig_type=std_logic lab=vss}
T {matched to M2A} 480 155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=M2T l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2p ad=7.6p ps=52.2u pd=47.6u}
N 1000 30 1000 -10 {lab=t2}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l85 sig_type=std_logic lab=t2}
N 1000 90 1000 130 {lab=vss}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l86 sig_type=std_logic lab=vss}
N 960 60 920 60 {lab=nb}
C {devices/lab_pin.sym} 920 60 0 0 {name=l87 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l88 sig_type=std_logic lab=vss}
T {20 units, 0.4 mA} 920 155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 60 0 0 {name=MP2FA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 1440 30 1440 -10 {lab=vdd}
C {devices/lab_pin.sym} 1440 -10 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 1440 90 1440 130 {lab=s2a}
C {devices/lab_pin.sym} 1440 130 0 1 {name=l90 sig_type=std_logic lab=s2a}
N 1400 60 1360 60 {lab=pb}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l91 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {fixed load 20 uA, 10 % of the
gm2 tail for start-up} 1360 155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 60 0 0 {name=MP2FB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
N 1880 30 1880 -10 {lab=vdd}
C {devices/lab_pin.sym} 1880 -10 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 1880 90 1880 130 {lab=s2b}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l94 sig_type=std_logic lab=s2b}
N 1840 60 1800 60 {lab=pb}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l95 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1880 60 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {matched to MP2FA} 1800 155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=MP2CA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 2320 30 2320 -10 {lab=vdd}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 2320 90 2320 130 {lab=s2a}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l98 sig_type=std_logic lab=s2a}
N 2280 60 2240 60 {lab=cmfb_in}
C {devices/lab_pin.sym} 2240 60 0 0 {name=l99 sig_type=std_logic lab=cmfb_in}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {CMFB-controlled load, 8 units
against the 5-unit CMFB diode} 2240 155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 60 0 0 {name=MP2CB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 2760 30 2760 -10 {lab=vdd}
C {devices/lab_pin.sym} 2760 -10 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 2760 90 2760 130 {lab=s2b}
C {devices/lab_pin.sym} 2760 130 0 1 {name=l102 sig_type=std_logic lab=s2b}
N 2720 60 2680 60 {lab=cmfb_in}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l103 sig_type=std_logic lab=cmfb_in}
C {devices/lab_pin.sym} 2760 60 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {matched to MP2CA} 2680 155 0 0 0.22 0.22 {}
T {Output stage and compensation} 60 330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M3A l=0.15u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
N 120 450 120 410 {lab=vdd}
C {devices/lab_pin.sym} 120 410 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 120 510 120 550 {lab=outp}
C {devices/lab_pin.sym} 120 550 0 1 {name=l106 sig_type=std_logic lab=outp}
N 80 480 40 480 {lab=s2a}
C {devices/lab_pin.sym} 40 480 0 0 {name=l107 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 120 480 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {25 mS at 2.5 mA, L 0.15 um
for output resistance} 40 575 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 480 0 0 {name=M3B l=0.15u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
N 560 450 560 410 {lab=vdd}
C {devices/lab_pin.sym} 560 410 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 560 510 560 550 {lab=outn}
C {devices/lab_pin.sym} 560 550 0 1 {name=l110 sig_type=std_logic lab=outn}
N 520 480 480 480 {lab=s2b}
C {devices/lab_pin.sym} 480 480 0 0 {name=l111 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 560 480 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {matched to M3A} 480 575 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 480 0 0 {name=MN3A l=0.5u w=234u ng=117 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.76p ad=44.76p ps=280.76u pd=280.76u}
N 1000 450 1000 410 {lab=outp}
C {devices/lab_pin.sym} 1000 410 0 1 {name=l113 sig_type=std_logic lab=outp}
N 1000 510 1000 550 {lab=vss}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l114 sig_type=std_logic lab=vss}
N 960 480 920 480 {lab=no}
C {devices/lab_pin.sym} 920 480 0 0 {name=l115 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {117 units, 2.5 mA} 920 575 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 480 0 0 {name=MN3B l=0.5u w=234u ng=117 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.76p ad=44.76p ps=280.76u pd=280.76u}
N 1440 450 1440 410 {lab=outn}
C {devices/lab_pin.sym} 1440 410 0 1 {name=l117 sig_type=std_logic lab=outn}
N 1440 510 1440 550 {lab=vss}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l118 sig_type=std_logic lab=vss}
N 1400 480 1360 480 {lab=no}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l119 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l120 sig_type=std_logic lab=vss}
T {matched to MN3A} 1360 575 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1860 480 0 0 {name=RZA w=2u l=0.62u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 450 1860 410 {lab=outp}
C {devices/lab_pin.sym} 1860 410 0 1 {name=l121 sig_type=std_logic lab=outp}
N 1860 510 1860 550 {lab=za}
C {devices/lab_pin.sym} 1860 550 0 1 {name=l122 sig_type=std_logic lab=za}
T {115 ohm nulling resistor
shared by Cm1 and Cm2} 1800 575 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2300 480 0 0 {name=RZB w=2u l=0.62u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2300 450 2300 410 {lab=outn}
C {devices/lab_pin.sym} 2300 410 0 1 {name=l123 sig_type=std_logic lab=outn}
N 2300 510 2300 550 {lab=zb}
C {devices/lab_pin.sym} 2300 550 0 1 {name=l124 sig_type=std_logic lab=zb}
T {matched to RZA} 2240 575 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2740 480 0 0 {name=CM1A model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
N 2740 450 2740 410 {lab=s1a}
C {devices/lab_pin.sym} 2740 410 0 1 {name=l125 sig_type=std_logic lab=s1a}
N 2740 510 2740 550 {lab=za}
C {devices/lab_pin.sym} 2740 550 0 1 {name=l126 sig_type=std_logic lab=za}
T {Cm1 0.85 pF sets the
0.8 GHz gain-bandwidth} 2680 575 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3180 480 0 0 {name=CM1B model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
N 3180 450 3180 410 {lab=s1b}
C {devices/lab_pin.sym} 3180 410 0 1 {name=l127 sig_type=std_logic lab=s1b}
N 3180 510 3180 550 {lab=zb}
C {devices/lab_pin.sym} 3180 550 0 1 {name=l128 sig_type=std_logic lab=zb}
T {matched to CM1A} 3120 575 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3620 480 0 0 {name=CM2A model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
N 3620 450 3620 410 {lab=s2a}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l129 sig_type=std_logic lab=s2a}
N 3620 510 3620 550 {lab=za}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l130 sig_type=std_logic lab=za}
T {Cm2 1.5 pF keeps the feedforward
path below the main path} 3560 575 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 4060 480 0 0 {name=CM2B model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
N 4060 450 4060 410 {lab=s2b}
C {devices/lab_pin.sym} 4060 410 0 1 {name=l131 sig_type=std_logic lab=s2b}
N 4060 510 4060 550 {lab=zb}
C {devices/lab_pin.sym} 4060 550 0 1 {name=l132 sig_type=std_logic lab=zb}
T {matched to CM2A} 4000 575 0 0 0.22 0.22 {}
T {Common-mode feedback} 60 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MCA l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
N 120 870 120 830 {lab=cmfb_out}
C {devices/lab_pin.sym} 120 830 0 1 {name=l133 sig_type=std_logic lab=cmfb_out}
N 120 930 120 970 {lab=tc}
C {devices/lab_pin.sym} 120 970 0 1 {name=l134 sig_type=std_logic lab=tc}
N 80 900 40 900 {lab=ocm}
C {devices/lab_pin.sym} 40 900 0 0 {name=l135 sig_type=std_logic lab=ocm}
C {devices/lab_pin.sym} 120 900 0 1 {name=l136 sig_type=std_logic lab=vss}
T {CMFB pair, 0.1 mA each,
wide for tail headroom} 40 995 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 900 0 0 {name=MCB l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
N 560 870 560 830 {lab=cmref}
C {devices/lab_pin.sym} 560 830 0 1 {name=l137 sig_type=std_logic lab=cmref}
N 560 930 560 970 {lab=tc}
C {devices/lab_pin.sym} 560 970 0 1 {name=l138 sig_type=std_logic lab=tc}
N 520 900 480 900 {lab=vcm}
C {devices/lab_pin.sym} 480 900 0 0 {name=l139 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 560 900 0 1 {name=l140 sig_type=std_logic lab=vss}
T {matched to MCA} 480 995 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 900 0 0 {name=MCT l=0.5u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.48p ad=4.48p ps=28.48u pd=28.48u}
N 1000 870 1000 830 {lab=tc}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l141 sig_type=std_logic lab=tc}
N 1000 930 1000 970 {lab=vss}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l142 sig_type=std_logic lab=vss}
N 960 900 920 900 {lab=nb}
C {devices/lab_pin.sym} 920 900 0 0 {name=l143 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l144 sig_type=std_logic lab=vss}
T {11 units, 0.2 mA} 920 995 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 900 0 0 {name=MPCA l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5p ad=5.5p ps=32.2u pd=32.2u}
N 1440 870 1440 830 {lab=vdd}
C {devices/lab_pin.sym} 1440 830 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 1440 930 1440 970 {lab=cmfb_out}
C {devices/lab_pin.sym} 1440 970 0 1 {name=l146 sig_type=std_logic lab=cmfb_out}
N 1400 900 1360 900 {lab=cmfb_out}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l147 sig_type=std_logic lab=cmfb_out}
C {devices/lab_pin.sym} 1440 900 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {CMFB diode, 5 units} 1360 995 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 900 0 0 {name=MPCB l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5p ad=5.5p ps=32.2u pd=32.2u}
N 1880 870 1880 830 {lab=vdd}
C {devices/lab_pin.sym} 1880 830 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 1880 930 1880 970 {lab=cmref}
C {devices/lab_pin.sym} 1880 970 0 1 {name=l150 sig_type=std_logic lab=cmref}
N 1840 900 1800 900 {lab=cmref}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l151 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1880 900 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {dummy diode for equal
drain voltages} 1800 995 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2300 900 0 0 {name=RCMA w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2300 870 2300 830 {lab=outp}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l153 sig_type=std_logic lab=outp}
N 2300 930 2300 970 {lab=ocm}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l154 sig_type=std_logic lab=ocm}
T {20 kohm output CM sense} 2240 995 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2740 900 0 0 {name=RCMB w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2740 870 2740 830 {lab=outn}
C {devices/lab_pin.sym} 2740 830 0 1 {name=l155 sig_type=std_logic lab=outn}
N 2740 930 2740 970 {lab=ocm}
C {devices/lab_pin.sym} 2740 970 0 1 {name=l156 sig_type=std_logic lab=ocm}
T {matched to RCMA} 2680 995 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3180 900 0 0 {name=CCMA model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
N 3180 870 3180 830 {lab=outp}
C {devices/lab_pin.sym} 3180 830 0 1 {name=l157 sig_type=std_logic lab=outp}
N 3180 930 3180 970 {lab=ocm}
C {devices/lab_pin.sym} 3180 970 0 1 {name=l158 sig_type=std_logic lab=ocm}
T {0.2 pF lead across the sense
resistor for CM phase margin} 3120 995 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3620 900 0 0 {name=CCMB model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
N 3620 870 3620 830 {lab=outn}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l159 sig_type=std_logic lab=outn}
N 3620 930 3620 970 {lab=ocm}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l160 sig_type=std_logic lab=ocm}
T {matched to CCMA} 3560 995 0 0 0.22 0.22 {}
