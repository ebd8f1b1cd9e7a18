.subckt chain in out vdd vss
xstage1 in mid vdd vss stage
xstage2 mid out vdd vss stage
xload vss out vss vss sg13_lv_nmos w=2.4u l=0.25u ng=1 m=1
.ends chain
