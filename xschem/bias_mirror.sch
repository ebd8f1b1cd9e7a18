v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 0 -40 0 {lab=en}
N -40 -60 -40 0 {lab=en}
N -40 0 -40 60 {lab=en}
N -40 -60 -20 -60 {lab=en}
N -40 60 -20 60 {lab=en}
N 20 -30 20 0 {lab=enb}
N 20 0 20 30 {lab=enb}
N 20 0 80 0 {lab=enb}
N 20 -110 20 -90 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 20 90 20 110 {lab=vss}
N 20 60 40 60 {lab=vss}
N 300 -220 420 -220 {lab=ibias}
N 420 -220 420 -180 {lab=ibias}
N 360 -150 380 -150 {lab=en}
N 420 -150 440 -150 {lab=vss}
N 420 -120 420 -80 {lab=nbias}
N 420 -80 420 -30 {lab=nbias}
N 360 -80 420 -80 {lab=nbias}
N 360 -80 360 0 {lab=nbias}
N 360 0 380 0 {lab=nbias}
N 420 -80 560 -80 {lab=nbias}
N 560 -80 640 -80 {lab=nbias}
N 560 -80 560 -30 {lab=nbias}
N 420 30 420 60 {lab=vss}
N 420 0 440 0 {lab=vss}
N 480 0 520 0 {lab=enb}
N 560 30 560 60 {lab=vss}
N 560 0 580 0 {lab=vss}
C {ipin.sym} 300 -220 0 0 {name=p1 lab=ibias}
C {ipin.sym} -120 0 0 0 {name=p2 lab=en}
C {opin.sym} 640 -80 0 0 {name=p3 lab=nbias}
C {iopin.sym} -120 180 0 1 {name=p4 lab=vdd}
C {iopin.sym} -120 220 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=enb}
T {enable inverter, vdd levels} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: 1 uA drops 0.9 to 5.6 mV
(op at tt, ss -40 and 85 C, ff -40 C)} 460 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -150 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit diode: 1 uA per 2u/2u,
long L for mirror accuracy} 240 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en low: nbias to vss} 600 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 60 0 1 {name=l12 sig_type=std_logic lab=vss}
