v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {danpi comparator} -600 -240 0 0 0.6 0.6 {}
T {as, ad, ps and pd are left at 0, so the kit's sg13_lv subcircuit
computes junction areas and perimeters from w and ng.
Wire loads come from the extracted layout.} -600 -160 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=IP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=IN}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -580 140 0 0 {name=p4 lab=d}
C {opin.sym} -580 180 0 0 {name=p5 lab=db}
C {iopin.sym} -580 240 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -580 280 0 0 {name=p7 lab=VSSA}

T {clock inverter} -20 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mclk_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDDA}
N 20 30 20 50 {lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {twice the NMOS width for similar edges; the load is the
tail gate, both clear gates and wiring (about 12 fF)} 110 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mclk_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 20 150 {lab=clkb}
N 20 230 20 250 {lab=VSSA}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {its fall starts the evaluation and takes
under 0.1 ns at the slow corner} 110 170 0 0 0.2 0.2 {}

T {input stage} -20 290 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mtail l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 20 350 {lab=VDDA}
N 20 430 20 450 {lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 20 350 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDDA}
T {sets the integrating current: the pair stays in
moderate inversion for gain, and 1 mV still decides
in about 4.9 ns at the slow corner} 110 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mpair_p l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 570 20 550 {lab=tail}
N 20 630 20 650 {lab=ramp_p}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=IP}
C {lab_pin.sym} 20 550 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 20 650 0 1 {name=l15 lab=ramp_p}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDDA}
T {3 um2 gives 1.8 mV differential Vt sigma (kit: 2.2 mV um);
gate at most 38 fF, inside the 40 fF budget;
W/L of 33 keeps gm/I high} 110 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mpair_n l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 770 20 750 {lab=tail}
N 20 830 20 850 {lab=ramp_n}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 20 750 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=ramp_n}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDDA}
T {matches Mpair_p} 110 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mclear_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 970 20 950 {lab=ramp_p}
N 20 1030 20 1050 {lab=VSSA}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 20 950 0 1 {name=l22 lab=ramp_p}
C {lab_pin.sym} 20 1050 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSSA}
T {empties the ramp node in a reset phase of
tens of ns; small to keep its load low} 110 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mclear_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1170 20 1150 {lab=ramp_n}
N 20 1230 20 1250 {lab=VSSA}
C {lab_pin.sym} -20 1200 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 20 1150 0 1 {name=l26 lab=ramp_n}
C {lab_pin.sym} 20 1250 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSSA}
T {matches Mclear_p} 110 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mcap_p l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1370 20 1350 {lab=VDDA}
N 20 1430 20 1450 {lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l125 lab=ramp_p}
C {lab_pin.sym} 20 1350 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 20 1450 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 20 1400 0 1 {name=l128 lab=VDDA}
T {MOS capacitor, inverted while the ramp climbs to the trip point
(18.4 fF at tt, 16.9 fF at slow, 18.9 fF at fast). It lengthens the
integration and the latch takes over lower on the ramp: noise estimate
0.35 mV at fast, not 0.58 mV. 1 um wide gives 0.38 mV on the schematic;
wider slows the slow decision and costs power. cap_cmim would take 12 um2
and lose 10 % at fast and gain 10 % at slow.} 110 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mcap_n l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1570 20 1550 {lab=VDDA}
N 20 1630 20 1650 {lab=VDDA}
C {lab_pin.sym} -20 1600 0 0 {name=l129 lab=ramp_n}
C {lab_pin.sym} 20 1550 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 20 1650 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=VDDA}
T {matches Mcap_p} 110 1570 0 0 0.2 0.2 {}

