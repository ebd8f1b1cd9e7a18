.subckt inverter a y vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM3 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC1 y vss cparasitic C=1f
.ends

.subckt stage a y vdd vss
x1 a mid vdd vss inverter
x2 mid y vdd vss inverter
XM4 y mid vss vss sg13_lv_nmos w=2u l=0.25u ng=2 m=1
.ends
