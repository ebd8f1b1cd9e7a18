Vernier cell chain step against bias code

* SUPPLIES
vrail rail_source 0 1.0
rrail rail_source vddl 1
vwell well_source 0 0.935
rwell well_source nwell 1k
cwell nwell vddl 10p

* EDGE
* Both lines start together, so the arrival difference grows by one step a cell.
vedge edge 0 pwl(0 0 100p 0 200p 1.0)
rfast edge fast_in 50
rslow edge slow_in 50

* CHAIN
xlead1 fast_in fast_lead slow_in slow_lead qlead1 qblead1 vddl nwell 0 vernier_cell
xlead2 fast_lead f0 slow_lead s0 qlead2 qblead2 vddl nwell 0 vernier_cell
xcell1 f0 f1 s0 s1 q1 qb1 vddl nwell 0 vernier_cell
xcell2 f1 f2 s1 s2 q2 qb2 vddl nwell 0 vernier_cell
xcell3 f2 f3 s2 s3 q3 qb3 vddl nwell 0 vernier_cell
xcell4 f3 f4 s3 s4 q4 qb4 vddl nwell 0 vernier_cell
xcell5 f4 f5 s4 s5 q5 qb5 vddl nwell 0 vernier_cell
xcell6 f5 f6 s5 s6 q6 qb6 vddl nwell 0 vernier_cell
xend f6 f_end s6 s_end q_end qb_end vddl nwell 0 vernier_cell

.control
save f0 f1 f2 f3 f4 f5 f6 s0 s1 s2 s3 s4 s5 s6
* MAX STEP
* 5 ps agrees with 1 ps within 0.03 ps on the step; 10 ps moves it by up to 0.14 ps.
foreach code 0 7 15
  let fbb = 0.065 + 0.01733*$code
  alter vwell dc = 1.0 - fbb
  tran 1p 2n 0 5p
  let slope = 0
  foreach k 1 2 3 4 5 6
    meas tran fast_arrival when v(f$k)=0.5 rise=1
    meas tran slow_arrival when v(s$k)=0.5 rise=1
    let slope = slope + ($k - 3.5)*(slow_arrival - fast_arrival)/17.5
  end
  meas tran fast_1 when v(f1)=0.5 rise=1
  meas tran fast_6 when v(f6)=0.5 rise=1
  meas tran slow_1 when v(s1)=0.5 rise=1
  meas tran slow_6 when v(s6)=0.5 rise=1
  let step_ps = slope*1e12
  let fast_stage_ps = (fast_6 - fast_1)/5*1e12
  let slow_stage_ps = (slow_6 - slow_1)/5*1e12
  echo "step_c{$code}_ps = $&step_ps"
  echo "fast_stage_c{$code}_ps = $&fast_stage_ps"
  echo "slow_stage_c{$code}_ps = $&slow_stage_ps"
  set step_c{$code} = "$&step_ps"
end
* Each analysis starts a new plot, so the steps at the ends are carried as variables.
let gain = ($step_c0 - $step_c15)/15
let span = $step_c0/$step_c15
echo "gain_ps_per_code = $&gain"
echo "span = $&span"
.endc
.end