T {latch stage} 680 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mdrive_p l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -30 720 -50 {lab=source_p}
N 720 30 720 50 {lab=VSSA}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=ramp_p}
C {lab_pin.sym} 720 -50 0 1 {name=l30 lab=source_p}
C {lab_pin.sym} 720 50 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VSSA}
T {2 um2 so that its Vt mismatch, divided by
the input stage's gain, adds about 1 mV;
it trips near Vtn, which sets that gain} 810 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mdrive_n l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 170 720 150 {lab=source_n}
N 720 230 720 250 {lab=VSSA}
C {lab_pin.sym} 680 200 0 0 {name=l33 lab=ramp_n}
C {lab_pin.sym} 720 150 0 1 {name=l34 lab=source_n}
C {lab_pin.sym} 720 250 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 720 200 0 1 {name=l36 lab=VSSA}
T {matches Mdrive_p} 810 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=Mcross_np l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 370 720 350 {lab=latch_p}
N 720 430 720 450 {lab=source_p}
C {lab_pin.sym} 680 400 0 0 {name=l37 lab=latch_n}
C {lab_pin.sym} 720 350 0 1 {name=l38 lab=latch_p}
C {lab_pin.sym} 720 450 0 1 {name=l39 lab=source_p}
C {lab_pin.sym} 720 400 0 1 {name=l40 lab=VSSA}
T {minimum length for fast regeneration;
its current is limited by Mdrive} 810 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mcross_nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 570 720 550 {lab=latch_n}
N 720 630 720 650 {lab=source_n}
C {lab_pin.sym} 680 600 0 0 {name=l41 lab=latch_p}
C {lab_pin.sym} 720 550 0 1 {name=l42 lab=latch_n}
C {lab_pin.sym} 720 650 0 1 {name=l43 lab=source_n}
C {lab_pin.sym} 720 600 0 1 {name=l44 lab=VSSA}
T {matches Mcross_np} 810 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=Mcross_pp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 770 720 750 {lab=VDDA}
N 720 830 720 850 {lab=latch_p}
C {lab_pin.sym} 680 800 0 0 {name=l45 lab=latch_n}
C {lab_pin.sym} 720 750 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 720 850 0 1 {name=l47 lab=latch_p}
C {lab_pin.sym} 720 800 0 1 {name=l48 lab=VDDA}
T {twice the NMOS width, to speed the rising side
and limit the common-mode droop before the latch resolves} 810 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=Mcross_pn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 970 720 950 {lab=VDDA}
N 720 1030 720 1050 {lab=latch_n}
C {lab_pin.sym} 680 1000 0 0 {name=l49 lab=latch_p}
C {lab_pin.sym} 720 950 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 720 1050 0 1 {name=l51 lab=latch_n}
C {lab_pin.sym} 720 1000 0 1 {name=l52 lab=VDDA}
T {matches Mcross_pp} 810 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=Mprecharge_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1170 720 1150 {lab=VDDA}
N 720 1230 720 1250 {lab=latch_p}
C {lab_pin.sym} 680 1200 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 720 1150 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 720 1250 0 1 {name=l55 lab=latch_p}
C {lab_pin.sym} 720 1200 0 1 {name=l56 lab=VDDA}
T {restores the output within the reset phase;
small to keep its load low} 810 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=Mprecharge_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1370 720 1350 {lab=VDDA}
N 720 1430 720 1450 {lab=latch_n}
C {lab_pin.sym} 680 1400 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 720 1350 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 720 1450 0 1 {name=l59 lab=latch_n}
C {lab_pin.sym} 720 1400 0 1 {name=l60 lab=VDDA}
T {matches Mprecharge_p} 810 1370 0 0 0.2 0.2 {}

T {buffers} 1380 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mbuffer_pp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -30 1420 -50 {lab=VDDA}
N 1420 30 1420 50 {lab=buffer_p}
C {lab_pin.sym} 1380 0 0 0 {name=l61 lab=latch_p}
C {lab_pin.sym} 1420 -50 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 1420 50 0 1 {name=l63 lab=buffer_p}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=VDDA}
T {carries the decision edge (latch output falling,
buffer rising), so it gets the width} 1510 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mbuffer_pn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 170 1420 150 {lab=buffer_p}
N 1420 230 1420 250 {lab=VSSA}
C {lab_pin.sym} 1380 200 0 0 {name=l65 lab=latch_p}
C {lab_pin.sym} 1420 150 0 1 {name=l66 lab=buffer_p}
C {lab_pin.sym} 1420 250 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1420 200 0 1 {name=l68 lab=VSSA}
T {0.5 um long: switches near 0.51 V at the slow corner (0.56 V
at minimum length), below the 0.56 V to which the losing output
droops near metastability; the buffer also keeps the SR latch's
state-dependent input load off the latch stage} 1510 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mbuffer_np l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 370 1420 350 {lab=VDDA}
N 1420 430 1420 450 {lab=buffer_n}
C {lab_pin.sym} 1380 400 0 0 {name=l69 lab=latch_n}
C {lab_pin.sym} 1420 350 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 1420 450 0 1 {name=l71 lab=buffer_n}
C {lab_pin.sym} 1420 400 0 1 {name=l72 lab=VDDA}
T {matches Mbuffer_pp} 1510 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mbuffer_nn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 570 1420 550 {lab=buffer_n}
N 1420 630 1420 650 {lab=VSSA}
C {lab_pin.sym} 1380 600 0 0 {name=l73 lab=latch_n}
C {lab_pin.sym} 1420 550 0 1 {name=l74 lab=buffer_n}
C {lab_pin.sym} 1420 650 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1420 600 0 1 {name=l76 lab=VSSA}
T {matches Mbuffer_pn} 1510 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=Mset_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 770 1420 750 {lab=VDDA}
N 1420 830 1420 850 {lab=set_b}
C {lab_pin.sym} 1380 800 0 0 {name=l77 lab=buffer_p}
C {lab_pin.sym} 1420 750 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 1420 850 0 1 {name=l79 lab=set_b}
C {lab_pin.sym} 1420 800 0 1 {name=l80 lab=VDDA}
T {second inverter restores the active-low polarity
that the NAND latch needs; twice the NMOS width} 1510 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=Mset_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 970 1420 950 {lab=set_b}
N 1420 1030 1420 1050 {lab=VSSA}
C {lab_pin.sym} 1380 1000 0 0 {name=l81 lab=buffer_p}
C {lab_pin.sym} 1420 950 0 1 {name=l82 lab=set_b}
C {lab_pin.sym} 1420 1050 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1420 1000 0 1 {name=l84 lab=VSSA}
T {drives one NAND input (two 0.3 um gates)} 1510 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=Mreset_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 1170 1420 1150 {lab=VDDA}
N 1420 1230 1420 1250 {lab=reset_b}
C {lab_pin.sym} 1380 1200 0 0 {name=l85 lab=buffer_n}
C {lab_pin.sym} 1420 1150 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 1420 1250 0 1 {name=l87 lab=reset_b}
C {lab_pin.sym} 1420 1200 0 1 {name=l88 lab=VDDA}
T {matches Mset_p} 1510 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=Mreset_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1370 1420 1350 {lab=reset_b}
N 1420 1430 1420 1450 {lab=VSSA}
C {lab_pin.sym} 1380 1400 0 0 {name=l89 lab=buffer_n}
C {lab_pin.sym} 1420 1350 0 1 {name=l90 lab=reset_b}
C {lab_pin.sym} 1420 1450 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 1420 1400 0 1 {name=l92 lab=VSSA}
T {matches Mset_n} 1510 1370 0 0 0.2 0.2 {}

