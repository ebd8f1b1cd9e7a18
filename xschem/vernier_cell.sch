v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FAST STAGE} -20 -330 0 0 0.3 0.3 {}
T {TAP BUFFER} 320 -330 0 0 0.3 0.3 {}
T {ARBITER} 660 -330 0 0 0.3 0.3 {}
T {SLOW STAGE} -20 230 0 0 0.3 0.3 {}
T {TAP BUFFER} 320 230 0 0 0.3 0.3 {}
T {M1 0.3u: reset pull-up only
M2 10u/0.25u: fast fall of the inner
node. 2.5 um2 at L 0.25u keeps its
threshold and length spread small
against the slow edge of the line} -60 -290 0 0 0.14 0.14 {}
T {M3, M29 9u/0.25u: about twice the slow
pull-up, same L, so the step is a fixed share
of the stage delay. Two devices, because the
fixed length spread of each one sets most of
its mismatch and two draws halve it
M4 0.3u: reset pull-down only} 120 -290 0 0 0.14 0.14 {}
T {M6 6u/0.25u: its threshold spread over
the line's edge sets the tap; 1.5 um2
M7 12u/0.25u: fast edge into the arbiter
M5, M8 0.5u: reset devices
Same on both lines, so the stage
outputs see equal loads} 330 -290 0 0 0.14 0.14 {}
T {NMOS 6u/0.25u, PMOS 3u/0.25u: the short
L keeps the race between na and nb
fast, and 1.5 um2 NMOS keep their
threshold spread small} 670 -290 0 0 0.14 0.14 {}
T {nb = NAND(stop_tap, na)} 660 280 0 0 0.14 0.14 {}
T {M9 0.3u: reset pull-up only
M10 10u/0.25u: as M2} -60 600 0 0 0.14 0.14 {}
T {M11, M30 4.3u/0.25u in nwell: the
body-biased pull-up carries the slow
delay; L 0.25u for trim gain, two
devices as M3 and M29. Width set on
the extracted array for code 8 at tt
M12 0.3u: reset pull-down only} 120 600 0 0 0.14 0.14 {}
T {na = NAND(start_tap, nb)} 660 680 0 0 0.14 0.14 {}
T {q: start reached the cell first} 960 -130 0 0 0.14 0.14 {}
N -120 60 -40 60 {lab=fin}
N 20 -30 20 -50 {lab=vddl}
N 20 0 40 0 {lab=vddl}
N 20 30 20 60 {lab=fm}
N 20 60 20 90 {lab=fm}
N -20 0 -40 0 {lab=fin}
N -40 0 -40 60 {lab=fin}
N -40 60 -40 120 {lab=fin}
N -40 120 -20 120 {lab=fin}
N 20 150 20 170 {lab=vss}
N 20 120 40 120 {lab=vss}
N 20 60 70 60 {lab=fm}
N 70 60 120 60 {lab=fm}
N 180 -30 180 -50 {lab=vddl}
N 180 0 200 0 {lab=vddl}
N 180 30 180 60 {lab=fout}
N 180 60 180 90 {lab=fout}
N 140 0 120 0 {lab=fm}
N 120 -120 120 0 {lab=fm}
N 120 -120 140 -120 {lab=fm}
N 180 -150 180 -170 {lab=vddl}
N 180 -120 200 -120 {lab=vddl}
N 180 -90 260 -90 {lab=fout}
N 120 0 120 60 {lab=fm}
N 120 60 120 120 {lab=fm}
N 120 120 140 120 {lab=fm}
N 180 150 180 170 {lab=vss}
N 180 120 200 120 {lab=vss}
N 180 60 260 60 {lab=fout}
N 260 60 260 -90 {lab=fout}
N 260 -90 260 -330 {lab=fout}
N 260 60 290 60 {lab=fout}
N 290 60 320 60 {lab=fout}
N 380 -30 380 -50 {lab=vddl}
N 380 0 400 0 {lab=vddl}
N 380 30 380 60 {lab=stop_buffer}
N 380 60 380 90 {lab=stop_buffer}
N 340 0 320 0 {lab=fout}
N 320 0 320 60 {lab=fout}
N 320 60 320 120 {lab=fout}
N 320 120 340 120 {lab=fout}
N 380 150 380 170 {lab=vss}
N 380 120 400 120 {lab=vss}
N 380 60 430 60 {lab=stop_buffer}
N 430 60 480 60 {lab=stop_buffer}
N 540 -30 540 -50 {lab=vddl}
N 540 0 560 0 {lab=vddl}
N 540 30 540 60 {lab=stop_tap}
N 540 60 540 90 {lab=stop_tap}
N 500 0 480 0 {lab=stop_buffer}
N 480 0 480 60 {lab=stop_buffer}
N 480 60 480 120 {lab=stop_buffer}
N 480 120 500 120 {lab=stop_buffer}
N 540 150 540 170 {lab=vss}
N 540 120 560 120 {lab=vss}
N 540 60 600 60 {lab=stop_tap}
N 600 60 660 60 {lab=stop_tap}
N 680 0 660 0 {lab=stop_tap}
N 660 0 660 60 {lab=stop_tap}
N 660 60 660 120 {lab=stop_tap}
N 660 120 700 120 {lab=stop_tap}
N 720 -30 740 -30 {lab=vddl}
N 740 -30 800 -30 {lab=vddl}
N 740 -30 740 -50 {lab=vddl}
N 720 0 740 0 {lab=vddl}
N 740 0 800 0 {lab=vddl}
N 740 0 740 -30 {lab=vddl}
N 720 30 720 60 {lab=nb}
N 800 30 800 60 {lab=nb}
N 720 60 740 60 {lab=nb}
N 740 60 800 60 {lab=nb}
N 740 60 740 90 {lab=nb}
N 800 60 840 60 {lab=nb}
N 740 150 740 165 {lab=stop_stack}
N 740 165 740 180 {lab=stop_stack}
N 740 120 770 120 {lab=vss}
N 740 210 710 210 {lab=vss}
N 740 240 740 260 {lab=vss}
N 840 0 900 0 {lab=na}
N 900 0 900 100 {lab=na}
N 900 100 900 210 {lab=na}
N 900 210 780 210 {lab=na}
N 940 60 960 60 {lab=nb}
N 1020 -30 1020 -50 {lab=vddl}
N 1020 0 1040 0 {lab=vddl}
N 1020 30 1020 60 {lab=qb}
N 1020 60 1020 90 {lab=qb}
N 980 0 960 0 {lab=nb}
N 960 0 960 60 {lab=nb}
N 960 60 960 120 {lab=nb}
N 960 120 980 120 {lab=nb}
N 1020 150 1020 170 {lab=vss}
N 1020 120 1040 120 {lab=vss}
N 1020 60 1100 60 {lab=qb}
N -120 460 -40 460 {lab=sin}
N 20 370 20 350 {lab=vddl}
N 20 400 40 400 {lab=nwell}
N 20 430 20 460 {lab=sm}
N 20 460 20 490 {lab=sm}
N -20 400 -40 400 {lab=sin}
N -40 400 -40 460 {lab=sin}
N -40 460 -40 520 {lab=sin}
N -40 520 -20 520 {lab=sin}
N 20 550 20 570 {lab=vss}
N 20 520 40 520 {lab=vss}
N 20 460 70 460 {lab=sm}
N 70 460 120 460 {lab=sm}
N 180 370 180 350 {lab=vddl}
N 180 400 200 400 {lab=nwell}
N 180 430 180 460 {lab=sout}
N 180 460 180 490 {lab=sout}
N 140 400 120 400 {lab=sm}
N 120 280 120 400 {lab=sm}
N 120 280 140 280 {lab=sm}
N 180 250 180 230 {lab=vddl}
N 180 280 200 280 {lab=nwell}
N 180 310 260 310 {lab=sout}
N 120 400 120 460 {lab=sm}
N 120 460 120 520 {lab=sm}
N 120 520 140 520 {lab=sm}
N 180 550 180 570 {lab=vss}
N 180 520 200 520 {lab=vss}
N 180 460 260 460 {lab=sout}
N 260 460 260 310 {lab=sout}
N 260 310 260 220 {lab=sout}
N 260 460 290 460 {lab=sout}
N 290 460 320 460 {lab=sout}
N 380 370 380 350 {lab=vddl}
N 380 400 400 400 {lab=vddl}
N 380 430 380 460 {lab=start_buffer}
N 380 460 380 490 {lab=start_buffer}
N 340 400 320 400 {lab=sout}
N 320 400 320 460 {lab=sout}
N 320 460 320 520 {lab=sout}
N 320 520 340 520 {lab=sout}
N 380 550 380 570 {lab=vss}
N 380 520 400 520 {lab=vss}
N 380 460 430 460 {lab=start_buffer}
N 430 460 480 460 {lab=start_buffer}
N 540 370 540 350 {lab=vddl}
N 540 400 560 400 {lab=vddl}
N 540 430 540 460 {lab=start_tap}
N 540 460 540 490 {lab=start_tap}
N 500 400 480 400 {lab=start_buffer}
N 480 400 480 460 {lab=start_buffer}
N 480 460 480 520 {lab=start_buffer}
N 480 520 500 520 {lab=start_buffer}
N 540 550 540 570 {lab=vss}
N 540 520 560 520 {lab=vss}
N 540 460 600 460 {lab=start_tap}
N 600 460 660 460 {lab=start_tap}
N 680 400 660 400 {lab=start_tap}
N 660 400 660 460 {lab=start_tap}
N 660 460 660 520 {lab=start_tap}
N 660 520 700 520 {lab=start_tap}
N 720 370 740 370 {lab=vddl}
N 740 370 800 370 {lab=vddl}
N 740 370 740 350 {lab=vddl}
N 720 400 740 400 {lab=vddl}
N 740 400 800 400 {lab=vddl}
N 740 400 740 370 {lab=vddl}
N 720 430 720 460 {lab=na}
N 800 430 800 460 {lab=na}
N 720 460 740 460 {lab=na}
N 740 460 800 460 {lab=na}
N 740 460 740 490 {lab=na}
N 800 460 840 460 {lab=na}
N 740 550 740 565 {lab=start_stack}
N 740 565 740 580 {lab=start_stack}
N 740 520 770 520 {lab=vss}
N 740 610 710 610 {lab=vss}
N 740 640 740 660 {lab=vss}
N 840 400 900 400 {lab=nb}
N 900 400 900 500 {lab=nb}
N 900 500 900 610 {lab=nb}
N 900 610 780 610 {lab=nb}
N 940 460 960 460 {lab=na}
N 1020 370 1020 350 {lab=vddl}
N 1020 400 1040 400 {lab=vddl}
N 1020 430 1020 460 {lab=q}
N 1020 460 1020 490 {lab=q}
N 980 400 960 400 {lab=na}
N 960 400 960 460 {lab=na}
N 960 460 960 520 {lab=na}
N 960 520 980 520 {lab=na}
N 1020 550 1020 570 {lab=vss}
N 1020 520 1040 520 {lab=vss}
N 1020 460 1100 460 {lab=q}
C {ipin.sym} -120 60 0 0 {name=p1 lab=fin}
C {opin.sym} 260 -330 3 0 {name=p2 lab=fout}
C {ipin.sym} -120 460 0 0 {name=p3 lab=sin}
C {opin.sym} 260 220 3 0 {name=p4 lab=sout}
C {opin.sym} 1100 460 0 0 {name=p5 lab=q}
C {opin.sym} 1100 60 0 0 {name=p6 lab=qb}
C {iopin.sym} -120 720 0 1 {name=p7 lab=vddl}
C {iopin.sym} -120 760 0 1 {name=p8 lab=nwell}
C {iopin.sym} -120 800 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 70 60 0 0 {name=l5 sig_type=std_logic lab=fm}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M3 l=0.25u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=M29 l=0.25u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -170 0 1 {name=l69 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 -120 0 1 {name=l70 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 120 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 1 {name=l6 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 0 0 1 {name=l7 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 180 170 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M5 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=M6 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l11 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 400 0 0 1 {name=l12 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 170 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 430 60 0 0 {name=l15 sig_type=std_logic lab=stop_buffer}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M7 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M8 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -50 0 1 {name=l16 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 0 0 1 {name=l17 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 540 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 60 0 0 {name=l20 sig_type=std_logic lab=stop_tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M17 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 1 {name=M18 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=M19 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 210 0 1 {name=M20 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -50 0 1 {name=l21 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 840 60 0 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_wire.sym} 740 165 0 0 {name=l23 sig_type=std_logic lab=stop_stack}
C {lab_pin.sym} 770 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 210 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 100 0 1 {name=l27 sig_type=std_logic lab=na}
C {lab_pin.sym} 940 60 0 0 {name=l28 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 1 {name=l29 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1040 0 0 1 {name=l30 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1020 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M10 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 40 400 0 1 {name=l36 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 520 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 70 460 0 0 {name=l39 sig_type=std_logic lab=sm}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=M11 l=0.25u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 280 0 0 {name=M30 l=0.25u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l71 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 280 0 1 {name=l72 sig_type=std_logic lab=nwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 1 {name=l40 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 400 0 1 {name=l41 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 180 570 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 520 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=M13 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M14 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l45 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 400 400 0 1 {name=l46 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_wire.sym} 430 460 0 0 {name=l49 sig_type=std_logic lab=start_buffer}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M15 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M16 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l50 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 400 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 540 570 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 520 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 460 0 0 {name=l54 sig_type=std_logic lab=start_tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M21 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 1 {name=M22 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M23 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 610 0 1 {name=M24 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l55 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 840 460 0 1 {name=l56 sig_type=std_logic lab=na}
C {lab_wire.sym} 740 565 0 0 {name=l57 sig_type=std_logic lab=start_stack}
C {lab_pin.sym} 770 520 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 610 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 500 0 1 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 460 0 0 {name=l62 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l63 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1040 400 0 1 {name=l64 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1020 570 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 520 0 1 {name=l66 sig_type=std_logic lab=vss}
