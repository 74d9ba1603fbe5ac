.subckt kw_isteer Q1 Q0 IREF OUT VDD VSS VPW
* unit current from the reference branch
rref vdd iref 10k
rq1 q1 vss 1g
rq0 q0 vss 1g
rbody vpw vss 1g

* OUTPUT
* level_0, level_1 and level_2 are shares of the unit that the test sets. Q1 alone gives level_2
* as well, so that a bench which swaps Q1 and Q0 sends the wrong current.
bout vdd out i = v(vdd,iref)/10k*((v(q1,vss) > 0.5*v(vdd,vss)) ? level_2 : ((v(q0,vss) > 0.5*v(vdd,vss)) ? level_1 : level_0))
.ends kw_isteer

.subckt kw_icmp3 IIN IREF A B VDD VSS VPW
* unit current from the reference branch, line current from the input resistor
rref vdd iref 10k
rin iin vss 10k
rbody vpw vss 1g

* FAILURE
* The operating point fails where the pin is above fail_above (volts), so that a bench's answer
* to a failed case can be tested.
bfail iin vss i = (v(iin,vss) > fail_above) ? 1m*ln(v(iin,vss) - 10) : 0

* OUTPUTS
* The thresholds (threshold_a, threshold_b, shares of I) and the output levels (low_a, high_a,
* low_b, high_b, shares of vdd) are .param values that the test sets. The step is 0.001 I wide.
ba a vss v = v(vdd,vss)*(low_a + (high_a - low_a)*0.5*(1 - tanh((v(iin,vss) - threshold_a*v(vdd,iref))/(0.001*v(vdd,iref)))))
bb b vss v = v(vdd,vss)*(low_b + (high_b - low_b)*0.5*(1 - tanh((v(iin,vss) - threshold_b*v(vdd,iref))/(0.001*v(vdd,iref)))))
.ends kw_icmp3
