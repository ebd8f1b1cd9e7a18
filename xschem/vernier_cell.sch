v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FAST STAGE} -20 -530 0 0 0.3 0.3 {}
T {TAP BUFFER} 320 -530 0 0 0.3 0.3 {}
T {ARBITER} 660 -530 0 0 0.3 0.3 {}
T {SLOW STAGE} -20 710 0 0 0.3 0.3 {}
T {TAP BUFFER} 320 710 0 0 0.3 0.3 {}
T {M1 0.3u: reset pull-up only
M2, M41 7.5u/0.25u: fast fall of the
inner node. Its threshold spread over the
line's edge sets much of the pair, so the
gate area is 3.75 um2, drawn as two
devices to average the length spread} -60 -490 0 0 0.14 0.14 {}
T {M3, M29, M31 9u/0.25u: about twice the
slow pull-up, same L, so the step is a fixed
share of the stage delay. Three devices,
because the fixed length spread of each one
sets most of its mismatch and three draws
average it
M4 0.3u: reset pull-down only} 120 -490 0 0 0.14 0.14 {}
T {M6, M33, M34 3u/0.25u: the tap's fall,
drawn as three to average the fixed length
spread. Their threshold spread over the
line's edge does not average, so the gate
area grows with the line's drive to 2.25 um2
M7, M35, M36 4u/0.25u: fast edge into the
arbiter, three for the same reason
M5, M8 0.5u: reset devices
Same on both lines, so the stage
outputs see equal loads} 330 -490 0 0 0.14 0.14 {}
T {M19, M23 8u/0.25u: the input NMOS set
most of the offset, so they take the area.
M17, M21 0.5u: a weak input PMOS lets the
input NMOS decide sooner
M20, M24 6u and M18, M22 3u: wider cross
NMOS load na and nb and slow the race} 670 -490 0 0 0.14 0.14 {}
T {nb = NAND(stop_tap, na)} 660 280 0 0 0.14 0.14 {}
T {M9 0.3u: reset pull-up only
M10, M42 7.5u/0.25u: as M2, M41} -60 1440 0 0 0.14 0.14 {}
T {M11, M30, M32 4.25u/0.25u in nwell: the
body-biased pull-up carries the slow
delay; L 0.25u for trim gain, three
devices as M3. Width set on the
extracted core for code 7 at tt
M12 0.3u: reset pull-down only} 120 1440 0 0 0.14 0.14 {}
T {na = NAND(start_tap, nb)} 660 1280 0 0 0.14 0.14 {}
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
N 260 -90 260 -210 {lab=fout}
N 260 -210 260 -330 {lab=fout}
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
N 430 60 430 210 {lab=stop_buffer}
N 430 210 430 330 {lab=stop_buffer}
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
N 600 60 600 -90 {lab=stop_tap}
N 600 -90 600 -210 {lab=stop_tap}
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
N -120 1060 -40 1060 {lab=sin}
N 20 970 20 950 {lab=vddl}
N 20 1000 40 1000 {lab=nwell}
N 20 1030 20 1060 {lab=sm}
N 20 1060 20 1090 {lab=sm}
N -20 1000 -40 1000 {lab=sin}
N -40 1000 -40 1060 {lab=sin}
N -40 1060 -40 1120 {lab=sin}
N -40 1120 -20 1120 {lab=sin}
N 20 1150 20 1170 {lab=vss}
N 20 1120 40 1120 {lab=vss}
N 20 1060 70 1060 {lab=sm}
N 70 1060 120 1060 {lab=sm}
N 180 970 180 950 {lab=vddl}
N 180 1000 200 1000 {lab=nwell}
N 180 1030 180 1060 {lab=sout}
N 180 1060 180 1090 {lab=sout}
N 140 1000 120 1000 {lab=sm}
N 120 880 120 1000 {lab=sm}
N 120 880 140 880 {lab=sm}
N 180 850 180 830 {lab=vddl}
N 180 880 200 880 {lab=nwell}
N 180 910 260 910 {lab=sout}
N 120 1000 120 1060 {lab=sm}
N 120 1060 120 1120 {lab=sm}
N 120 1120 140 1120 {lab=sm}
N 180 1150 180 1170 {lab=vss}
N 180 1120 200 1120 {lab=vss}
N 180 1060 260 1060 {lab=sout}
N 260 1060 260 910 {lab=sout}
N 260 910 260 790 {lab=sout}
N 260 790 260 700 {lab=sout}
N 260 1060 290 1060 {lab=sout}
N 290 1060 320 1060 {lab=sout}
N 380 970 380 950 {lab=vddl}
N 380 1000 400 1000 {lab=vddl}
N 380 1030 380 1060 {lab=start_buffer}
N 380 1060 380 1090 {lab=start_buffer}
N 340 1000 320 1000 {lab=sout}
N 320 1000 320 1060 {lab=sout}
N 320 1060 320 1120 {lab=sout}
N 320 1120 340 1120 {lab=sout}
N 380 1150 380 1170 {lab=vss}
N 380 1120 400 1120 {lab=vss}
N 380 1060 430 1060 {lab=start_buffer}
N 430 1060 480 1060 {lab=start_buffer}
N 430 1060 430 1210 {lab=start_buffer}
N 430 1210 430 1330 {lab=start_buffer}
N 540 970 540 950 {lab=vddl}
N 540 1000 560 1000 {lab=vddl}
N 540 1030 540 1060 {lab=start_tap}
N 540 1060 540 1090 {lab=start_tap}
N 500 1000 480 1000 {lab=start_buffer}
N 480 1000 480 1060 {lab=start_buffer}
N 480 1060 480 1120 {lab=start_buffer}
N 480 1120 500 1120 {lab=start_buffer}
N 540 1150 540 1170 {lab=vss}
N 540 1120 560 1120 {lab=vss}
N 540 1060 600 1060 {lab=start_tap}
N 600 1060 660 1060 {lab=start_tap}
N 600 1060 600 910 {lab=start_tap}
N 600 910 600 790 {lab=start_tap}
N 680 1000 660 1000 {lab=start_tap}
N 660 1000 660 1060 {lab=start_tap}
N 660 1060 660 1120 {lab=start_tap}
N 660 1120 700 1120 {lab=start_tap}
N 720 970 740 970 {lab=vddl}
N 740 970 800 970 {lab=vddl}
N 740 970 740 950 {lab=vddl}
N 720 1000 740 1000 {lab=vddl}
N 740 1000 800 1000 {lab=vddl}
N 740 1000 740 970 {lab=vddl}
N 720 1030 720 1060 {lab=na}
N 800 1030 800 1060 {lab=na}
N 720 1060 740 1060 {lab=na}
N 740 1060 800 1060 {lab=na}
N 740 1060 740 1090 {lab=na}
N 800 1060 840 1060 {lab=na}
N 740 1150 740 1165 {lab=start_stack}
N 740 1165 740 1180 {lab=start_stack}
N 740 1120 770 1120 {lab=vss}
N 740 1210 710 1210 {lab=vss}
N 740 1240 740 1260 {lab=vss}
N 840 1000 900 1000 {lab=nb}
N 900 1000 900 1100 {lab=nb}
N 900 1100 900 1210 {lab=nb}
N 900 1210 780 1210 {lab=nb}
N 940 1060 960 1060 {lab=na}
N 1020 970 1020 950 {lab=vddl}
N 1020 1000 1040 1000 {lab=vddl}
N 1020 1030 1020 1060 {lab=q}
N 1020 1060 1020 1090 {lab=q}
N 980 1000 960 1000 {lab=na}
N 960 1000 960 1060 {lab=na}
N 960 1060 960 1120 {lab=na}
N 960 1120 980 1120 {lab=na}
N 1020 1150 1020 1170 {lab=vss}
N 1020 1120 1040 1120 {lab=vss}
N 1020 1060 1100 1060 {lab=q}
N 180 -270 180 -290 {lab=vddl}
N 180 -240 200 -240 {lab=vddl}
N 120 -240 120 -120 {lab=fm}
N 120 -240 140 -240 {lab=fm}
N 180 -210 260 -210 {lab=fout}
N 180 730 180 710 {lab=vddl}
N 180 760 200 760 {lab=nwell}
N 120 760 120 880 {lab=sm}
N 120 760 140 760 {lab=sm}
N 180 790 260 790 {lab=sout}
N 380 270 380 290 {lab=vss}
N 380 240 400 240 {lab=vss}
N 320 120 320 240 {lab=fout}
N 320 240 340 240 {lab=fout}
N 380 210 430 210 {lab=stop_buffer}
N 380 390 380 410 {lab=vss}
N 380 360 400 360 {lab=vss}
N 320 240 320 360 {lab=fout}
N 320 360 340 360 {lab=fout}
N 380 330 430 330 {lab=stop_buffer}
N 540 -150 540 -170 {lab=vddl}
N 540 -120 560 -120 {lab=vddl}
N 480 0 480 -120 {lab=stop_buffer}
N 480 -120 500 -120 {lab=stop_buffer}
N 540 -90 600 -90 {lab=stop_tap}
N 540 -270 540 -290 {lab=vddl}
N 540 -240 560 -240 {lab=vddl}
N 480 -120 480 -240 {lab=stop_buffer}
N 480 -240 500 -240 {lab=stop_buffer}
N 540 -210 600 -210 {lab=stop_tap}
N 380 1270 380 1290 {lab=vss}
N 380 1240 400 1240 {lab=vss}
N 320 1120 320 1240 {lab=sout}
N 320 1240 340 1240 {lab=sout}
N 380 1210 430 1210 {lab=start_buffer}
N 380 1390 380 1410 {lab=vss}
N 380 1360 400 1360 {lab=vss}
N 320 1240 320 1360 {lab=sout}
N 320 1360 340 1360 {lab=sout}
N 380 1330 430 1330 {lab=start_buffer}
N 540 850 540 830 {lab=vddl}
N 540 880 560 880 {lab=vddl}
N 480 1000 480 880 {lab=start_buffer}
N 480 880 500 880 {lab=start_buffer}
N 540 910 600 910 {lab=start_tap}
N 540 730 540 710 {lab=vddl}
N 540 760 560 760 {lab=vddl}
N 480 880 480 760 {lab=start_buffer}
N 480 760 500 760 {lab=start_buffer}
N 540 790 600 790 {lab=start_tap}
N -40 120 -40 240 {lab=fin}
N -40 240 -20 240 {lab=fin}
N 20 210 70 210 {lab=fm}
N 70 60 70 210 {lab=fm}
N 20 270 20 290 {lab=vss}
N 20 240 40 240 {lab=vss}
N -40 1120 -40 1240 {lab=sin}
N -40 1240 -20 1240 {lab=sin}
N 20 1210 70 1210 {lab=sm}
N 70 1060 70 1210 {lab=sm}
N 20 1270 20 1290 {lab=vss}
N 20 1240 40 1240 {lab=vss}
C {ipin.sym} -120 60 0 0 {name=p1 lab=fin}
C {opin.sym} 260 -330 3 0 {name=p2 lab=fout}
C {ipin.sym} -120 1060 0 0 {name=p3 lab=sin}
C {opin.sym} 260 700 3 0 {name=p4 lab=sout}
C {opin.sym} 1100 1060 0 0 {name=p5 lab=q}
C {opin.sym} 1100 60 0 0 {name=p6 lab=qb}
C {iopin.sym} -120 1320 0 1 {name=p7 lab=vddl}
C {iopin.sym} -120 1360 0 1 {name=p8 lab=nwell}
C {iopin.sym} -120 1400 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.25u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=M6 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l11 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 400 0 0 1 {name=l12 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 170 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 430 60 0 0 {name=l15 sig_type=std_logic lab=stop_buffer}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M7 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M8 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -50 0 1 {name=l16 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 0 0 1 {name=l17 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 540 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 60 0 0 {name=l20 sig_type=std_logic lab=stop_tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M17 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 1 {name=M18 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=M19 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M10 l=0.25u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l35 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 40 1000 0 1 {name=l36 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 20 1170 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 70 1060 0 0 {name=l39 sig_type=std_logic lab=sm}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=M11 l=0.25u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 880 0 0 {name=M30 l=0.25u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 830 0 1 {name=l71 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 880 0 1 {name=l72 sig_type=std_logic lab=nwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1120 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 950 0 1 {name=l40 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 1000 0 1 {name=l41 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 180 1170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1120 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=M13 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1120 0 0 {name=M14 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 950 0 1 {name=l45 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 400 1000 0 1 {name=l46 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 380 1170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1120 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_wire.sym} 430 1060 0 0 {name=l49 sig_type=std_logic lab=start_buffer}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M15 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M16 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l50 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 1000 0 1 {name=l51 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 540 1170 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 1060 0 0 {name=l54 sig_type=std_logic lab=start_tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=M21 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1000 0 1 {name=M22 l=0.25u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=M23 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1210 0 1 {name=M24 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l55 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 840 1060 0 1 {name=l56 sig_type=std_logic lab=na}
C {lab_wire.sym} 740 1165 0 0 {name=l57 sig_type=std_logic lab=start_stack}
C {lab_pin.sym} 770 1120 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 1210 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1260 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1100 0 1 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 1060 0 0 {name=l62 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1120 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l63 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1040 1000 0 1 {name=l64 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1020 1170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1120 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=M31 l=0.25u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -290 0 1 {name=l81 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 -240 0 1 {name=l82 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 760 0 0 {name=M32 l=0.25u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 710 0 1 {name=l83 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 200 760 0 1 {name=l84 sig_type=std_logic lab=nwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=M33 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 240 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=M34 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 360 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 0 {name=M35 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 1 {name=l89 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 -120 0 1 {name=l90 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -240 0 0 {name=M36 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -290 0 1 {name=l91 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 -240 0 1 {name=l92 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1240 0 0 {name=M37 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1240 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1360 0 0 {name=M38 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1410 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1360 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M39 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l97 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 880 0 1 {name=l98 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 760 0 0 {name=M40 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 1 {name=l99 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 560 760 0 1 {name=l100 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M41 l=0.25u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 240 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=M42 l=0.25u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1240 0 1 {name=l123 sig_type=std_logic lab=vss}
