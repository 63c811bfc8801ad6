v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
cal_comparator.sch  Sampled StrongARM comparator with SR latch
================================================================} -40 -1180 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -940 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -40 -910 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -40 -880 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -40 -850 0 0 {name=p6 lab=out}
T {Clock and hold} 0 -780 0 0 0.3 0.3 {}
T {clkd runs four stages behind clk, so the
sampling switches open before the tail conducts.
hold is clk or clkdd, so they close again only
once the precharge has restored the latch} 0 -750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l2 lab=clk1}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l4 lab=clk}
T {clk1, PMOS at 2x for
equal edges} 70 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l5 lab=clk1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l8 lab=clk}
T {Delay stage} 70 -485 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l10 lab=clk2}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l12 lab=clk1}
T {clk2, as MC1P} 70 -345 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l13 lab=clk2}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l16 lab=clk1}
T {As MC1N} 70 -245 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l18 lab=clk3}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l20 lab=clk2}
T {clk3, as MC1P} 70 -105 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MC3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l21 lab=clk3}
C {devices/lab_pin.sym} 20 50 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 20 0 0 {name=l24 lab=clk2}
T {As MC1N} 70 -5 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MC4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l26 lab=clkd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l28 lab=clk3}
T {clkd, 4 um for the tail
and five reset gates} 70 135 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MC4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 lab=clkd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=clk3}
T {Half of MC4P, ends the
evaluation} 70 235 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -560 0 0 {name=MC5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 440 -590 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l34 lab=clk5}
C {devices/lab_pin.sym} 440 -560 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l36 lab=clkd}
T {clk5, as MC1P} 490 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -460 0 0 {name=MC5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 -490 0 1 {name=l37 lab=clk5}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 440 -460 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 400 -460 0 0 {name=l40 lab=clkd}
T {Delay stage} 490 -485 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 0 {name=MC6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l42 lab=clkdd}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l44 lab=clk5}
T {clkdd, as MC1P} 490 -345 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -220 0 0 {name=MC6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l45 lab=clkdd}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l48 lab=clk5}
T {As MC5N} 490 -245 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MH1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 440 30 0 1 {name=l50 lab=hold_stack}
C {devices/lab_pin.sym} 440 0 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l52 lab=clk}
T {NOR of clk and clkdd,
series PMOS at 4x} 490 -25 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=MH2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 440 70 0 1 {name=l53 lab=hold_stack}
C {devices/lab_pin.sym} 440 130 0 1 {name=l54 lab=hold_b}
C {devices/lab_pin.sym} 440 100 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 400 100 0 0 {name=l56 lab=clkdd}
T {Series with MH1P} 490 75 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MH1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 170 0 1 {name=l57 lab=hold_b}
C {devices/lab_pin.sym} 440 230 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 400 200 0 0 {name=l60 lab=clk}
T {Minimum NMOS} 490 175 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MH2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 270 0 1 {name=l61 lab=hold_b}
C {devices/lab_pin.sym} 440 330 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 440 300 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 400 300 0 0 {name=l64 lab=clkdd}
T {As MH1N} 490 275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 420 0 0 {name=MH3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 440 390 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 440 450 0 1 {name=l66 lab=hold}
C {devices/lab_pin.sym} 440 420 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 400 420 0 0 {name=l68 lab=hold_b}
T {hold, high while
the inputs are held} 490 395 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MH3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 440 490 0 1 {name=l69 lab=hold}
C {devices/lab_pin.sym} 440 550 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 440 520 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 400 520 0 0 {name=l72 lab=hold_b}
T {Minimum NMOS} 490 495 0 0 0.2 0.2 {layer=8}
T {Sampling switches} 900 -780 0 0 0.3 0.3 {}
T {PMOS carries the sample near vth, where an
NMOS switch is off (0.83 V on 1.08 V). The
held nodes carry the common-mode kick of the
input pair, so the source sees none} 900 -750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -480 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l400 lab=hold_p}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l401 lab=inp}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l402 lab=vss}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l403 lab=hold_b}
T {Minimum NMOS beside MS1, so the held
node follows inp below the PMOS
threshold and keeps no charge from
an earlier ramp} 480 -600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l404 lab=hold_n}
C {devices/lab_pin.sym} 660 30 0 1 {name=l405 lab=inn}
C {devices/lab_pin.sym} 660 0 0 1 {name=l406 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l407 lab=hold_b}
T {As MSN1} 480 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -480 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l73 lab=hold_p}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l74 lab=inp}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l76 lab=hold}
T {1 um keeps the kick on inp
under 1 mV and still tracks
in the low half of clk} 970 -505 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l77 lab=inp}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l78 lab=inp}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l80 lab=hold_b}
T {Dummy, half width, takes
back the channel charge
that MS1 sends into inp} 970 -365 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l81 lab=hold_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l82 lab=inn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l84 lab=hold}
T {As MS1} 970 -25 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 140 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 110 0 1 {name=l85 lab=inn}
C {devices/lab_pin.sym} 920 170 0 1 {name=l86 lab=inn}
C {devices/lab_pin.sym} 920 140 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 880 140 0 0 {name=l88 lab=hold_b}
T {As MD1} 970 115 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 940 -160 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -190 0 1 {name=l89 lab=hold_p}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l90 lab=vss}
T {0.6 pF at typ, about the
input pair gate, so the gates
stay above threshold} 980 -180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 940 320 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 290 0 1 {name=l91 lab=hold_n}
C {devices/lab_pin.sym} 940 350 0 1 {name=l92 lab=vss}
T {Matched to C1} 980 300 0 0 0.2 0.2 {layer=8}
T {StrongARM latch} 1500 -780 0 0 0.3 0.3 {}
T {Evaluates while clkd is high. All five
reset switches pull to vdd, the tail too,
so every cycle starts from the same state
and no current flows between decisions.
The weak tail M0 sets the pair's gain,
which the latch offset is divided by} 1500 -750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M1 l=1.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l93 lab=drain_p}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l94 lab=tail}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l96 lab=hold_p}
T {60 um2: 5.5 mV um / sqrt(WL)
from the kit's 3.9 mV um per
device gives 0.71 mV for the pair} 1570 275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M2 l=1.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l97 lab=drain_n}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l98 lab=tail}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l100 lab=hold_n}
T {Matched to M1} 1870 275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 480 0 0 {name=M0 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} 1670 450 0 1 {name=l101 lab=tail}
C {devices/lab_pin.sym} 1670 510 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1670 480 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1630 480 0 0 {name=l104 lab=clkd}
T {Weak tail, 1.5/0.5: the pair runs
at low overdrive, so its gain divides
the offset of M3 and M4 by 2.8} 1720 455 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=M3 l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l105 lab=latch_p}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l106 lab=drain_p}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l108 lab=latch_n}
T {12 um2, 3 fingers: 1.1 mV
each, 0.57 mV at the input.
Half of the first cut's total} 1570 55 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 0 {name=M4 l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l109 lab=latch_n}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l110 lab=drain_n}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l112 lab=latch_p}
T {Matched to M3} 1870 55 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l114 lab=latch_p}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l116 lab=latch_n}
T {Regeneration to the rails,
0.02 V/V at the input, so
left at 2 um2} 1570 -165 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -140 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l118 lab=latch_n}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l120 lab=latch_p}
T {Matched to M5} 1870 -165 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -380 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l122 lab=latch_p}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l124 lab=clkd}
T {Output reset} 1570 -405 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -380 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l126 lab=latch_n}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l128 lab=clkd}
T {Matched to M7} 1870 -405 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=M9 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l130 lab=drain_p}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l132 lab=clkd}
T {Pair drain reset, L 0.26 um
for 3 mV of mismatch (6 % of
it reached the input in the first cut)} 1570 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -560 0 0 {name=M10 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l134 lab=drain_n}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l136 lab=clkd}
T {Matched to M9} 1870 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 640 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1670 610 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1670 670 0 1 {name=l138 lab=tail}
C {devices/lab_pin.sym} 1670 640 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1630 640 0 0 {name=l140 lab=clkd}
T {Tail reset to vdd, so the held
gates return to their sample
before the switches close} 1720 615 0 0 0.2 0.2 {layer=8}
T {SR latch and output} 2200 -780 0 0 0.3 0.3 {}
T {Both StrongARM outputs dip together before they
split. set and reset are gated by the opposite
output, so the dip never sets and resets the
latch at once (out glitched high without it).
Both outputs see the same load in every state} 2200 -750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -560 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l142 lab=set_raw}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l144 lab=latch_p}
T {Buffer of latch_p,
PMOS at 2x} 2270 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -460 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l145 lab=set_raw}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l148 lab=latch_p}
T {Minimum NMOS} 2270 -485 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l150 lab=reset_raw}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l152 lab=latch_n}
T {Buffer of latch_n,
as MB1P} 2270 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l153 lab=reset_raw}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l156 lab=latch_n}
T {As MB1N} 2270 -225 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -40 0 0 {name=MG1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l158 lab=gate_set}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l160 lab=latch_p}
T {set = NOR(latch_p, reset_raw),
high only once latch_n is
back above its threshold} 2270 -65 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 60 0 0 {name=MG2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l161 lab=gate_set}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l162 lab=set}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l164 lab=reset_raw}
T {Series with MG1P} 2270 35 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=MG1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l165 lab=set}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l168 lab=latch_p}
T {Minimum NMOS} 2270 135 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=MG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l169 lab=set}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l172 lab=reset_raw}
T {As MG1N} 2270 235 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MG3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l174 lab=gate_reset}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l176 lab=latch_n}
T {Mirror of the set gate} 2270 375 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MG4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l177 lab=gate_reset}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l178 lab=reset}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l180 lab=set_raw}
T {As MG2P} 2270 475 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MG3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l181 lab=reset}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l184 lab=latch_n}
T {As MG1N} 2270 575 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MG4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l185 lab=reset}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l188 lab=set_raw}
T {As MG1N} 2270 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -560 0 0 {name=ML1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 -590 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l190 lab=nor_q}
C {devices/lab_pin.sym} 2620 -560 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2580 -560 0 0 {name=l192 lab=reset}
T {q = NOR(reset, q_b),
series PMOS at 4x} 2670 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -460 0 0 {name=ML2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 -490 0 1 {name=l193 lab=nor_q}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l194 lab=q}
C {devices/lab_pin.sym} 2620 -460 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2580 -460 0 0 {name=l196 lab=q_b}
T {Series with ML1P} 2670 -485 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -360 0 0 {name=ML1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l197 lab=q}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2620 -360 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2580 -360 0 0 {name=l200 lab=reset}
T {Minimum NMOS} 2670 -385 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -260 0 0 {name=ML2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2620 -290 0 1 {name=l201 lab=q}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2620 -260 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2580 -260 0 0 {name=l204 lab=q_b}
T {As ML1N} 2670 -285 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=ML3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l206 lab=nor_qb}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l208 lab=set}
T {q_b = NOR(set, q)} 2670 -125 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=ML4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l209 lab=nor_qb}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l210 lab=q_b}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l212 lab=q}
T {As ML2P} 2670 -25 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=ML3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l213 lab=q_b}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l216 lab=set}
T {As ML1N} 2670 75 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=ML4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l217 lab=q_b}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l220 lab=q}
T {As ML1N} 2670 175 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -560 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 3020 -590 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 3020 -530 0 1 {name=l222 lab=out}
C {devices/lab_pin.sym} 3020 -560 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2980 -560 0 0 {name=l224 lab=q_b}
T {Output inverter,
CMOS levels} 3070 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -460 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3020 -490 0 1 {name=l225 lab=out}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3020 -460 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2980 -460 0 0 {name=l228 lab=q_b}
T {Half of MO1P} 3070 -485 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l230 lab=q_load}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l232 lab=q}
T {Dummy load, balances
q against q_b} 3070 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l233 lab=q_load}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l236 lab=q}
T {As MO1N} 3070 -225 0 0 0.2 0.2 {layer=8}
