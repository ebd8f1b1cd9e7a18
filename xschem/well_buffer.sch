v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -50 220 -80 {lab=vdd}
N 220 -20 240 -20 {lab=vdd}
N 500 -50 500 -80 {lab=vdd}
N 500 -20 520 -20 {lab=vdd}
N 220 10 220 40 {lab=d1}
N 220 40 220 70 {lab=d1}
N 180 -20 180 40 {lab=d1}
N 180 40 220 40 {lab=d1}
N 220 40 460 40 {lab=d1}
N 460 40 460 -20 {lab=d1}
N 100 100 180 100 {lab=in}
N 220 100 240 100 {lab=vss}
N 400 100 460 100 {lab=fb}
N 500 100 520 100 {lab=vss}
N 220 130 360 130 {lab=tail}
N 360 130 500 130 {lab=tail}
N 360 130 360 170 {lab=tail}
N 240 200 320 200 {lab=nbias}
N 360 200 380 200 {lab=vss}
N 360 230 360 260 {lab=vss}
N 500 10 500 40 {lab=out}
N 500 40 500 70 {lab=out}
N 500 40 620 40 {lab=out}
N 620 -30 620 40 {lab=out}
N 620 40 700 40 {lab=out}
N 700 40 700 70 {lab=out}
N 700 40 780 40 {lab=out}
N 780 40 780 70 {lab=out}
N 780 40 860 40 {lab=out}
N 540 -60 580 -60 {lab=en}
N 620 -90 620 -110 {lab=rail}
N 620 -60 640 -60 {lab=vdd}
N 700 130 700 160 {lab=rail}
N 700 160 780 160 {lab=rail}
N 780 130 780 160 {lab=rail}
N 780 160 860 160 {lab=rail}
N 860 160 920 160 {lab=rail}
N 860 220 860 240 {lab=vss}
C {iopin.sym} -100 300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 340 0 1 {name=p2 lab=vss}
C {ipin.sym} 540 -60 0 0 {name=p3 lab=en}
C {ipin.sym} 240 200 0 0 {name=p4 lab=nbias}
C {ipin.sym} 100 100 0 0 {name=p5 lab=in}
C {ipin.sym} 400 100 0 0 {name=p6 lab=fb}
C {opin.sym} 860 40 0 0 {name=p7 lab=out}
C {iopin.sym} 920 160 0 0 {name=p8 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=M3 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -20 0 0 {name=M4 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -20 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {load 80u/2u, 8 fingers: weak inversion,
so the output side stays saturated
at 0.1 V Vsd (out 0.98 V, vdd 1.08 V)} 240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M2 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l12 sig_type=std_logic lab=d1}
C {lab_pin.sym} 360 130 0 1 {name=l13 sig_type=std_logic lab=tail}
T {input pair 4u/16u: 64 um2 for offset, long L
against the DIBL that sets the follower error,
its Vgs keeps the top of the input range} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M5 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 260 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail: four 2u/2u fingers, the mirror
diode's unit, 4 uA from 1 uA} 430 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l9 sig_type=std_logic lab=rail}
C {lab_pin.sym} 640 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {en low: well tied to the rail;
off at Vsg = rail - vdd} 660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 100 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {2 x 58u x 58u, 10.1 pF well to rail
(5625 um2 largest device); bottom
plates on the rail} 640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 190 0 0 {name=C3 model=cparasitic C=0.2p spiceprefix=X}
C {lab_pin.sym} 860 240 0 1 {name=l11 sig_type=std_logic lab=vss}
T {bottom-plate parasitic: 2% of C1+C2,
above the 54 fF that the ldo sheet's
8 aF/um2 gives, so the larger is kept} 640 330 0 0 0.2 0.2 {}
