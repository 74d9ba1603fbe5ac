.subckt kw_isteer Q1 Q0 IREF OUT VDD VSS VPW
* unit current from the reference branch
rref vdd iref 10k
rbody vpw vss 1g

* UNIT SOURCES' DRAINS
* held at drain_0 and drain_1 (volts), where the bench biases its copies of a source and a switch
vdrain_0 s0 vss {drain_0}
vdrain_1 s1 vss {drain_1}

* OUTPUT
* Each bit that is high adds one unit. The current falls linearly once VDD - OUT is below the
* knee (knee_1 at level I, knee_2 at 2I, in volts), as a source leaving saturation, but never
* under the share least.
bout vdd out i = v(vdd,iref)/10k*((v(q0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(q1,vss) > 0.5*v(vdd,vss) ? 1 : 0))*max(least, min(1, v(vdd,out)/(v(q1,vss) > 0.5*v(vdd,vss) ? knee_2 : knee_1)))
.ends kw_isteer
