v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cap_bank_feedback.sch  switched MIM bank from virtual ground to output
============================================================} -100 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vg}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=on_a0}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=on_a1}
C {devices/ipin.sym} -300 -120 0 0 {name=p7 lab=on_a2}
C {devices/ipin.sym} -300 -90 0 0 {name=p8 lab=on_a3}
C {devices/ipin.sym} -300 -60 0 0 {name=p9 lab=on_bb}
C {devices/ipin.sym} -300 -30 0 0 {name=p10 lab=on_b0}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=on_b1}
C {devices/ipin.sym} -300 30 0 0 {name=p12 lab=on_b2}
C {devices/ipin.sym} -300 60 0 0 {name=p13 lab=on_b3}
C {devices/ipin.sym} -300 90 0 0 {name=p14 lab=off_a0}
C {devices/ipin.sym} -300 120 0 0 {name=p15 lab=off_a1}
C {devices/ipin.sym} -300 150 0 0 {name=p16 lab=off_a2}
C {devices/ipin.sym} -300 180 0 0 {name=p17 lab=off_a3}
C {devices/ipin.sym} -300 210 0 0 {name=p18 lab=off_bb}
C {devices/ipin.sym} -300 240 0 0 {name=p19 lab=off_b0}
C {devices/ipin.sym} -300 270 0 0 {name=p20 lab=off_b1}
C {devices/ipin.sym} -300 300 0 0 {name=p21 lab=off_b2}
C {devices/ipin.sym} -300 330 0 0 {name=p22 lab=off_b3}
T {Bank A fixed units} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -250 0 0 {name=CF model=cap_cmim w='cw' l='cl' m=17 spiceprefix=X}
C {devices/lab_pin.sym} 40 -280 0 1 {name=l23 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 40 -220 0 1 {name=l24 sig_type=std_logic lab=out}
T {17 units, bottom plate c1 on out} 110 -260 0 0 0.2 0.2 {}
T {Group a0, 1 unit} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 100 0 0 {name=CA0 model=cap_cmim w='cw' l='cl' m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 70 0 1 {name=l25 sig_type=std_logic lab=plate_a0}
C {devices/lab_pin.sym} 40 130 0 1 {name=l26 sig_type=std_logic lab=out}
T {1 x Cu, bottom plate c1 on out} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 220 0 0 {name=MNA0 l=0.4u w='1*sw' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.34u+0*0.38u)' ad='sw*(0.34u+0*0.38u)' ps='2*(sw*1+0.34u+0*0.38u)' pd='2*(sw*1+0.34u+0*0.38u)'}
C {devices/lab_pin.sym} 40 190 0 1 {name=l27 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 40 250 0 1 {name=l28 sig_type=std_logic lab=plate_a0}
C {devices/lab_pin.sym} 40 220 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 220 0 0 {name=l30 sig_type=std_logic lab=on_a0}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 350 0 0 {name=MPA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 40 320 0 1 {name=l31 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 40 380 0 1 {name=l32 sig_type=std_logic lab=plate_a0}
C {devices/lab_pin.sym} 40 350 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 350 0 0 {name=l34 sig_type=std_logic lab=off_a0}
T {small, carries overload only} 90 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 480 0 0 {name=MKA0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 40 450 0 1 {name=l35 sig_type=std_logic lab=plate_a0}
C {devices/lab_pin.sym} 40 510 0 1 {name=l36 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 40 480 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 480 0 0 {name=l38 sig_type=std_logic lab=off_a0}
T {shorts the off unit, tens of kohm is enough} 90 460 0 0 0.2 0.2 {}
T {Group a1, 2 units} 540 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 100 0 0 {name=CA1 model=cap_cmim w='cw' l='cl' m=2 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l39 sig_type=std_logic lab=plate_a1}
C {devices/lab_pin.sym} 640 130 0 1 {name=l40 sig_type=std_logic lab=out}
T {2 x Cu, bottom plate c1 on out} 710 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=MNA1 l=0.4u w='2*sw' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.68u+0*0.38u)' ad='sw*0.19u*2' ps='2*(sw*2+0.68u+0*0.38u)' pd='(sw+0.38u)*2'}
C {devices/lab_pin.sym} 640 190 0 1 {name=l41 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 640 250 0 1 {name=l42 sig_type=std_logic lab=plate_a1}
C {devices/lab_pin.sym} 640 220 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 220 0 0 {name=l44 sig_type=std_logic lab=on_a1}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 690 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 350 0 0 {name=MPA1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 640 320 0 1 {name=l45 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 640 380 0 1 {name=l46 sig_type=std_logic lab=plate_a1}
C {devices/lab_pin.sym} 640 350 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 350 0 0 {name=l48 sig_type=std_logic lab=off_a1}
T {small, carries overload only} 690 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 480 0 0 {name=MKA1 l=0.4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 640 450 0 1 {name=l49 sig_type=std_logic lab=plate_a1}
C {devices/lab_pin.sym} 640 510 0 1 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 480 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 480 0 0 {name=l52 sig_type=std_logic lab=off_a1}
T {shorts the off unit, tens of kohm is enough} 690 460 0 0 0.2 0.2 {}
T {Group a2, 4 units} 1140 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1240 100 0 0 {name=CA2 model=cap_cmim w='cw' l='cl' m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l53 sig_type=std_logic lab=plate_a2}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l54 sig_type=std_logic lab=out}
T {4 x Cu, bottom plate c1 on out} 1310 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 220 0 0 {name=MNA2 l=0.4u w='4*sw' ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.68u+1*0.38u)' ad='sw*0.19u*4' ps='2*(sw*3+0.68u+1*0.38u)' pd='(sw+0.38u)*4'}
C {devices/lab_pin.sym} 1240 190 0 1 {name=l55 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l56 sig_type=std_logic lab=plate_a2}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l58 sig_type=std_logic lab=on_a2}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 1290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 350 0 0 {name=MPA2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {devices/lab_pin.sym} 1240 320 0 1 {name=l59 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1240 380 0 1 {name=l60 sig_type=std_logic lab=plate_a2}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l62 sig_type=std_logic lab=off_a2}
T {small, carries overload only} 1290 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 480 0 0 {name=MKA2 l=0.4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {devices/lab_pin.sym} 1240 450 0 1 {name=l63 sig_type=std_logic lab=plate_a2}
C {devices/lab_pin.sym} 1240 510 0 1 {name=l64 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 480 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l66 sig_type=std_logic lab=off_a2}
T {shorts the off unit, tens of kohm is enough} 1290 460 0 0 0.2 0.2 {}
T {Group a3, 8 units} 1740 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1840 100 0 0 {name=CA3 model=cap_cmim w='cw' l='cl' m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l67 sig_type=std_logic lab=plate_a3}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l68 sig_type=std_logic lab=out}
T {8 x Cu, bottom plate c1 on out} 1910 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MNA3 l=0.4u w='8*sw' ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.68u+3*0.38u)' ad='sw*0.19u*8' ps='2*(sw*5+0.68u+3*0.38u)' pd='(sw+0.38u)*8'}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l69 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l70 sig_type=std_logic lab=plate_a3}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l72 sig_type=std_logic lab=on_a3}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 1890 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 350 0 0 {name=MPA3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l73 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1840 380 0 1 {name=l74 sig_type=std_logic lab=plate_a3}
C {devices/lab_pin.sym} 1840 350 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l76 sig_type=std_logic lab=off_a3}
T {small, carries overload only} 1890 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 480 0 0 {name=MKA3 l=0.4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l77 sig_type=std_logic lab=plate_a3}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l78 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l80 sig_type=std_logic lab=off_a3}
T {shorts the off unit, tens of kohm is enough} 1890 460 0 0 0.2 0.2 {}
T {Group bb, 17 units} 2340 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2440 100 0 0 {name=CBB model=cap_cmim w='cw' l='cl' m=17 spiceprefix=X}
C {devices/lab_pin.sym} 2440 70 0 1 {name=l81 sig_type=std_logic lab=plate_bb}
C {devices/lab_pin.sym} 2440 130 0 1 {name=l82 sig_type=std_logic lab=out}
T {17 x Cu, bottom plate c1 on out} 2510 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 220 0 0 {name=MNBB l=0.4u w='17*sw' ng=17 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.34u+8*0.38u)' ad='sw*(0.34u+8*0.38u)' ps='2*(sw*9+0.34u+8*0.38u)' pd='2*(sw*9+0.34u+8*0.38u)'}
C {devices/lab_pin.sym} 2440 190 0 1 {name=l83 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 2440 250 0 1 {name=l84 sig_type=std_logic lab=plate_bb}
C {devices/lab_pin.sym} 2440 220 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l86 sig_type=std_logic lab=on_bb}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 2490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 350 0 0 {name=MPBB l=0.13u w=8.5u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.69p ad=1.69p ps=15.76u pd=15.76u}
C {devices/lab_pin.sym} 2440 320 0 1 {name=l87 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 2440 380 0 1 {name=l88 sig_type=std_logic lab=plate_bb}
C {devices/lab_pin.sym} 2440 350 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l90 sig_type=std_logic lab=off_bb}
T {small, carries overload only} 2490 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 480 0 0 {name=MKBB l=0.4u w=8.5u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.69p ad=1.69p ps=15.76u pd=15.76u}
C {devices/lab_pin.sym} 2440 450 0 1 {name=l91 sig_type=std_logic lab=plate_bb}
C {devices/lab_pin.sym} 2440 510 0 1 {name=l92 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2440 480 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 480 0 0 {name=l94 sig_type=std_logic lab=off_bb}
T {shorts the off unit, tens of kohm is enough} 2490 460 0 0 0.2 0.2 {}
T {Group b0, 1 unit} -60 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 620 0 0 {name=CB0 model=cap_cmim w='cw' l='cl' m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 590 0 1 {name=l95 sig_type=std_logic lab=plate_b0}
C {devices/lab_pin.sym} 40 650 0 1 {name=l96 sig_type=std_logic lab=out}
T {1 x Cu, bottom plate c1 on out} 110 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 740 0 0 {name=MNB0 l=0.4u w='1*sw' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.34u+0*0.38u)' ad='sw*(0.34u+0*0.38u)' ps='2*(sw*1+0.34u+0*0.38u)' pd='2*(sw*1+0.34u+0*0.38u)'}
C {devices/lab_pin.sym} 40 710 0 1 {name=l97 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 40 770 0 1 {name=l98 sig_type=std_logic lab=plate_b0}
C {devices/lab_pin.sym} 40 740 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 740 0 0 {name=l100 sig_type=std_logic lab=on_b0}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 870 0 0 {name=MPB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 40 840 0 1 {name=l101 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 40 900 0 1 {name=l102 sig_type=std_logic lab=plate_b0}
C {devices/lab_pin.sym} 40 870 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 870 0 0 {name=l104 sig_type=std_logic lab=off_b0}
T {small, carries overload only} 90 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1000 0 0 {name=MKB0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 40 970 0 1 {name=l105 sig_type=std_logic lab=plate_b0}
C {devices/lab_pin.sym} 40 1030 0 1 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l108 sig_type=std_logic lab=off_b0}
T {shorts the off unit, tens of kohm is enough} 90 980 0 0 0.2 0.2 {}
T {Group b1, 2 units} 540 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 620 0 0 {name=CB1 model=cap_cmim w='cw' l='cl' m=2 spiceprefix=X}
C {devices/lab_pin.sym} 640 590 0 1 {name=l109 sig_type=std_logic lab=plate_b1}
C {devices/lab_pin.sym} 640 650 0 1 {name=l110 sig_type=std_logic lab=out}
T {2 x Cu, bottom plate c1 on out} 710 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 740 0 0 {name=MNB1 l=0.4u w='2*sw' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.68u+0*0.38u)' ad='sw*0.19u*2' ps='2*(sw*2+0.68u+0*0.38u)' pd='(sw+0.38u)*2'}
C {devices/lab_pin.sym} 640 710 0 1 {name=l111 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 640 770 0 1 {name=l112 sig_type=std_logic lab=plate_b1}
C {devices/lab_pin.sym} 640 740 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 740 0 0 {name=l114 sig_type=std_logic lab=on_b1}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 690 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 870 0 0 {name=MPB1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 640 840 0 1 {name=l115 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 640 900 0 1 {name=l116 sig_type=std_logic lab=plate_b1}
C {devices/lab_pin.sym} 640 870 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 870 0 0 {name=l118 sig_type=std_logic lab=off_b1}
T {small, carries overload only} 690 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=MKB1 l=0.4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 640 970 0 1 {name=l119 sig_type=std_logic lab=plate_b1}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l120 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l122 sig_type=std_logic lab=off_b1}
T {shorts the off unit, tens of kohm is enough} 690 980 0 0 0.2 0.2 {}
T {Group b2, 4 units} 1140 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1240 620 0 0 {name=CB2 model=cap_cmim w='cw' l='cl' m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1240 590 0 1 {name=l123 sig_type=std_logic lab=plate_b2}
C {devices/lab_pin.sym} 1240 650 0 1 {name=l124 sig_type=std_logic lab=out}
T {4 x Cu, bottom plate c1 on out} 1310 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 740 0 0 {name=MNB2 l=0.4u w='4*sw' ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.68u+1*0.38u)' ad='sw*0.19u*4' ps='2*(sw*3+0.68u+1*0.38u)' pd='(sw+0.38u)*4'}
C {devices/lab_pin.sym} 1240 710 0 1 {name=l125 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l126 sig_type=std_logic lab=plate_b2}
C {devices/lab_pin.sym} 1240 740 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 740 0 0 {name=l128 sig_type=std_logic lab=on_b2}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 1290 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 870 0 0 {name=MPB2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {devices/lab_pin.sym} 1240 840 0 1 {name=l129 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l130 sig_type=std_logic lab=plate_b2}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l132 sig_type=std_logic lab=off_b2}
T {small, carries overload only} 1290 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1000 0 0 {name=MKB2 l=0.4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {devices/lab_pin.sym} 1240 970 0 1 {name=l133 sig_type=std_logic lab=plate_b2}
C {devices/lab_pin.sym} 1240 1030 0 1 {name=l134 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l136 sig_type=std_logic lab=off_b2}
T {shorts the off unit, tens of kohm is enough} 1290 980 0 0 0.2 0.2 {}
T {Group b3, 8 units} 1740 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1840 620 0 0 {name=CB3 model=cap_cmim w='cw' l='cl' m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 590 0 1 {name=l137 sig_type=std_logic lab=plate_b3}
C {devices/lab_pin.sym} 1840 650 0 1 {name=l138 sig_type=std_logic lab=out}
T {8 x Cu, bottom plate c1 on out} 1910 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 740 0 0 {name=MNB3 l=0.4u w='8*sw' ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw*(0.68u+3*0.38u)' ad='sw*0.19u*8' ps='2*(sw*5+0.68u+3*0.38u)' pd='(sw+0.38u)*8'}
C {devices/lab_pin.sym} 1840 710 0 1 {name=l139 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l140 sig_type=std_logic lab=plate_b3}
C {devices/lab_pin.sym} 1840 740 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 740 0 0 {name=l142 sig_type=std_logic lab=on_b3}
T {L 0.4u has the lowest Ron*Cgate at 0.54 V drive
one finger per unit, narrow fingers lose Vth} 1890 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 870 0 0 {name=MPB3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {devices/lab_pin.sym} 1840 840 0 1 {name=l143 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1840 900 0 1 {name=l144 sig_type=std_logic lab=plate_b3}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l146 sig_type=std_logic lab=off_b3}
T {small, carries overload only} 1890 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=MKB3 l=0.4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {devices/lab_pin.sym} 1840 970 0 1 {name=l147 sig_type=std_logic lab=plate_b3}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l148 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l150 sig_type=std_logic lab=off_b3}
T {shorts the off unit, tens of kohm is enough} 1890 980 0 0 0.2 0.2 {}