T {NAND SR latch} 2080 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mdset_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -30 2120 -50 {lab=VDDA}
N 2120 30 2120 50 {lab=d}
C {lab_pin.sym} 2080 0 0 0 {name=l93 lab=set_b}
C {lab_pin.sym} 2120 -50 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 2120 50 0 1 {name=l95 lab=d}
C {lab_pin.sym} 2120 0 0 1 {name=l96 lab=VDDA}
T {small gates: each output drives a few fF
of next-stage input and has all of phase 1} 2210 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mdhold_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 170 2120 150 {lab=VDDA}
N 2120 230 2120 250 {lab=d}
C {lab_pin.sym} 2080 200 0 0 {name=l97 lab=db}
C {lab_pin.sym} 2120 150 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 2120 250 0 1 {name=l99 lab=d}
C {lab_pin.sym} 2120 200 0 1 {name=l100 lab=VDDA}
T {as Mdset_p} 2210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=Mdset_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 370 2120 350 {lab=d}
N 2120 430 2120 450 {lab=stack_d}
C {lab_pin.sym} 2080 400 0 0 {name=l101 lab=set_b}
C {lab_pin.sym} 2120 350 0 1 {name=l102 lab=d}
C {lab_pin.sym} 2120 450 0 1 {name=l103 lab=stack_d}
C {lab_pin.sym} 2120 400 0 1 {name=l104 lab=VSSA}
T {as Mdset_p} 2210 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=Mdhold_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 570 2120 550 {lab=stack_d}
N 2120 630 2120 650 {lab=VSSA}
C {lab_pin.sym} 2080 600 0 0 {name=l105 lab=db}
C {lab_pin.sym} 2120 550 0 1 {name=l106 lab=stack_d}
C {lab_pin.sym} 2120 650 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 2120 600 0 1 {name=l108 lab=VSSA}
T {as Mdset_p} 2210 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=Mdbreset_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 770 2120 750 {lab=VDDA}
N 2120 830 2120 850 {lab=db}
C {lab_pin.sym} 2080 800 0 0 {name=l109 lab=reset_b}
C {lab_pin.sym} 2120 750 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 2120 850 0 1 {name=l111 lab=db}
C {lab_pin.sym} 2120 800 0 1 {name=l112 lab=VDDA}
T {as Mdset_p} 2210 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=Mdbhold_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 970 2120 950 {lab=VDDA}
N 2120 1030 2120 1050 {lab=db}
C {lab_pin.sym} 2080 1000 0 0 {name=l113 lab=d}
C {lab_pin.sym} 2120 950 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 2120 1050 0 1 {name=l115 lab=db}
C {lab_pin.sym} 2120 1000 0 1 {name=l116 lab=VDDA}
T {as Mdset_p} 2210 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=Mdbreset_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 1170 2120 1150 {lab=db}
N 2120 1230 2120 1250 {lab=stack_db}
C {lab_pin.sym} 2080 1200 0 0 {name=l117 lab=reset_b}
C {lab_pin.sym} 2120 1150 0 1 {name=l118 lab=db}
C {lab_pin.sym} 2120 1250 0 1 {name=l119 lab=stack_db}
C {lab_pin.sym} 2120 1200 0 1 {name=l120 lab=VSSA}
T {as Mdset_p} 2210 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=Mdbhold_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 1370 2120 1350 {lab=stack_db}
N 2120 1430 2120 1450 {lab=VSSA}
C {lab_pin.sym} 2080 1400 0 0 {name=l121 lab=d}
C {lab_pin.sym} 2120 1350 0 1 {name=l122 lab=stack_db}
C {lab_pin.sym} 2120 1450 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 2120 1400 0 1 {name=l124 lab=VSSA}
T {as Mdset_p} 2210 1370 0 0 0.2 0.2 {}
