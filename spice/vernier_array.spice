.subckt vernier_array sin fin
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ vddl nwell vss

* LINE-START DUMMIES
* The first dummy runs the start line through its fast stage and the stop line through its slow stage,
* so the two dummies' steps cancel at every code and cell 1 still compares after one step. The second
* dummy is wired as a cell, so cell 1 gets edges shaped by a stage of its own line.
xlead1 sin start_lead fin stop_lead qlead1 qblead1 vddl nwell vss vernier_cell
xlead2 stop_lead f0 start_lead s0 qlead2 qblead2 vddl nwell vss vernier_cell

* T1 CENTRING
* A gate load on the stop line ahead of cell 1 slows that line by a share of a stage and tracks the
* corner. The first matched cell needed 1.5u to bring T1 down to 1 LSB. With the wider line devices
* T1 lands near 1 LSB with almost no load (2.25u took it to 0.69 LSB at tt), so it is 0.3u.
xskew vss f0 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 m=1

* CELLS
xcell1 f0 f1 s0 s1 q1 qb1 vddl nwell vss vernier_cell
xcell2 f1 f2 s1 s2 q2 qb2 vddl nwell vss vernier_cell
xcell3 f2 f3 s2 s3 q3 qb3 vddl nwell vss vernier_cell
xcell4 f3 f4 s3 s4 q4 qb4 vddl nwell vss vernier_cell
xcell5 f4 f5 s4 s5 q5 qb5 vddl nwell vss vernier_cell
xcell6 f5 f6 s5 s6 q6 qb6 vddl nwell vss vernier_cell
xcell7 f6 f7 s6 s7 q7 qb7 vddl nwell vss vernier_cell
xcell8 f7 f8 s7 s8 q8 qb8 vddl nwell vss vernier_cell
xcell9 f8 f9 s8 s9 q9 qb9 vddl nwell vss vernier_cell
xcell10 f9 f10 s9 s10 q10 qb10 vddl nwell vss vernier_cell
xcell11 f10 f11 s10 s11 q11 qb11 vddl nwell vss vernier_cell
xcell12 f11 f12 s11 s12 q12 qb12 vddl nwell vss vernier_cell
xcell13 f12 f13 s12 s13 q13 qb13 vddl nwell vss vernier_cell
xcell14 f13 f14 s13 s14 q14 qb14 vddl nwell vss vernier_cell
xcell15 f14 f15 s14 s15 q15 qb15 vddl nwell vss vernier_cell
xcell16 f15 f16 s15 s16 q16 qb16 vddl nwell vss vernier_cell

* LINE-END DUMMY
* Gives cell 16 the same line load as every other cell. Its outputs are left open.
xend f16 f_end s16 s_end q_end qb_end vddl nwell vss vernier_cell
.ends vernier_array
