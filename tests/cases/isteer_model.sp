.subckt kw_isteer Q1 Q0 IREF OUT VDD VSS VPW
* unit current from the reference branch
rref vdd iref 10k
rbody vpw vss 1g

* SWITCH GATES
* q0n and q1n step from vdd to 0 as Q0 and Q1 pass vdd/2 and follow with a first-order lag of
* tau_gate_0 and tau_gate_1 (seconds), so that each crosses vdd/2 ln 2 tau after its Q.
bgate_0 vss q0n i = 1p*(v(vdd,vss)*0.5*(1 - tanh((v(q0,vss) - 0.5*v(vdd,vss))/(0.001*v(vdd,vss)))) - v(q0n,vss))/tau_gate_0
cq0n q0n vss 1p
bgate_1 vss q1n i = 1p*(v(vdd,vss)*0.5*(1 - tanh((v(q1,vss) - 0.5*v(vdd,vss))/(0.001*v(vdd,vss)))) - v(q1n,vss))/tau_gate_1
cq1n q1n vss 1p

* UNITS
* step_0 and step_1 go from 0 to 1 as their gate falls past vdd/2, and on_0 and on_1 follow with
* tau_on_x while rising and tau_off_x while falling. From stretch_from to stretch_to (seconds)
* every switch's tau is multiplied by stretch, so that a single change can be made the slowest.
* late_0 and late_1 follow the same steps four times slower; burst times their difference is
* added to the unit, which gives a known overshoot.
bstep_0 step_0 vss v = 0.5*(1 - tanh((v(q0n,vss) - 0.5*v(vdd,vss))/(0.001*v(vdd,vss))))
bstep_1 step_1 vss v = 0.5*(1 - tanh((v(q1n,vss) - 0.5*v(vdd,vss))/(0.001*v(vdd,vss))))
bwiden widen vss v = ((time >= stretch_from) && (time < stretch_to)) ? stretch : 1
bon_0 vss on_0 i = 1p*(v(step_0,vss) - v(on_0,vss))/((v(step_0,vss) > v(on_0,vss) ? tau_on_0 : tau_off_0)*v(widen,vss))
con_0 on_0 vss 1p
blate_0 vss late_0 i = 1p*(v(step_0,vss) - v(late_0,vss))/(4*(v(step_0,vss) > v(late_0,vss) ? tau_on_0 : tau_off_0)*v(widen,vss))
clate_0 late_0 vss 1p
bon_1 vss on_1 i = 1p*(v(step_1,vss) - v(on_1,vss))/((v(step_1,vss) > v(on_1,vss) ? tau_on_1 : tau_off_1)*v(widen,vss))
con_1 on_1 vss 1p
blate_1 vss late_1 i = 1p*(v(step_1,vss) - v(late_1,vss))/(4*(v(step_1,vss) > v(late_1,vss) ? tau_on_1 : tau_off_1)*v(widen,vss))
clate_1 late_1 vss 1p

* OUTPUT
* share_0 and share_1 of the unit from each switch that is on, and leak of it always (shares of
* I), drawn from VDD
bout vdd out i = v(vdd,iref)/10k*(leak + share_0*(v(on_0,vss) + burst*(v(on_0,vss) - v(late_0,vss))) + share_1*(v(on_1,vss) + burst*(v(on_1,vss) - v(late_1,vss))))

* SUPPLY
* idd_00, idd_01, idd_11 and idd_10 (amperes) drawn from VDD to VSS in each state (Q1, Q0), on top
* of the reference branch and the output
bhigh_0 high_0 vss v = 0.5*(1 + tanh((v(q0,vss) - 0.5*v(vdd,vss))/(0.001*v(vdd,vss))))
bhigh_1 high_1 vss v = 0.5*(1 + tanh((v(q1,vss) - 0.5*v(vdd,vss))/(0.001*v(vdd,vss))))
bsupply vdd vss i = (1 - v(high_1,vss))*(1 - v(high_0,vss))*idd_00 + (1 - v(high_1,vss))*v(high_0,vss)*idd_01 + v(high_1,vss)*v(high_0,vss)*idd_11 + v(high_1,vss)*(1 - v(high_0,vss))*idd_10
.ends kw_isteer
