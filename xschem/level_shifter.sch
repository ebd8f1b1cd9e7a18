v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} -60 -200 0 0 0.3 0.3 {}
T {OUTPUT INVERTER} 360 -200 0 0 0.3 0.3 {}
T {M3 M4 0.3u/0.5u: weak loads,
so a rail-level pull-down wins at
the highest vdd (1.32 V: array bench,
fast corner)} -60 -160 0 0 0.14 0.14 {}
T {M1 M2 1.5u: gate at the rail
only, against a PMOS at vdd} -60 260 0 0 0.14 0.14 {}
T {drives the therm load} 360 -160 0 0 0.14 0.14 {}
T {With a and ab both low (arbiter at rest) the pair holds its last state. At power-up that state is
whatever the pair settles to (every cell reads high before the first conversion in the array bench at tt).} -60 320 0 0 0.14 0.14 {}
N 20 30 20 60 {lab=node_a}
N 20 60 20 90 {lab=node_a}
N 20 60 60 60 {lab=node_a}
N 60 60 60 -80 {lab=node_a}
N 60 -80 240 -80 {lab=node_a}
N 240 -80 240 0 {lab=node_a}
N 240 0 220 0 {lab=node_a}
N 240 0 240 60 {lab=node_a}
N 240 60 300 60 {lab=node_a}
N 300 60 360 60 {lab=node_a}
N 180 30 180 60 {lab=node_ab}
N 180 60 180 90 {lab=node_ab}
N 180 60 140 60 {lab=node_ab}
N 140 60 140 -60 {lab=node_ab}
N 140 -60 100 -60 {lab=node_ab}
N 100 -60 -40 -60 {lab=node_ab}
N -40 -60 -40 0 {lab=node_ab}
N -40 0 -20 0 {lab=node_ab}
N 20 0 40 0 {lab=vdd}
N 180 0 160 0 {lab=vdd}
N -100 120 -20 120 {lab=a}
N 300 120 220 120 {lab=ab}
N 20 120 40 120 {lab=vss}
N 180 120 160 120 {lab=vss}
N 420 -30 420 -50 {lab=vdd}
N 420 0 440 0 {lab=vdd}
N 420 30 420 60 {lab=y}
N 420 60 420 90 {lab=y}
N 380 0 360 0 {lab=node_a}
N 360 0 360 60 {lab=node_a}
N 360 60 360 120 {lab=node_a}
N 360 120 380 120 {lab=node_a}
N 420 150 420 170 {lab=vss}
N 420 120 440 120 {lab=vss}
N 420 60 500 60 {lab=y}
C {ipin.sym} -100 120 0 0 {name=p1 lab=a}
C {ipin.sym} 300 120 0 1 {name=p2 lab=ab}
C {opin.sym} 500 60 0 0 {name=p3 lab=y}
C {iopin.sym} -100 420 0 1 {name=p4 lab=vdd}
C {iopin.sym} -100 460 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 1 {name=M4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 1 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 60 0 0 {name=l9 sig_type=std_logic lab=node_a}
C {lab_wire.sym} 100 -60 0 0 {name=l10 sig_type=std_logic lab=node_ab}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 120 0 1 {name=l14 sig_type=std_logic lab=vss}
