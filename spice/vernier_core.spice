.subckt vernier_core start stop clear
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ vddl nwell vdd vss

* EDGE CAPTURES
xstart start clear sin vddl vss edge_capture
xstop stop clear fin vddl vss edge_capture

* LINES
xarray sin fin
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ vddl nwell vss vernier_array

* LEVEL SHIFTERS
xshift1 q1 qb1 therm0 vdd vss level_shifter
xshift2 q2 qb2 therm1 vdd vss level_shifter
xshift3 q3 qb3 therm2 vdd vss level_shifter
xshift4 q4 qb4 therm3 vdd vss level_shifter
xshift5 q5 qb5 therm4 vdd vss level_shifter
xshift6 q6 qb6 therm5 vdd vss level_shifter
xshift7 q7 qb7 therm6 vdd vss level_shifter
xshift8 q8 qb8 therm7 vdd vss level_shifter
xshift9 q9 qb9 therm8 vdd vss level_shifter
xshift10 q10 qb10 therm9 vdd vss level_shifter
xshift11 q11 qb11 therm10 vdd vss level_shifter
xshift12 q12 qb12 therm11 vdd vss level_shifter
xshift13 q13 qb13 therm12 vdd vss level_shifter
xshift14 q14 qb14 therm13 vdd vss level_shifter
xshift15 q15 qb15 therm14 vdd vss level_shifter
xshift16 q16 qb16 therm15 vdd vss level_shifter
.ends vernier_core
