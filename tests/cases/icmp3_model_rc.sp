.subckt kw_icmp3 IIN IREF A B VDD VSS VPW
* unit current from the reference branch, line current from the input resistor
rref vdd iref 10k
rin iin vss 10k
rbody vpw vss 1g

* INPUT CAPACITANCE
* cin_0 below threshold_a and cin_1 above it (farads), so that the pin at 0 and at I differ. A
* capacitor whose value is an expression stalls the transient here, so the current of a 1 fF
* capacitor on a copy of the pin is scaled instead.
ecopy copy vss iin vss 1
vprobe copy probe 0
cprobe probe vss 1f
bcin iin vss i = (cin_0 + (cin_1 - cin_0)*v(step_a,vss))/1f*i(vprobe)

* FAILURES
* The operating point fails where the pin is above fail_above (volts), and the transient after
* fail_after (seconds), so that a bench's answer to a failed analysis can be tested.
bfail iin vss i = (((time == 0) && (v(iin,vss) > fail_above)) || (time > fail_after)) ? 1m*ln(v(iin,vss) - 10) : 0

* DECODED LEVEL
* step_a and step_b go from 0 to 1 as the line passes threshold_a and threshold_b (shares of I),
* over 0.001 I, so that they switch within a fraction of a picosecond on the bench's edges.
bstep_a step_a vss v = 0.5*(1 + tanh((v(iin,vss) - threshold_a*v(vdd,iref))/(0.001*v(vdd,iref))))
bstep_b step_b vss v = 0.5*(1 + tanh((v(iin,vss) - threshold_b*v(vdd,iref))/(0.001*v(vdd,iref))))

* TARGETS
* Levels are shares of vdd. shift_a is added to A's level from shift_a_from to shift_a_to
* (seconds), so that a single high or low of one output can be made to fall short.
btarget_a target_a vss v = v(vdd,vss)*(low_a + (high_a - low_a)*(1 - v(step_a,vss)) + ((time >= shift_a_from) && (time < shift_a_to) ? shift_a : 0))
btarget_b target_b vss v = v(vdd,vss)*(low_b + (high_b - low_b)*(1 - v(step_b,vss)) + ((time >= shift_b_from) && (time < shift_b_to) ? shift_b : 0))

* FIRST-ORDER DELAY
* A 1 pF node charged with 1p*(target - v)/tau, where tau is rise_x while the node is below its
* target and fall_x while above. A step in the target then crosses the middle after ln 2 tau.
* From stretch_x_from to stretch_x_to (seconds) tau is multiplied by stretch_x, so that a single
* change can be made the slowest.
bcharge_a vss slow_a i = 1p*(v(target_a,vss) - v(slow_a,vss))/(v(target_a,vss) > v(slow_a,vss) ? rise_a : fall_a)/((time >= stretch_a_from) && (time < stretch_a_to) ? stretch_a : 1)
cslow_a slow_a vss 1p
bcharge_b vss slow_b i = 1p*(v(target_b,vss) - v(slow_b,vss))/(v(target_b,vss) > v(slow_b,vss) ? rise_b : fall_b)/((time >= stretch_b_from) && (time < stretch_b_to) ? stretch_b : 1)
cslow_b slow_b vss 1p

* OUTPUTS
* buffered, so that the bench's load does not change the time constants
ba a vss v = v(slow_a,vss)
bb b vss v = v(slow_b,vss)

* SUPPLY
* idd_0, idd_1 and idd_2 (amperes) drawn from VDD to VSS at each decoded level, on top of the
* reference branch
bsupply vdd vss i = idd_0 + (idd_1 - idd_0)*v(step_a,vss) + (idd_2 - idd_1)*v(step_b,vss)
.ends kw_icmp3
