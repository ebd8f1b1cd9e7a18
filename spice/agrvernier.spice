* CHANNEL ON A GIVEN RAIL
.subckt agrvernier_channel vdd vss nbias rail en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
xbias trim0 trim1 trim2 trim3 nwell rail vdd vss en nbias bias_dac
xcore start stop clear
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ rail nwell vdd vss vernier_core
.ends agrvernier_channel

* REGULATED CHANNEL
.subckt agrvernier vdd vss vref ibias en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
xmirror ibias en nbias vdd vss bias_mirror
xldo vdd vss en nbias vref fb fb rail ldo
xchan vdd vss nbias rail en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ agrvernier_channel
.ends agrvernier

* LINES FED FROM THE SUPPLY
* vref is left unused because there is no regulator to serve.
.subckt agrvernier_direct vdd vss vref ibias en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
xmirror ibias en nbias vdd vss bias_mirror
xchan vdd vss nbias vdd en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ agrvernier_channel
.ends agrvernier_direct
