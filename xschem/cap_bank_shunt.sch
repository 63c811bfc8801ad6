v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cap_bank_shunt.sch  switched MIM bank from node X to vss
============================================================} -100 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=on_a0}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=on_a1}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=on_a2}
C {devices/ipin.sym} -300 -120 0 0 {name=p7 lab=on_a3}
C {devices/ipin.sym} -300 -90 0 0 {name=p8 lab=on_bb}
C {devices/ipin.sym} -300 -60 0 0 {name=p9 lab=on_b0}
C {devices/ipin.sym} -300 -30 0 0 {name=p10 lab=on_b1}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=on_b2}
C {devices/ipin.sym} -300 30 0 0 {name=p12 lab=on_b3}
T {Bank A fixed units} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -250 0 0 {name=CF model=cap_cmim w='cw' l='cl' m=17 spiceprefix=X}
C {devices/lab_pin.sym} 40 -280 0 1 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 40 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
T {17 units, bank A base} 110 -260 0 0 0.2 0.2 {}
T {Group a0, 1 unit} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 100 0 0 {name=CA0 model=cap_cmim w='cw' l='cl' m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 70 0 1 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 40 130 0 1 {name=l16 sig_type=std_logic lab=plate_a0}
T {1 x Cu} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 220 0 0 {name=MSA0 l=0.13u w='1*sw' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+0*0.38u)' ad='sw*0.19u*1' ps='2*(sw/2*2+0.68u+0*0.38u)' pd='(sw/2+0.38u)*2'}
C {devices/lab_pin.sym} 40 190 0 1 {name=l17 sig_type=std_logic lab=plate_a0}
C {devices/lab_pin.sym} 40 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 220 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 220 0 0 {name=l20 sig_type=std_logic lab=on_a0}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 350 0 0 {name=MPA0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 40 320 0 1 {name=l21 sig_type=std_logic lab=plate_a0}
C {devices/lab_pin.sym} 40 380 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 350 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 350 0 0 {name=l24 sig_type=std_logic lab=plate_a0}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 90 330 0 0 0.2 0.2 {}
T {Group a1, 2 units} 440 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 540 100 0 0 {name=CA1 model=cap_cmim w='cw' l='cl' m=2 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 0 1 {name=l25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 540 130 0 1 {name=l26 sig_type=std_logic lab=plate_a1}
T {2 x Cu} 610 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MSA1 l=0.13u w='2*sw' ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+1*0.38u)' ad='sw*0.19u*2' ps='2*(sw/2*3+0.68u+1*0.38u)' pd='(sw/2+0.38u)*4'}
C {devices/lab_pin.sym} 540 190 0 1 {name=l27 sig_type=std_logic lab=plate_a1}
C {devices/lab_pin.sym} 540 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 220 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=on_a1}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 590 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 350 0 0 {name=MPA1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 540 320 0 1 {name=l31 sig_type=std_logic lab=plate_a1}
C {devices/lab_pin.sym} 540 380 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 350 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 350 0 0 {name=l34 sig_type=std_logic lab=plate_a1}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 590 330 0 0 0.2 0.2 {}
T {Group a2, 4 units} 940 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 100 0 0 {name=CA2 model=cap_cmim w='cw' l='cl' m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l35 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l36 sig_type=std_logic lab=plate_a2}
T {4 x Cu} 1110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 220 0 0 {name=MSA2 l=0.13u w='4*sw' ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+3*0.38u)' ad='sw*0.19u*4' ps='2*(sw/2*5+0.68u+3*0.38u)' pd='(sw/2+0.38u)*8'}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l37 sig_type=std_logic lab=plate_a2}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l40 sig_type=std_logic lab=on_a2}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 1090 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 350 0 0 {name=MPA2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l41 sig_type=std_logic lab=plate_a2}
C {devices/lab_pin.sym} 1040 380 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l44 sig_type=std_logic lab=plate_a2}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 1090 330 0 0 0.2 0.2 {}
T {Group a3, 8 units} 1440 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1540 100 0 0 {name=CA3 model=cap_cmim w='cw' l='cl' m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 70 0 1 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l46 sig_type=std_logic lab=plate_a3}
T {8 x Cu} 1610 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 220 0 0 {name=MSA3 l=0.13u w='8*sw' ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+7*0.38u)' ad='sw*0.19u*8' ps='2*(sw/2*9+0.68u+7*0.38u)' pd='(sw/2+0.38u)*16'}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l47 sig_type=std_logic lab=plate_a3}
C {devices/lab_pin.sym} 1540 250 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 220 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l50 sig_type=std_logic lab=on_a3}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 1590 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 350 0 0 {name=MPA3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l51 sig_type=std_logic lab=plate_a3}
C {devices/lab_pin.sym} 1540 380 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 350 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l54 sig_type=std_logic lab=plate_a3}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 1590 330 0 0 0.2 0.2 {}
T {Group bb, 17 units} 1940 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2040 100 0 0 {name=CBB model=cap_cmim w='cw' l='cl' m=17 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l55 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l56 sig_type=std_logic lab=plate_bb}
T {17 x Cu, bank B base} 2110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 220 0 0 {name=MSBB l=0.13u w='17*sw' ng=34 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+16*0.38u)' ad='sw*0.19u*17' ps='2*(sw/2*18+0.68u+16*0.38u)' pd='(sw/2+0.38u)*34'}
C {devices/lab_pin.sym} 2040 190 0 1 {name=l57 sig_type=std_logic lab=plate_bb}
C {devices/lab_pin.sym} 2040 250 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 220 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l60 sig_type=std_logic lab=on_bb}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 2090 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 350 0 0 {name=MPBB l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2040 320 0 1 {name=l61 sig_type=std_logic lab=plate_bb}
C {devices/lab_pin.sym} 2040 380 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 350 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l64 sig_type=std_logic lab=plate_bb}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 2090 330 0 0 0.2 0.2 {}
T {Group b0, 1 unit} -60 440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 500 0 0 {name=CB0 model=cap_cmim w='cw' l='cl' m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 470 0 1 {name=l65 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 40 530 0 1 {name=l66 sig_type=std_logic lab=plate_b0}
T {1 x Cu} 110 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 620 0 0 {name=MSB0 l=0.13u w='1*sw' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+0*0.38u)' ad='sw*0.19u*1' ps='2*(sw/2*2+0.68u+0*0.38u)' pd='(sw/2+0.38u)*2'}
C {devices/lab_pin.sym} 40 590 0 1 {name=l67 sig_type=std_logic lab=plate_b0}
C {devices/lab_pin.sym} 40 650 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 620 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 620 0 0 {name=l70 sig_type=std_logic lab=on_b0}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 90 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 750 0 0 {name=MPB0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 40 720 0 1 {name=l71 sig_type=std_logic lab=plate_b0}
C {devices/lab_pin.sym} 40 780 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 750 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 750 0 0 {name=l74 sig_type=std_logic lab=plate_b0}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 90 730 0 0 0.2 0.2 {}
T {Group b1, 2 units} 440 440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 540 500 0 0 {name=CB1 model=cap_cmim w='cw' l='cl' m=2 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l75 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 540 530 0 1 {name=l76 sig_type=std_logic lab=plate_b1}
T {2 x Cu} 610 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=MSB1 l=0.13u w='2*sw' ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+1*0.38u)' ad='sw*0.19u*2' ps='2*(sw/2*3+0.68u+1*0.38u)' pd='(sw/2+0.38u)*4'}
C {devices/lab_pin.sym} 540 590 0 1 {name=l77 sig_type=std_logic lab=plate_b1}
C {devices/lab_pin.sym} 540 650 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 620 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 620 0 0 {name=l80 sig_type=std_logic lab=on_b1}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 590 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 750 0 0 {name=MPB1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 540 720 0 1 {name=l81 sig_type=std_logic lab=plate_b1}
C {devices/lab_pin.sym} 540 780 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 750 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 750 0 0 {name=l84 sig_type=std_logic lab=plate_b1}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 590 730 0 0 0.2 0.2 {}
T {Group b2, 4 units} 940 440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 500 0 0 {name=CB2 model=cap_cmim w='cw' l='cl' m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l85 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l86 sig_type=std_logic lab=plate_b2}
T {4 x Cu} 1110 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 620 0 0 {name=MSB2 l=0.13u w='4*sw' ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+3*0.38u)' ad='sw*0.19u*4' ps='2*(sw/2*5+0.68u+3*0.38u)' pd='(sw/2+0.38u)*8'}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l87 sig_type=std_logic lab=plate_b2}
C {devices/lab_pin.sym} 1040 650 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 620 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l90 sig_type=std_logic lab=on_b2}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 1090 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 750 0 0 {name=MPB2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l91 sig_type=std_logic lab=plate_b2}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l94 sig_type=std_logic lab=plate_b2}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 1090 730 0 0 0.2 0.2 {}
T {Group b3, 8 units} 1440 440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1540 500 0 0 {name=CB3 model=cap_cmim w='cw' l='cl' m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 470 0 1 {name=l95 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1540 530 0 1 {name=l96 sig_type=std_logic lab=plate_b3}
T {8 x Cu} 1610 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 620 0 0 {name=MSB3 l=0.13u w='8*sw' ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='sw/2*(0.68u+7*0.38u)' ad='sw*0.19u*8' ps='2*(sw/2*9+0.68u+7*0.38u)' pd='(sw/2+0.38u)*16'}
C {devices/lab_pin.sym} 1540 590 0 1 {name=l97 sig_type=std_logic lab=plate_b3}
C {devices/lab_pin.sym} 1540 650 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 620 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l100 sig_type=std_logic lab=on_b3}
T {sw per unit keeps Ron*Cu under 0.05 ns at slow_cold} 1590 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 750 0 0 {name=MPB3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1540 720 0 1 {name=l101 sig_type=std_logic lab=plate_b3}
C {devices/lab_pin.sym} 1540 780 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 750 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l104 sig_type=std_logic lab=plate_b3}
T {diode leaker, few fF and over 1 Mohm
so the off group stays open} 1590 730 0 0 0.2 0.2 {}
