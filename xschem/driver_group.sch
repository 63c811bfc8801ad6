v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
driver_group.sch  Gate drive of one bank group, break before make
================================================================} -500 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -730 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -700 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -500 -670 0 0 {name=p4 lab=b}
C {devices/opin.sym} -500 -640 0 0 {name=p5 lab=on}
C {devices/opin.sym} -500 -610 0 0 {name=p6 lab=off}
T {The group is enabled while a and b are both high.
units is the group's unit count, which scales the on driver} -500 -560 0 0 0.2 0.2 {layer=8}
T {Enable} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=enable_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l8 lab=enable_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=enable_b}
C {devices/lab_pin.sym} 20 240 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=a}
N 20 270 20 300 {lab=enable_stack}
N 20 300 20 330 {lab=enable_stack}
C {devices/lab_pin.sym} 20 300 0 1 {name=l200 lab=enable_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 360 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=b}
T {Minimum NAND, the series
NMOS at twice the width} 60 -100 0 0 0.2 0.2 {layer=8}
T {Delay chain} 440 -140 0 0 0.3 0.3 {}
T {Four inverters between the fast and the delayed
input of each NOR. L 0.5 um makes them slow
enough to outlast the on driver's 3.7 pF edge} 440 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=vdd}
N 520 30 520 60 {lab=enable}
N 520 60 520 90 {lab=enable}
C {devices/lab_pin.sym} 520 60 0 1 {name=l17 lab=enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 520 120 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 520 150 0 1 {name=l19 lab=vss}
N 480 0 460 0 {lab=enable_b}
N 460 0 460 60 {lab=enable_b}
N 460 60 460 120 {lab=enable_b}
N 460 120 480 120 {lab=enable_b}
C {devices/lab_pin.sym} 460 60 0 0 {name=l20 lab=enable_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l22 lab=vdd}
N 720 30 720 60 {lab=delay1}
N 720 60 720 90 {lab=delay1}
C {devices/lab_pin.sym} 720 60 0 1 {name=l23 lab=delay1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 120 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 720 150 0 1 {name=l25 lab=vss}
N 680 0 660 0 {lab=enable}
N 660 0 660 60 {lab=enable}
N 660 60 660 120 {lab=enable}
N 660 120 680 120 {lab=enable}
C {devices/lab_pin.sym} 660 60 0 0 {name=l26 lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
N 920 30 920 60 {lab=delay2}
N 920 60 920 90 {lab=delay2}
C {devices/lab_pin.sym} 920 60 0 1 {name=l29 lab=delay2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 120 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l31 lab=vss}
N 880 0 860 0 {lab=delay1}
N 860 0 860 60 {lab=delay1}
N 860 60 860 120 {lab=delay1}
N 860 120 880 120 {lab=delay1}
C {devices/lab_pin.sym} 860 60 0 0 {name=l32 lab=delay1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l34 lab=vdd}
N 1120 30 1120 60 {lab=late_b}
N 1120 60 1120 90 {lab=late_b}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l35 lab=late_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MN6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l37 lab=vss}
N 1080 0 1060 0 {lab=delay2}
N 1060 0 1060 60 {lab=delay2}
N 1060 60 1060 120 {lab=delay2}
N 1060 120 1080 120 {lab=delay2}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l38 lab=delay2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l40 lab=vdd}
N 1320 30 1320 60 {lab=late}
N 1320 60 1320 90 {lab=late}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l41 lab=late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MN7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l43 lab=vss}
N 1280 0 1260 0 {lab=late_b}
N 1260 0 1260 60 {lab=late_b}
N 1260 60 1260 120 {lab=late_b}
N 1260 120 1280 120 {lab=late_b}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l44 lab=late_b}
T {MP3, MN3 at minimum length
drive the off NOR at once} 480 200 0 0 0.2 0.2 {layer=8}
T {On path} 1640 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -640 0 0 {name=MP8 l=0.13u w='4*max(0.4u,0.12u*units)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='4*max(0.4u,0.12u*units)*0.34u' ad='4*max(0.4u,0.12u*units)*0.34u' ps='2*(4*max(0.4u,0.12u*units)+0.34u)' pd='2*(4*max(0.4u,0.12u*units)+0.34u)'}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1720 -640 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1680 -640 0 0 {name=l47 lab=enable_b}
N 1720 -610 1720 -580 {lab=on_stack}
N 1720 -580 1720 -550 {lab=on_stack}
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l201 lab=on_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -520 0 0 {name=MP9 l=0.13u w='4*max(0.4u,0.12u*units)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='4*max(0.4u,0.12u*units)*0.34u' ad='4*max(0.4u,0.12u*units)*0.34u' ps='2*(4*max(0.4u,0.12u*units)+0.34u)' pd='2*(4*max(0.4u,0.12u*units)+0.34u)'}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1680 -520 0 0 {name=l49 lab=late_b}
N 1720 -490 1720 -460 {lab=on_pre}
N 1720 -460 1720 -430 {lab=on_pre}
N 1720 -460 1820 -460 {lab=on_pre}
N 1820 -460 1920 -460 {lab=on_pre}
N 1920 -460 1920 -430 {lab=on_pre}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l50 lab=on_pre}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MN8 l=0.13u w='max(0.4u,0.12u*units)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='max(0.4u,0.12u*units)*0.34u' ad='max(0.4u,0.12u*units)*0.34u' ps='2*(max(0.4u,0.12u*units)+0.34u)' pd='2*(max(0.4u,0.12u*units)+0.34u)'}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l53 lab=enable_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=MN9 l=0.13u w='max(0.4u,0.12u*units)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='max(0.4u,0.12u*units)*0.34u' ad='max(0.4u,0.12u*units)*0.34u' ps='2*(max(0.4u,0.12u*units)+0.34u)' pd='2*(max(0.4u,0.12u*units)+0.34u)'}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l56 lab=late_b}
T {High only while enable and its
late copy are both high, so
on rises last and falls first} 1640 -340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -640 0 0 {name=MP10 l=0.13u w='1u*units' ng=units m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='1u*(0.34u+0.19u*(units-1))' ad='1u*(0.34u+0.19u*(units-1))' ps='(units+1)*1u+0.68u+0.38u*(units-1)' pd='(units+1)*1u+0.68u+0.38u*(units-1)'}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2220 -640 0 1 {name=l58 lab=vdd}
N 2220 -610 2220 -580 {lab=on_mid}
N 2220 -580 2220 -550 {lab=on_mid}
C {devices/lab_pin.sym} 2220 -580 0 1 {name=l59 lab=on_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -520 0 0 {name=MN10 l=0.13u w='0.5u*units' ng=units m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='0.5u*(0.34u+0.19u*(units-1))' ad='0.5u*(0.34u+0.19u*(units-1))' ps='(units+1)*0.5u+0.68u+0.38u*(units-1)' pd='(units+1)*0.5u+0.68u+0.38u*(units-1)'}
C {devices/lab_pin.sym} 2220 -520 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l61 lab=vss}
N 2180 -640 2160 -640 {lab=on_pre}
N 2160 -640 2160 -580 {lab=on_pre}
N 2160 -580 2160 -520 {lab=on_pre}
N 2160 -520 2180 -520 {lab=on_pre}
C {devices/lab_pin.sym} 2160 -580 0 0 {name=l62 lab=on_pre}
T {Fanout about 5} 2240 -700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -640 0 0 {name=MP11 l=0.13u w='5u*units' ng=units m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='5u*(0.34u+0.19u*(units-1))' ad='5u*(0.34u+0.19u*(units-1))' ps='(units+1)*5u+0.68u+0.38u*(units-1)' pd='(units+1)*5u+0.68u+0.38u*(units-1)'}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2520 -640 0 1 {name=l64 lab=vdd}
N 2520 -610 2520 -580 {lab=on}
N 2520 -580 2520 -550 {lab=on}
C {devices/lab_pin.sym} 2520 -580 0 1 {name=l65 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -520 0 0 {name=MN11 l=0.13u w='2.5u*units' ng=units m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='2.5u*(0.34u+0.19u*(units-1))' ad='2.5u*(0.34u+0.19u*(units-1))' ps='(units+1)*2.5u+0.68u+0.38u*(units-1)' pd='(units+1)*2.5u+0.68u+0.38u*(units-1)'}
C {devices/lab_pin.sym} 2520 -520 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2520 -490 0 1 {name=l67 lab=vss}
N 2480 -640 2460 -640 {lab=on_mid}
N 2460 -640 2460 -580 {lab=on_mid}
N 2460 -580 2460 -520 {lab=on_mid}
N 2460 -520 2480 -520 {lab=on_mid}
C {devices/lab_pin.sym} 2460 -580 0 0 {name=l68 lab=on_mid}
T {One 2.5 um finger per unit, about
0.22 pF of switch gates per unit} 2540 -700 0 0 0.2 0.2 {layer=8}
T {Off path} 1640 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 360 0 0 {name=MP12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l71 lab=enable}
N 1720 390 1720 420 {lab=off_stack}
N 1720 420 1720 450 {lab=off_stack}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l202 lab=off_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 480 0 0 {name=MP13 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l73 lab=late}
N 1720 510 1720 540 {lab=off_pre}
N 1720 540 1720 570 {lab=off_pre}
N 1720 540 1820 540 {lab=off_pre}
N 1820 540 1920 540 {lab=off_pre}
N 1920 540 1920 570 {lab=off_pre}
C {devices/lab_pin.sym} 1820 540 0 1 {name=l74 lab=off_pre}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MN12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l77 lab=enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MN13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l80 lab=late}
T {High only while enable and its
late copy are both low} 1640 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 360 0 0 {name=MP14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l82 lab=vdd}
N 2220 390 2220 420 {lab=off_mid}
N 2220 420 2220 450 {lab=off_mid}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l83 lab=off_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MN14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l85 lab=vss}
N 2180 360 2160 360 {lab=off_pre}
N 2160 360 2160 420 {lab=off_pre}
N 2160 420 2160 480 {lab=off_pre}
N 2160 480 2180 480 {lab=off_pre}
C {devices/lab_pin.sym} 2160 420 0 0 {name=l86 lab=off_pre}
T {Minimum} 2240 300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 360 0 0 {name=MP15 l=0.13u w='2*max(1.2u,0.3u*units)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='2*max(1.2u,0.3u*units)*0.34u' ad='2*max(1.2u,0.3u*units)*0.34u' ps='2*(2*max(1.2u,0.3u*units)+0.34u)' pd='2*(2*max(1.2u,0.3u*units)+0.34u)'}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2520 360 0 1 {name=l88 lab=vdd}
N 2520 390 2520 420 {lab=off}
N 2520 420 2520 450 {lab=off}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l89 lab=off}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=MN15 l=0.13u w='max(1.2u,0.3u*units)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as='max(1.2u,0.3u*units)*0.34u' ad='max(1.2u,0.3u*units)*0.34u' ps='2*(max(1.2u,0.3u*units)+0.34u)' pd='2*(max(1.2u,0.3u*units)+0.34u)'}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2520 510 0 1 {name=l91 lab=vss}
N 2480 360 2460 360 {lab=off_mid}
N 2460 360 2460 420 {lab=off_mid}
N 2460 420 2460 480 {lab=off_mid}
N 2460 480 2480 480 {lab=off_mid}
C {devices/lab_pin.sym} 2460 420 0 0 {name=l92 lab=off_mid}
T {Light load, the PMOS and short
switches of the feedback banks.
1.2 um at least, so the off edge of
the small groups leads their on edge} 2540 300 0 0 0.2 0.2 {layer=8}
