v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
rc_replica.sch  Calibration replica RC and its threshold
================================================================} -40 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -650 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -620 0 0 {name=p3 lab=rc_reset}
C {devices/ipin.sym} -40 -590 0 0 {name=p4 lab=trial0}
C {devices/ipin.sym} -40 -560 0 0 {name=p5 lab=trial1}
C {devices/ipin.sym} -40 -530 0 0 {name=p6 lab=trial2}
C {devices/ipin.sym} -40 -500 0 0 {name=p7 lab=trial3}
C {devices/opin.sym} -40 -470 0 0 {name=p8 lab=ramp}
C {devices/opin.sym} -40 -440 0 0 {name=p9 lab=vth}
T {Replica resistor} 200 -680 0 0 0.3 0.3 {}
T {The unit count is held here alone, in the instance
range and the two bus labels. The unit is the
filter's 2 kohm rppd (w 1 um, l 7.51 um, b 0), so sheet,
end resistance and temperature slope track R2, R3} 200 -640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 260 -480 0 0 {name=Rrep[71:0] w=1e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -510 0 1 {name=l1 lab=vdd,rrep[70:0]}
C {devices/lab_pin.sym} 260 -450 0 1 {name=l2 lab=rrep[70:0],ramp}
T {72 units in series, 144 kohm at tt.
One unit moves the replica by 0.34 code} 320 -500 0 0 0.2 0.2 {layer=8}
T {Discharge} 200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 260 -290 0 1 {name=l3 lab=ramp}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l4 lab=rc_reset}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l6 lab=vss}
T {Ron 0.46 kohm at slow_cold, 0.3 % of R_rep,
sets the ramp's start level. Minimum L leaks
least hot (5 nA/um at ff, 125 C)} 300 -290 0 0 0.2 0.2 {layer=8}
T {Fixed part, 16.5 units with the comparator} 200 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 260 -60 0 0 {name=Cfix[14:0] model=cap_cmim w=19.535e-6 l=19.535e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l7 lab=ramp}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l8 lab=vss}
T {Unit of the biquad 2 shunt bank,
0.576 pF at typ. Bottom plate c1 on vss} 300 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 60 0 0 {name=Cpart model=cap_cmim w=11.36e-6 l=11.36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 260 90 0 1 {name=l10 lab=vss}
T {0.34 unit. cal_comparator's sampling
capacitors add about 1.1 units on ramp, so
the fixed part is about 16.5 units, centred
on the filter's ideal codes} 300 40 0 0 0.2 0.2 {layer=8}
T {Trial groups} 800 -680 0 0 0.3 0.3 {}
T {Each group's bottom plate c1 goes to vss through its trial switch.
An off group's plate is tied to ramp, so it holds no charge when
rc_reset discharges ramp. No pull-down is placed on any plate.
The switch is two L 0.5 um NMOS in series, 4 um each per unit, so
Ron C is at most 1 ns at slow_hot. When off, MU lifts their middle
node to vdd, so the upper device sees VGS = -v(ramp) and no longer
drains ramp. A single off switch leaked 0.3 uA at ff, 125 C and made
the crossing fall from code 7 to 8. Ties are at minimum L, which
leaks least hot, and only settle the plate during discharge} 800 -640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 820 -380 0 0 {name=Cg1 model=cap_cmim w=19.535e-6 l=19.535e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l11 lab=ramp}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l12 lab=plate1}
T {1 unit} 860 -400 0 0 0.2 0.2 {layer=8}
T {Tie} 1060 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=MS1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l13 lab=plate1}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l14 lab=trial0}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l15 lab=mid1}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l17 lab=mid1}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l18 lab=trial0}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l20 lab=vss}
T {Switch pair, 4 um each} 860 -180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -180 0 0 {name=MU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l22 lab=trial0}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l23 lab=mid1}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l24 lab=vdd}
T {Lifts mid
when off} 520 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l25 lab=plate1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l26 lab=trial0_b}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l27 lab=ramp}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -380 0 0 {name=Cg2[1:0] model=cap_cmim w=19.535e-6 l=19.535e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -410 0 1 {name=l29 lab=ramp}
C {devices/lab_pin.sym} 1340 -350 0 1 {name=l30 lab=plate2}
T {2 units} 1380 -400 0 0 0.2 0.2 {layer=8}
T {Tie} 1580 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -240 0 0 {name=MS2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l31 lab=plate2}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l32 lab=trial1}
C {devices/lab_pin.sym} 1340 -210 0 1 {name=l33 lab=mid2}
C {devices/lab_pin.sym} 1340 -240 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -120 0 0 {name=MB2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 1340 -150 0 1 {name=l35 lab=mid2}
C {devices/lab_pin.sym} 1300 -120 0 0 {name=l36 lab=trial1}
C {devices/lab_pin.sym} 1340 -90 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=l38 lab=vss}
T {Switch pair, 8 um each} 1380 -180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -180 0 0 {name=MU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l40 lab=trial1}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l41 lab=mid2}
C {devices/lab_pin.sym} 1160 -180 0 1 {name=l42 lab=vdd}
T {Lifts mid
when off} 1040 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -100 0 0 {name=MT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l43 lab=plate2}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l44 lab=trial1_b}
C {devices/lab_pin.sym} 1540 -70 0 1 {name=l45 lab=ramp}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1860 -380 0 0 {name=Cg4[3:0] model=cap_cmim w=19.535e-6 l=19.535e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -410 0 1 {name=l47 lab=ramp}
C {devices/lab_pin.sym} 1860 -350 0 1 {name=l48 lab=plate4}
T {4 units} 1900 -400 0 0 0.2 0.2 {layer=8}
T {Tie} 2100 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -240 0 0 {name=MS4 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1860 -270 0 1 {name=l49 lab=plate4}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l50 lab=trial2}
C {devices/lab_pin.sym} 1860 -210 0 1 {name=l51 lab=mid4}
C {devices/lab_pin.sym} 1860 -240 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -120 0 0 {name=MB4 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 1860 -150 0 1 {name=l53 lab=mid4}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l54 lab=trial2}
C {devices/lab_pin.sym} 1860 -90 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1860 -120 0 1 {name=l56 lab=vss}
T {Switch pair, 16 um each} 1900 -180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -180 0 0 {name=MU4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1680 -210 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1640 -180 0 0 {name=l58 lab=trial2}
C {devices/lab_pin.sym} 1680 -150 0 1 {name=l59 lab=mid4}
C {devices/lab_pin.sym} 1680 -180 0 1 {name=l60 lab=vdd}
T {Lifts mid
when off} 1560 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -100 0 0 {name=MT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l61 lab=plate4}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l62 lab=trial2_b}
C {devices/lab_pin.sym} 2060 -70 0 1 {name=l63 lab=ramp}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2380 -380 0 0 {name=Cg8[7:0] model=cap_cmim w=19.535e-6 l=19.535e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -410 0 1 {name=l65 lab=ramp}
C {devices/lab_pin.sym} 2380 -350 0 1 {name=l66 lab=plate8}
T {8 units} 2420 -400 0 0 0.2 0.2 {layer=8}
T {Tie} 2620 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -240 0 0 {name=MS8 l=0.5u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {devices/lab_pin.sym} 2380 -270 0 1 {name=l67 lab=plate8}
C {devices/lab_pin.sym} 2340 -240 0 0 {name=l68 lab=trial3}
C {devices/lab_pin.sym} 2380 -210 0 1 {name=l69 lab=mid8}
C {devices/lab_pin.sym} 2380 -240 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -120 0 0 {name=MB8 l=0.5u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {devices/lab_pin.sym} 2380 -150 0 1 {name=l71 lab=mid8}
C {devices/lab_pin.sym} 2340 -120 0 0 {name=l72 lab=trial3}
C {devices/lab_pin.sym} 2380 -90 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2380 -120 0 1 {name=l74 lab=vss}
T {Switch pair, 32 um each} 2420 -180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -180 0 0 {name=MU8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2200 -210 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2160 -180 0 0 {name=l76 lab=trial3}
C {devices/lab_pin.sym} 2200 -150 0 1 {name=l77 lab=mid8}
C {devices/lab_pin.sym} 2200 -180 0 1 {name=l78 lab=vdd}
T {Lifts mid
when off} 2080 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -100 0 0 {name=MT8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2580 -130 0 1 {name=l79 lab=plate8}
C {devices/lab_pin.sym} 2540 -100 0 0 {name=l80 lab=trial3_b}
C {devices/lab_pin.sym} 2580 -70 0 1 {name=l81 lab=ramp}
C {devices/lab_pin.sym} 2580 -100 0 1 {name=l82 lab=vss}
T {Trial complements} 800 40 0 0 0.3 0.3 {}
T {Minimum inverters, each drives one tie gate} 800 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 820 170 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l84 lab=trial0}
C {devices/lab_pin.sym} 820 230 0 1 {name=l85 lab=trial0_b}
C {devices/lab_pin.sym} 820 200 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 820 290 0 1 {name=l87 lab=trial0_b}
C {devices/lab_pin.sym} 780 320 0 0 {name=l88 lab=trial0}
C {devices/lab_pin.sym} 820 350 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 820 320 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l92 lab=trial1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l93 lab=trial1_b}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l95 lab=trial1_b}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l96 lab=trial1}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l100 lab=trial2}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l101 lab=trial2_b}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l103 lab=trial2_b}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l104 lab=trial2}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l108 lab=trial3}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l109 lab=trial3_b}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l111 lab=trial3_b}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l112 lab=trial3}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l114 lab=vss}
T {Threshold divider} 3100 -680 0 0 0.3 0.3 {}
T {vth = 17/27 vdd = 0.630 vdd, near 1 - 1/e = 0.632, so
ln(vdd / (vdd - vth)) is 0.993. The ratio is the fine
trim of the replica against the unit count: with 72
units it puts the replica at code 7.03 at tt. 27 units
of the same rppd draw 22 uA at 1.2 V} 3100 -640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3160 -440 0 0 {name=Rdt[9:0] w=1e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3160 -470 0 1 {name=l115 lab=vdd,rdt[8:0]}
C {devices/lab_pin.sym} 3160 -410 0 1 {name=l116 lab=rdt[8:0],vth}
T {10 units above vth} 3220 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3160 -280 0 0 {name=Rdb[16:0] w=1e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3160 -310 0 1 {name=l117 lab=vth,rdb[15:0]}
C {devices/lab_pin.sym} 3160 -250 0 1 {name=l118 lab=rdb[15:0],vss}
T {17 units below vth} 3220 -300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3460 -280 0 0 {name=Cvth model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3460 -310 0 1 {name=l119 lab=vth}
C {devices/lab_pin.sym} 3460 -250 0 1 {name=l120 lab=vss}
T {2 pF, 25 ns with the 12.6 kohm
source of the divider, takes up
the comparator's kickback} 3500 -300 0 0 0.2 0.2 {layer=8}
