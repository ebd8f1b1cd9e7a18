v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RECEIVER AND LATCH} -40 -220 0 0 0.3 0.3 {}
T {DRIVER} 620 -220 0 0 0.3 0.3 {}
T {CLEAR INVERTER} -40 300 0 0 0.3 0.3 {}
T {setb = NOT(clearb AND (in OR out))} 200 -100 0 0 0.14 0.14 {}
T {M1 0.5u: vdd-level in on a rail
gate, off while in is high
M2 0.5u: out opens the pull-up
once the latch is set} -200 -130 0 0 0.14 0.14 {}
T {M3 1u: clear pulls setb to
the rail, even with in high} 500 -130 0 0 0.14 0.14 {}
T {M4 M5 M6 6u/0.25u: 4.5 um2 of input
device, so the threshold offset over
the 100 ps input edge stays small;
three draws average the fixed L and W
terms. setb falls in about 25 ps} -200 180 0 0 0.14 0.14 {}
T {M7 0.5u: out holds setb
low after in falls
M8 16u: clear switch in the
stack, wide so that it adds
little to the fall} 380 220 0 0 0.14 0.14 {}
T {M9 to M12 5u/0.3u: four draws
average the fixed L and W terms;
their total drive gives out the edge
of a line stage into the same load
M13 0.3u: clears the line} 810 110 0 0 0.14 0.14 {}
T {M14 1u: clearb settles well
before the first edge} 100 380 0 0 0.14 0.14 {}
N -120 60 40 60 {lab=in}
N 40 0 40 60 {lab=in}
N 40 60 40 120 {lab=in}
N 40 0 80 0 {lab=in}
N 40 120 80 120 {lab=in}
N 80 -100 60 -100 {lab=out}
N 120 -130 120 -150 {lab=vddl}
N 120 -100 140 -100 {lab=vddl}
N 120 -70 120 -50 {lab=pull}
N 120 -50 120 -30 {lab=pull}
N 120 0 140 0 {lab=vddl}
N 120 30 120 60 {lab=setb}
N 120 90 120 60 {lab=setb}
N 120 150 120 180 {lab=arm}
N 120 120 140 120 {lab=vss}
N 200 120 180 120 {lab=in}
N 240 90 240 60 {lab=setb}
N 240 150 240 180 {lab=arm}
N 240 120 260 120 {lab=vss}
N 320 120 300 120 {lab=in}
N 360 90 360 60 {lab=setb}
N 360 150 360 180 {lab=arm}
N 360 120 380 120 {lab=vss}
N 440 120 420 120 {lab=out}
N 480 90 480 60 {lab=setb}
N 480 150 480 180 {lab=arm}
N 480 120 500 120 {lab=vss}
N 440 0 420 0 {lab=clearb}
N 480 -30 480 -50 {lab=vddl}
N 480 0 500 0 {lab=vddl}
N 480 30 480 60 {lab=setb}
N 120 60 240 60 {lab=setb}
N 240 60 360 60 {lab=setb}
N 360 60 480 60 {lab=setb}
N 480 60 550 60 {lab=setb}
N 550 60 640 60 {lab=setb}
N 120 180 180 180 {lab=arm}
N 180 180 240 180 {lab=arm}
N 240 180 300 180 {lab=arm}
N 300 180 360 180 {lab=arm}
N 360 180 480 180 {lab=arm}
N 300 210 300 180 {lab=arm}
N 300 270 300 290 {lab=vss}
N 300 240 320 240 {lab=vss}
N 260 240 240 240 {lab=clearb}
N 640 0 640 60 {lab=setb}
N 640 60 640 120 {lab=setb}
N 640 0 660 0 {lab=setb}
N 640 120 660 120 {lab=setb}
N 660 0 660 -80 {lab=setb}
N 780 0 780 -80 {lab=setb}
N 900 0 900 -80 {lab=setb}
N 1020 0 1020 -80 {lab=setb}
N 660 -80 780 -80 {lab=setb}
N 780 -80 900 -80 {lab=setb}
N 900 -80 1020 -80 {lab=setb}
N 700 -30 700 -50 {lab=vddl}
N 700 0 720 0 {lab=vddl}
N 700 30 700 60 {lab=out}
N 820 -30 820 -50 {lab=vddl}
N 820 0 840 0 {lab=vddl}
N 820 30 820 60 {lab=out}
N 940 -30 940 -50 {lab=vddl}
N 940 0 960 0 {lab=vddl}
N 940 30 940 60 {lab=out}
N 1060 -30 1060 -50 {lab=vddl}
N 1060 0 1080 0 {lab=vddl}
N 1060 30 1060 60 {lab=out}
N 700 90 700 60 {lab=out}
N 700 150 700 170 {lab=vss}
N 700 120 720 120 {lab=vss}
N 700 60 820 60 {lab=out}
N 820 60 940 60 {lab=out}
N 940 60 1060 60 {lab=out}
N 1060 60 1180 60 {lab=out}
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
C {opin.sym} 1180 60 0 0 {name=p3 lab=out}
C {iopin.sym} -120 640 0 1 {name=p4 lab=vddl}
C {iopin.sym} -120 680 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M4 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 120 0 0 {name=M5 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 120 0 0 {name=M6 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=M8 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -100 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -150 0 1 {name=l2 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 140 -100 0 1 {name=l3 sig_type=std_logic lab=vddl}
C {lab_wire.sym} 120 -50 0 0 {name=l4 sig_type=std_logic lab=pull}
C {lab_pin.sym} 140 0 0 1 {name=l5 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 140 120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 120 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l13 sig_type=std_logic lab=clearb}
C {lab_pin.sym} 480 -50 0 1 {name=l14 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 500 0 0 1 {name=l15 sig_type=std_logic lab=vddl}
C {lab_wire.sym} 550 60 0 0 {name=l16 sig_type=std_logic lab=setb}
C {lab_wire.sym} 180 180 0 0 {name=l17 sig_type=std_logic lab=arm}
C {lab_pin.sym} 300 290 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 240 0 0 {name=l20 sig_type=std_logic lab=clearb}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=M9 l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M10 l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M11 l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M12 l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 120 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -50 0 1 {name=l21 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 720 0 0 1 {name=l22 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 820 -50 0 1 {name=l23 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 840 0 0 1 {name=l24 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 940 -50 0 1 {name=l25 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 960 0 0 1 {name=l26 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1060 -50 0 1 {name=l27 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1080 0 0 1 {name=l28 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 700 170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l32 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 40 400 0 1 {name=l33 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 570 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 520 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 460 0 1 {name=l36 sig_type=std_logic lab=clearb}
