v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -400 260 -400 {lab=trim0}
N 260 -460 260 -400 {lab=trim0}
N 260 -400 260 -340 {lab=trim0}
N 260 -460 280 -460 {lab=trim0}
N 260 -340 280 -340 {lab=trim0}
N 320 -430 320 -400 {lab=trim0b}
N 320 -400 320 -370 {lab=trim0b}
N 320 -400 380 -400 {lab=trim0b}
N 320 -490 320 -510 {lab=vdd}
N 320 -460 340 -460 {lab=vdd}
N 320 -310 320 -290 {lab=vss}
N 320 -340 340 -340 {lab=vss}
N 450 -400 510 -400 {lab=trim1}
N 510 -460 510 -400 {lab=trim1}
N 510 -400 510 -340 {lab=trim1}
N 510 -460 530 -460 {lab=trim1}
N 510 -340 530 -340 {lab=trim1}
N 570 -430 570 -400 {lab=trim1b}
N 570 -400 570 -370 {lab=trim1b}
N 570 -400 630 -400 {lab=trim1b}
N 570 -490 570 -510 {lab=vdd}
N 570 -460 590 -460 {lab=vdd}
N 570 -310 570 -290 {lab=vss}
N 570 -340 590 -340 {lab=vss}
N 700 -400 760 -400 {lab=trim2}
N 760 -460 760 -400 {lab=trim2}
N 760 -400 760 -340 {lab=trim2}
N 760 -460 780 -460 {lab=trim2}
N 760 -340 780 -340 {lab=trim2}
N 820 -430 820 -400 {lab=trim2b}
N 820 -400 820 -370 {lab=trim2b}
N 820 -400 880 -400 {lab=trim2b}
N 820 -490 820 -510 {lab=vdd}
N 820 -460 840 -460 {lab=vdd}
N 820 -310 820 -290 {lab=vss}
N 820 -340 840 -340 {lab=vss}
N 950 -400 1010 -400 {lab=trim3}
N 1010 -460 1010 -400 {lab=trim3}
N 1010 -400 1010 -340 {lab=trim3}
N 1010 -460 1030 -460 {lab=trim3}
N 1010 -340 1030 -340 {lab=trim3}
N 1070 -430 1070 -400 {lab=trim3b}
N 1070 -400 1070 -370 {lab=trim3b}
N 1070 -400 1130 -400 {lab=trim3b}
N 1070 -490 1070 -510 {lab=vdd}
N 1070 -460 1090 -460 {lab=vdd}
N 1070 -310 1070 -290 {lab=vss}
N 1070 -340 1090 -340 {lab=vss}
N 0 -120 0 -80 {lab=top}
N 0 -20 0 0 {lab=t0}
N 0 0 0 20 {lab=t0}
N 0 80 0 100 {lab=t1}
N 0 100 0 120 {lab=t1}
N 0 180 0 200 {lab=t2}
N 0 200 0 220 {lab=t2}
N 0 280 0 300 {lab=t3}
N 0 300 0 320 {lab=t3}
N 0 380 0 400 {lab=t4}
N 0 400 0 420 {lab=t4}
N 0 480 0 500 {lab=t5}
N 0 500 0 520 {lab=t5}
N 0 580 0 600 {lab=t6}
N 0 600 0 620 {lab=t6}
N 0 680 0 700 {lab=t7}
N 0 700 0 720 {lab=t7}
N 0 780 0 800 {lab=t8}
N 0 800 0 820 {lab=t8}
N 0 880 0 900 {lab=t9}
N 0 900 0 920 {lab=t9}
N 0 980 0 1000 {lab=t10}
N 0 1000 0 1020 {lab=t10}
N 0 1080 0 1100 {lab=t11}
N 0 1100 0 1120 {lab=t11}
N 0 1180 0 1200 {lab=t12}
N 0 1200 0 1220 {lab=t12}
N 0 1280 0 1300 {lab=t13}
N 0 1300 0 1320 {lab=t13}
N 0 1380 0 1400 {lab=t14}
N 0 1400 0 1420 {lab=t14}
N 0 1480 0 1500 {lab=t15}
N 0 1500 0 1520 {lab=t15}
N 0 1580 0 1600 {lab=vss}
N 0 0 170 0 {lab=t0}
N 0 100 170 100 {lab=t1}
N 0 200 170 200 {lab=t2}
N 0 300 170 300 {lab=t3}
N 0 400 170 400 {lab=t4}
N 0 500 170 500 {lab=t5}
N 0 600 170 600 {lab=t6}
N 0 700 170 700 {lab=t7}
N 0 800 170 800 {lab=t8}
N 0 900 170 900 {lab=t9}
N 0 1000 170 1000 {lab=t10}
N 0 1100 170 1100 {lab=t11}
N 0 1200 170 1200 {lab=t12}
N 0 1300 170 1300 {lab=t13}
N 0 1400 170 1400 {lab=t14}
N 0 1500 170 1500 {lab=t15}
N 230 0 230 100 {lab=a0}
N 230 200 230 300 {lab=a1}
N 230 400 230 500 {lab=a2}
N 230 600 230 700 {lab=a3}
N 230 800 230 900 {lab=a4}
N 230 1000 230 1100 {lab=a5}
N 230 1200 230 1300 {lab=a6}
N 230 1400 230 1500 {lab=a7}
N 230 0 370 0 {lab=a0}
N 230 200 370 200 {lab=a1}
N 230 400 370 400 {lab=a2}
N 230 600 370 600 {lab=a3}
N 230 800 370 800 {lab=a4}
N 230 1000 370 1000 {lab=a5}
N 230 1200 370 1200 {lab=a6}
N 230 1400 370 1400 {lab=a7}
N 430 0 430 200 {lab=b0}
N 430 400 430 600 {lab=b1}
N 430 800 430 1000 {lab=b2}
N 430 1200 430 1400 {lab=b3}
N 430 0 570 0 {lab=b0}
N 430 400 570 400 {lab=b1}
N 430 800 570 800 {lab=b2}
N 430 1200 570 1200 {lab=b3}
N 630 0 630 400 {lab=c0}
N 630 800 630 1200 {lab=c1}
N 630 0 770 0 {lab=c0}
N 630 800 770 800 {lab=c1}
N 830 0 830 800 {lab=tap}
N 830 0 900 0 {lab=tap}
C {iopin.sym} 0 -120 3 0 {name=p1 lab=top}
C {iopin.sym} -200 1700 0 1 {name=p2 lab=vss}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=trim0}
C {ipin.sym} 450 -400 0 0 {name=p4 lab=trim1}
C {ipin.sym} 700 -400 0 0 {name=p5 lab=trim2}
C {ipin.sym} 950 -400 0 0 {name=p6 lab=trim3}
C {opin.sym} 900 0 0 0 {name=p7 lab=tap}
C {iopin.sym} -200 1660 0 1 {name=p8 lab=vdd}
T {complements at vdd levels} 200 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -460 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -290 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -340 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -400 0 1 {name=l5 sig_type=std_logic lab=trim0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -460 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -340 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -510 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 590 -460 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -290 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 -400 0 1 {name=l10 sig_type=std_logic lab=trim1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -460 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -460 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -290 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -400 0 1 {name=l15 sig_type=std_logic lab=trim2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -460 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -340 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -510 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 -460 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 -290 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 -340 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 -400 0 1 {name=l20 sig_type=std_logic lab=trim3b}
T {string: 200 kohm, 5 uA from a 1.0 V rail;
rppd at w = 1u, R = 70 ohm + 258.4 ohm x l/um} -520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R1 w=1e-6 l=50.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {13.0 k: 6.5% of the rail, 65 mV} -280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R2 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.467 k a code: 1.733% of the rail, 17.33 mV} -400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R3 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R4 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R5 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R6 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=R7 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=R8 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R9 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R10 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=R11 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=R12 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R13 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=R14 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R15 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1450 0 0 {name=R16 w=1e-6 l=13.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1550 0 0 {name=R17 w=1e-6 l=56.88e-6 model=rppd body=vss spiceprefix=X b=8 m=1}
T {135 k: the rest, 67.5%;
nine legs with eight bends} -300 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1600 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l22 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 100 0 0 {name=l23 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 200 0 0 {name=l24 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 300 0 0 {name=l25 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 400 0 0 {name=l26 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 500 0 0 {name=l27 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 600 0 0 {name=l28 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 700 0 0 {name=l29 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 800 0 0 {name=l30 sig_type=std_logic lab=t8}
C {lab_pin.sym} 0 900 0 0 {name=l31 sig_type=std_logic lab=t9}
C {lab_pin.sym} 0 1000 0 0 {name=l32 sig_type=std_logic lab=t10}
C {lab_pin.sym} 0 1100 0 0 {name=l33 sig_type=std_logic lab=t11}
C {lab_pin.sym} 0 1200 0 0 {name=l34 sig_type=std_logic lab=t12}
C {lab_pin.sym} 0 1300 0 0 {name=l35 sig_type=std_logic lab=t13}
C {lab_pin.sym} 0 1400 0 0 {name=l36 sig_type=std_logic lab=t14}
C {lab_pin.sym} 0 1500 0 0 {name=l37 sig_type=std_logic lab=t15}
T {PMOS switches: taps sit 0.67 to 0.94 V, so a
grounded gate gives Vsg of 0.67 V or more; wells on top.
The tap feeds only a gate, so small devices do} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 3 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 3 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 3 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 3 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 3 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 3 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 3 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 3 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 3 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 920 3 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1020 3 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 3 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1220 3 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 3 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 3 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 3 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 40 1 0 {name=l38 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 140 1 0 {name=l39 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 240 1 0 {name=l40 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 340 1 0 {name=l41 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 440 1 0 {name=l42 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 540 1 0 {name=l43 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 640 1 0 {name=l44 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 740 1 0 {name=l45 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 840 1 0 {name=l46 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 940 1 0 {name=l47 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 1040 1 0 {name=l48 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 1140 1 0 {name=l49 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 1240 1 0 {name=l50 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 1340 1 0 {name=l51 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 1440 1 0 {name=l52 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 1540 1 0 {name=l53 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 200 0 3 1 {name=l54 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 100 3 1 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 200 3 1 {name=l56 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 300 3 1 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 400 3 1 {name=l58 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 500 3 1 {name=l59 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 600 3 1 {name=l60 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 700 3 1 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 800 3 1 {name=l62 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 900 3 1 {name=l63 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1000 3 1 {name=l64 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1100 3 1 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1200 3 1 {name=l66 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1300 3 1 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1400 3 1 {name=l68 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 1500 3 1 {name=l69 sig_type=std_logic lab=top}
C {lab_pin.sym} 230 100 0 1 {name=l70 sig_type=std_logic lab=a0}
C {lab_pin.sym} 230 300 0 1 {name=l71 sig_type=std_logic lab=a1}
C {lab_pin.sym} 230 500 0 1 {name=l72 sig_type=std_logic lab=a2}
C {lab_pin.sym} 230 700 0 1 {name=l73 sig_type=std_logic lab=a3}
C {lab_pin.sym} 230 900 0 1 {name=l74 sig_type=std_logic lab=a4}
C {lab_pin.sym} 230 1100 0 1 {name=l75 sig_type=std_logic lab=a5}
C {lab_pin.sym} 230 1300 0 1 {name=l76 sig_type=std_logic lab=a6}
C {lab_pin.sym} 230 1500 0 1 {name=l77 sig_type=std_logic lab=a7}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 3 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 3 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 3 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 3 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 820 3 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 3 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1220 3 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1420 3 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 40 1 0 {name=l78 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 400 240 1 0 {name=l79 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 400 440 1 0 {name=l80 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 400 640 1 0 {name=l81 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 400 840 1 0 {name=l82 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 400 1040 1 0 {name=l83 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 400 1240 1 0 {name=l84 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 400 1440 1 0 {name=l85 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 400 0 3 1 {name=l86 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 200 3 1 {name=l87 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 400 3 1 {name=l88 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 600 3 1 {name=l89 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 800 3 1 {name=l90 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 1000 3 1 {name=l91 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 1200 3 1 {name=l92 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 1400 3 1 {name=l93 sig_type=std_logic lab=top}
C {lab_pin.sym} 430 200 0 1 {name=l94 sig_type=std_logic lab=b0}
C {lab_pin.sym} 430 600 0 1 {name=l95 sig_type=std_logic lab=b1}
C {lab_pin.sym} 430 1000 0 1 {name=l96 sig_type=std_logic lab=b2}
C {lab_pin.sym} 430 1400 0 1 {name=l97 sig_type=std_logic lab=b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 3 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 3 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 820 3 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 3 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 40 1 0 {name=l98 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 600 440 1 0 {name=l99 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 600 840 1 0 {name=l100 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 600 1240 1 0 {name=l101 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 600 0 3 1 {name=l102 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 400 3 1 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 800 3 1 {name=l104 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 1200 3 1 {name=l105 sig_type=std_logic lab=top}
C {lab_pin.sym} 630 400 0 1 {name=l106 sig_type=std_logic lab=c0}
C {lab_pin.sym} 630 1200 0 1 {name=l107 sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 3 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 820 3 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 40 1 0 {name=l108 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 800 840 1 0 {name=l109 sig_type=std_logic lab=trim3b}
C {lab_pin.sym} 800 0 3 1 {name=l110 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 800 3 1 {name=l111 sig_type=std_logic lab=top}
