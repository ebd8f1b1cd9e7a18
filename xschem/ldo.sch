v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -260 180 -260 {lab=vdd}
N 180 -260 420 -260 {lab=vdd}
N 420 -260 620 -260 {lab=vdd}
N 620 -260 780 -260 {lab=vdd}
N 180 -230 180 -260 {lab=vdd}
N 420 -230 420 -260 {lab=vdd}
N 620 -230 620 -260 {lab=vdd}
N 780 -230 780 -260 {lab=vdd}
N 180 -200 160 -200 {lab=vdd}
N 420 -200 440 -200 {lab=vdd}
N 620 -200 640 -200 {lab=vdd}
N 780 -200 800 -200 {lab=vdd}
N 220 -200 300 -200 {lab=mirror}
N 300 -200 380 -200 {lab=mirror}
N 300 -200 300 -140 {lab=mirror}
N 180 -170 180 -140 {lab=mirror}
N 180 -140 240 -140 {lab=mirror}
N 240 -140 300 -140 {lab=mirror}
N 180 -140 180 -30 {lab=mirror}
N 420 -170 420 -100 {lab=gate}
N 240 -140 240 -130 {lab=mirror}
N 240 -70 420 -70 {lab=gate}
N 420 -100 420 -70 {lab=gate}
N 420 -70 420 -30 {lab=gate}
N 420 -100 500 -100 {lab=gate}
N 500 -100 620 -100 {lab=gate}
N 620 -170 620 -100 {lab=gate}
N 620 -100 700 -100 {lab=gate}
N 700 -100 700 -200 {lab=gate}
N 700 -200 740 -200 {lab=gate}
N 540 -200 580 -200 {lab=en}
N 40 0 140 0 {lab=fb_in}
N 360 0 380 0 {lab=vref}
N 180 0 200 0 {lab=vss}
N 420 0 440 0 {lab=vss}
N 180 30 180 80 {lab=tail}
N 420 30 420 80 {lab=tail}
N 180 80 240 80 {lab=tail}
N 240 80 300 80 {lab=tail}
N 300 80 420 80 {lab=tail}
N 300 80 300 120 {lab=tail}
N 40 150 260 150 {lab=nbias}
N 300 150 320 150 {lab=vss}
N 300 180 300 220 {lab=vss}
N 780 -170 780 -60 {lab=rail}
N 780 -60 880 -60 {lab=rail}
N 880 -60 880 -30 {lab=rail}
N 880 -60 1080 -60 {lab=rail}
N 1080 -60 1250 -60 {lab=rail}
N 1250 -60 1420 -60 {lab=rail}
N 1420 -60 1590 -60 {lab=rail}
N 1590 -60 1760 -60 {lab=rail}
N 1760 -60 1860 -60 {lab=rail}
N 880 30 880 60 {lab=fb_tap}
N 880 60 880 90 {lab=fb_tap}
N 880 60 960 60 {lab=fb_tap}
N 880 150 880 190 {lab=vss}
N 1080 -60 1080 -90 {lab=rail}
N 1250 -60 1250 -90 {lab=rail}
N 1420 -60 1420 -90 {lab=rail}
N 1590 -60 1590 -90 {lab=rail}
N 1080 -150 1080 -180 {lab=vss}
N 1250 -150 1250 -180 {lab=vss}
N 1420 -150 1420 -180 {lab=vss}
N 1590 -150 1590 -180 {lab=vss}
N 1080 -180 1250 -180 {lab=vss}
N 1250 -180 1420 -180 {lab=vss}
N 1420 -180 1590 -180 {lab=vss}
N 1590 -180 1680 -180 {lab=vss}
N 1080 -60 1080 -30 {lab=rail}
N 1250 -60 1250 -30 {lab=rail}
N 1420 -60 1420 -30 {lab=rail}
N 1590 -60 1590 -30 {lab=rail}
N 1760 -60 1760 -30 {lab=rail}
N 1080 30 1080 60 {lab=vss}
N 1250 30 1250 60 {lab=vss}
N 1420 30 1420 60 {lab=vss}
N 1590 30 1590 60 {lab=vss}
N 1760 30 1760 60 {lab=vss}
N 1080 60 1250 60 {lab=vss}
N 1250 60 1420 60 {lab=vss}
N 1420 60 1590 60 {lab=vss}
N 1590 60 1760 60 {lab=vss}
N 1760 60 1860 60 {lab=vss}
C {iopin.sym} 40 280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 320 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=en}
C {ipin.sym} 40 150 0 0 {name=p4 lab=nbias}
C {ipin.sym} 40 -60 0 0 {name=p5 lab=vref}
C {opin.sym} 960 60 0 0 {name=p6 lab=fb_tap}
C {ipin.sym} 40 0 0 0 {name=p7 lab=fb_in}
C {opin.sym} 1860 -60 0 0 {name=p8 lab=rail}
T {OTA} 120 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 1 {name=M1 l=0.36u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2 l=0.36u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1, M2 28u/0.36u, 10 um2 each: 1.4 mV of the rail's sigma
over mismatch. A longer L drifts further from the pass device's
Vsg over the corners. Their ro is high, so R3 sets the gain} 120 -340 0 0 0.2 0.2 {}
C {lab_wire.sym} 240 -140 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 500 -100 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_wire.sym} 240 80 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 -260 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3, M4 20u/1u, 20 um2 each: 1.8 mV of the rail's
sigma over mismatch; W/L 20 gives gm near 0.21 mS
from 10 uA each and leaves the tail 0.1 V at 1.08 V, -40 C} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -100 0 0 {name=R3 w=0.5e-6 l=500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R3 250 kohm: the mirror repeats its current, so the
gate sees 125 kohm and sits near 60 kohm in all (gain 13
at tt), with no current at balance. The rail's 180 pF
keeps the crossover under 10 MHz} 500 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=M5 l=2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5 20 fingers of 2u/2u: 20 uA from the 1 uA diode} 390 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6: en low ties
the pass gate to vdd} 500 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -200 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {PASS DEVICE} 720 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=M7 l=0.13u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7 56u/0.13u, W/L 430: at ss, 85 C, 1.08 V with 60 uA it
holds the rail at 0.980 V with 100 mV across, under the model's
saturation voltage of 0.15 V, which no width reaches there
(gm/gds about 5); the rail capacitance keeps 33.9 dB at 10 MHz} 720 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {DIVIDER} 840 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R1 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 120 0 0 {name=R2 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1, R2 50 kohm each: rail/2 on
fb_tap, 10 uA of minimum load;
1u wide for 0.1% of ratio error} 700 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 190 0 1 {name=l12 sig_type=std_logic lab=vss}
T {DECOUPLING} 1060 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -120 0 0 {name=C1 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 -120 0 0 {name=C2 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 -120 0 0 {name=C3 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 -120 0 0 {name=C4 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -180 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 0 2 0 {name=C5 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 0 2 0 {name=C6 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 0 2 0 {name=C7 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 0 2 0 {name=C8 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
T {C1 to C8 68u x 68u, 37,000 um2: 50 pF at the low cap corner;
one device may hold at most 5625 um2. Bottom plates (c1) on
the rail, so their load on the substrate lands there} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=C9 model=cparasitic C=960f spiceprefix=X}
T {C9: bottom plates to substrate,
estimate 8 aF/um2} 1740 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 60 0 1 {name=l13 sig_type=std_logic lab=vss}
N 1060 200 1080 200 {lab=rail}
N 1080 200 1250 200 {lab=rail}
N 1250 200 1420 200 {lab=rail}
N 1420 200 1590 200 {lab=rail}
N 1590 200 1760 200 {lab=rail}
N 1760 200 1930 200 {lab=rail}
N 1930 200 2100 200 {lab=rail}
N 2100 200 2270 200 {lab=rail}
N 2270 200 2440 200 {lab=rail}
N 1080 200 1080 230 {lab=rail}
N 1250 200 1250 230 {lab=rail}
N 1420 200 1420 230 {lab=rail}
N 1590 200 1590 230 {lab=rail}
N 1760 200 1760 230 {lab=rail}
N 1930 200 1930 230 {lab=rail}
N 2100 200 2100 230 {lab=rail}
N 2270 200 2270 230 {lab=rail}
N 2440 200 2440 230 {lab=rail}
N 1080 290 1080 320 {lab=vss}
N 1250 290 1250 320 {lab=vss}
N 1420 290 1420 320 {lab=vss}
N 1590 290 1590 320 {lab=vss}
N 1760 290 1760 320 {lab=vss}
N 1930 290 1930 320 {lab=vss}
N 2100 290 2100 320 {lab=vss}
N 2270 290 2270 320 {lab=vss}
N 2440 290 2440 320 {lab=vss}
N 1080 320 1250 320 {lab=vss}
N 1250 320 1420 320 {lab=vss}
N 1420 320 1590 320 {lab=vss}
N 1590 320 1760 320 {lab=vss}
N 1760 320 1930 320 {lab=vss}
N 1930 320 2100 320 {lab=vss}
N 2100 320 2270 320 {lab=vss}
N 2270 320 2440 320 {lab=vss}
N 2440 320 2470 320 {lab=vss}
N 1060 400 1080 400 {lab=rail}
N 1080 400 1250 400 {lab=rail}
N 1250 400 1420 400 {lab=rail}
N 1420 400 1590 400 {lab=rail}
N 1590 400 1760 400 {lab=rail}
N 1760 400 1930 400 {lab=rail}
N 1930 400 2100 400 {lab=rail}
N 2100 400 2270 400 {lab=rail}
N 2270 400 2440 400 {lab=rail}
N 1080 400 1080 430 {lab=rail}
N 1250 400 1250 430 {lab=rail}
N 1420 400 1420 430 {lab=rail}
N 1590 400 1590 430 {lab=rail}
N 1760 400 1760 430 {lab=rail}
N 1930 400 1930 430 {lab=rail}
N 2100 400 2100 430 {lab=rail}
N 2270 400 2270 430 {lab=rail}
N 2440 400 2440 430 {lab=rail}
N 1080 490 1080 520 {lab=vss}
N 1250 490 1250 520 {lab=vss}
N 1420 490 1420 520 {lab=vss}
N 1590 490 1590 520 {lab=vss}
N 1760 490 1760 520 {lab=vss}
N 1930 490 1930 520 {lab=vss}
N 2100 490 2100 520 {lab=vss}
N 2270 490 2270 520 {lab=vss}
N 2440 490 2440 520 {lab=vss}
N 1080 520 1250 520 {lab=vss}
N 1250 520 1420 520 {lab=vss}
N 1420 520 1590 520 {lab=vss}
N 1590 520 1760 520 {lab=vss}
N 1760 520 1930 520 {lab=vss}
N 1930 520 2100 520 {lab=vss}
N 2100 520 2270 520 {lab=vss}
N 2270 520 2440 520 {lab=vss}
N 2440 520 2470 520 {lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l18 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2470 320 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l20 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2470 520 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 260 2 0 {name=C10 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 260 2 0 {name=C11 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 260 2 0 {name=C12 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 260 2 0 {name=C13 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 260 2 0 {name=C14 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1930 260 2 0 {name=C15 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 260 2 0 {name=C16 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2270 260 2 0 {name=C17 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 260 2 0 {name=C18 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 460 2 0 {name=C19 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 460 2 0 {name=C20 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 460 2 0 {name=C21 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 460 2 0 {name=C22 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 460 2 0 {name=C23 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1930 460 2 0 {name=C24 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 460 2 0 {name=C25 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2270 460 2 0 {name=C26 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 460 2 0 {name=C27 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
T {C10 to C27 as C1 to C8: 26 plates, 120,000 um2, hold 163 pF at the
low cap corner (182 pF at typical), 3.25 times the first 8, for twice
the lines' charge. Thin-oxide MOS under the plates would take a
tenth of the area, but each of the four sets tried stalled the
startup or power bench at some point (timestep too small), so plates are used} 1060 580 0 0 0.2 0.2 {}
