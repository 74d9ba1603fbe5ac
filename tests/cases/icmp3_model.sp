.subckt kw_icmp3 IIN IREF A B VDD VSS VPW
* unit current from the reference branch, line current from the input resistor
rref vdd iref 10k
rin iin vss 10k
rbody vpw vss 1g

* OUTPUTS
* The thresholds (threshold_a, threshold_b, shares of I) and the output levels (low_a, high_a,
* low_b, high_b, shares of vdd) are .param values that the test sets. The step is 0.001 I wide, so
* that a sweep point 0.005 I from a threshold reads as a clean logic level.
ba a vss v = v(vdd,vss)*(low_a + (high_a - low_a)*0.5*(1 - tanh((v(iin,vss) - threshold_a*v(vdd,iref))/(0.001*v(vdd,iref)))))
bb b vss v = v(vdd,vss)*(low_b + (high_b - low_b)*0.5*(1 - tanh((v(iin,vss) - threshold_b*v(vdd,iref))/(0.001*v(vdd,iref)))))
.ends kw_icmp3
