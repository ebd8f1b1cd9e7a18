v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RECEIVER} -40 -200 0 0 0.3 0.3 {}
T {SET NAND} 160 -200 0 0 0.3 0.3 {}
T {HOLD NAND} 520 -200 0 0 0.3 0.3 {}
T {DRIVER} 880 -200 0 0 0.3 0.3 {}
T {CLEAR INVERTER} -40 260 0 0 0.3 0.3 {}
T {vdd-level input on a
rail gate: the PMOS is
off while in is high} -60 -160 0 0 0.14 0.14 {}
T {set = NAND(setb, hold)
M5 M6 2u: set rises fast} 160 -160 0 0 0.14 0.14 {}
T {hold = NAND(set, clearb)
M11 M12 4u in series: hold
falls fast into the driver;
clear high holds hold high,
so clear dominates} 520 -160 0 0 0.14 0.14 {}
T {M13 7.2u/0.25u: the fast
line's pull-up, so the
first stage sees a line edge
M14 1u: clears the line} 880 -160 0 0 0.14 0.14 {}
T {line wire} 995 140 0 0 0.14 0.14 {}
N -120 60 -40 60 {lab=in}
N 20 -30 20 -50 {lab=vddl}
N 20 0 40 0 {lab=vddl}
N 20 30 20 60 {lab=setb}
N 20 60 20 90 {lab=setb}
N -20 0 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -40 120 {lab=in}
N -40 120 -20 120 {lab=in}
N 20 150 20 170 {lab=vss}
N 20 120 40 120 {lab=vss}
N 20 60 90 60 {lab=setb}
N 90 60 160 60 {lab=setb}
N 180 0 160 0 {lab=setb}
N 160 0 160 60 {lab=setb}
N 160 60 160 120 {lab=setb}
N 160 120 200 120 {lab=setb}
N 220 -30 240 -30 {lab=vddl}
N 240 -30 300 -30 {lab=vddl}
N 240 -30 240 -50 {lab=vddl}
N 220 0 240 0 {lab=vddl}
N 240 0 300 0 {lab=vddl}
N 240 0 240 -30 {lab=vddl}
N 220 30 220 60 {lab=set}
N 300 30 300 60 {lab=set}
N 220 60 240 60 {lab=set}
N 240 60 300 60 {lab=set}
N 240 60 240 90 {lab=set}
N 300 60 340 60 {lab=set}
N 240 150 240 165 {lab=set_stack}
N 240 165 240 180 {lab=set_stack}
N 240 120 270 120 {lab=vss}
N 240 210 210 210 {lab=vss}
N 240 240 240 260 {lab=vss}
N 340 0 400 0 {lab=hold}
N 400 0 400 100 {lab=hold}
N 400 100 400 210 {lab=hold}
N 400 210 280 210 {lab=hold}
N 480 60 520 60 {lab=set}
N 540 0 520 0 {lab=set}
N 520 0 520 60 {lab=set}
N 520 60 520 120 {lab=set}
N 520 120 560 120 {lab=set}
N 580 -30 600 -30 {lab=vddl}
N 600 -30 660 -30 {lab=vddl}
N 600 -30 600 -50 {lab=vddl}
N 580 0 600 0 {lab=vddl}
N 600 0 660 0 {lab=vddl}
N 600 0 600 -30 {lab=vddl}
N 580 30 580 60 {lab=hold}
N 660 30 660 60 {lab=hold}
N 580 60 600 60 {lab=hold}
N 600 60 660 60 {lab=hold}
N 600 60 600 90 {lab=hold}
N 660 60 700 60 {lab=hold}
N 600 150 600 165 {lab=hold_stack}
N 600 165 600 180 {lab=hold_stack}
N 600 120 630 120 {lab=vss}
N 600 210 570 210 {lab=vss}
N 600 240 600 260 {lab=vss}
N 700 0 760 0 {lab=clearb}
N 760 0 760 100 {lab=clearb}
N 760 100 760 210 {lab=clearb}
N 760 210 640 210 {lab=clearb}
N 860 60 880 60 {lab=hold}
N 940 -30 940 -50 {lab=vddl}
N 940 0 960 0 {lab=vddl}
N 940 30 940 60 {lab=out}
N 940 60 940 90 {lab=out}
N 900 0 880 0 {lab=hold}
N 880 0 880 60 {lab=hold}
N 880 60 880 120 {lab=hold}
N 880 120 900 120 {lab=hold}
N 940 150 940 170 {lab=vss}
N 940 120 960 120 {lab=vss}
N 940 60 980 60 {lab=out}
N 980 60 1040 60 {lab=out}
N 980 60 980 120 {lab=out}
N -120 460 -40 460 {lab=clear}
N 20 370 20 350 {lab=vddl}
N 20 400 40 400 {lab=vddl}
N 20 430 20 460 {lab=clearb}
N 20 460 20 490 {lab=clearb}
N -20 400 -40 400 {lab=clear}
N -40 400 -40 460 {lab=clear}
N -40 460 -40 520 {lab=clear}
N -40 520 -20 520 {lab=clear}
N 20 550 20 570 {lab=vss}
N 20 520 40 520 {lab=vss}
N 20 460 100 460 {lab=clearb}
C {ipin.sym} -120 60 0 0 {name=p1 lab=in}
C {ipin.sym} -120 460 0 0 {name=p2 lab=clear}
C {opin.sym} 1040 60 0 0 {name=p3 lab=out}
C {iopin.sym} -120 640 0 1 {name=p4 lab=vddl}
C {iopin.sym} -120 680 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 90 60 0 0 {name=l5 sig_type=std_logic lab=setb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 210 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -50 0 1 {name=l6 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 340 60 0 1 {name=l7 sig_type=std_logic lab=set}
C {lab_wire.sym} 240 165 0 0 {name=l8 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 270 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 210 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 100 0 1 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 60 0 0 {name=l13 sig_type=std_logic lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 120 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 210 0 1 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -50 0 1 {name=l14 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 700 60 0 1 {name=l15 sig_type=std_logic lab=hold}
C {lab_wire.sym} 600 165 0 0 {name=l16 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 630 120 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 210 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l20 sig_type=std_logic lab=clearb}
C {lab_pin.sym} 860 60 0 0 {name=l21 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M13 l=0.25u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 120 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -50 0 1 {name=l22 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 960 0 0 1 {name=l23 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 940 170 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 120 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 150 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 180 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 40 400 0 1 {name=l28 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 520 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 460 0 1 {name=l31 sig_type=std_logic lab=clearb}
