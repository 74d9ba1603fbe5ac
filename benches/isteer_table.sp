* kw_isteer measured table
.param iu=40u
.param hold=20n
.param edge=100p
.param rline=162.5
.param fnode=100meg
.csparam unit={iu}
.csparam supply={vdd}
.csparam hold={hold}
.csparam edge={edge}
.csparam fnode={fnode}

* SUPPLIES AND REFERENCES
* The decoder draws from vddx, so that i(vdd) counts the encoder alone.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
vss vss 0 0
vpw vpw 0 0
iref_enc iref_enc 0 {iu}
iref_dec iref_dec 0 {iu}

* ENCODER INPUTS
* 0, I, 2I, I, 0, 2I, 0: every change between the three levels once. Each change moves the bits
* that the encoder moves, Q0 alone for 0 to I and back, Q1 alone for I to 2I and back, both for
* 0 to 2I and back.
vq0 q0 0 pwl(0 0
+ {1*hold} 0 {1*hold+edge} {vdd}
+ {4*hold} {vdd} {4*hold+edge} 0
+ {5*hold} 0 {5*hold+edge} {vdd}
+ {6*hold} {vdd} {6*hold+edge} 0)
vq1 q1 0 pwl(0 0
+ {2*hold} 0 {2*hold+edge} {vdd}
+ {3*hold} {vdd} {3*hold+edge} 0
+ {5*hold} 0 {5*hold+edge} {vdd}
+ {6*hold} {vdd} {6*hold+edge} 0)
xdut q1 q0 iref_enc out vdd vss vpw kw_isteer

* LINE AND DECODER
* The line is its resistance alone. vsense reads the current into IIN, and iprobe serves the
* operating points and AC runs below (0 in the transient).
rline out far {rline}
vsense far iin 0
iprobe 0 iin dc 0 ac 0
xdec iin iref_dec a b vddx vss vpw kw_icmp3
ca a 0 10f
cb b 0 10f

.control
set num_threads=1
* Trapezoidal steps ring on the current's peak, so the whole bench uses Gear's method.
option method=gear

* Every vector that an analysis updates, and every table, is made here in the constant plot, so
* that it outlives the analyses. A value that an analysis failed to update keeps the mark -1e3,
* far below any level, voltage or capacitance that it can take.
let mark = -1e3
let level = mark + 0*vector(3)
let vhalf = mark + 0*vector(3)
let cnode = mark + 0*vector(3)
let gnode = mark + 0*vector(3)
let half = 0*vector(3)
let delays = mark + 0*vector(6)
let settles = mark + 0*vector(6)
let new_levels = mark + 0*vector(6)
let bands = mark + 0*vector(6)
compose q1_states values 0 0 1 1
compose q0_states values 0 1 1 0
compose low_ends values 0 1 0
compose high_ends values 1 2 2
compose from values 0 1 2 1 0 2
compose to values 1 2 1 0 2 0
compose moves values 0 1 1 0 2 2
let mid = hold*(1 + vector(6)) + edge/2
let tstep = 10p
let max_step = 2p
let stop = 7*hold
let half_supply = supply/2
let finished = 0
let k = 0
let v1 = 0
let v0 = 0
let current = 0

* STATES
* (Q1, Q0) = (0, 0), (0, 1), (1, 1) and the unused (1, 0): the current into IIN over I, OUT's
* voltage and the current into the encoder's VDD pin, which counts its reference branch
let k = 0
foreach state 0 1 2 unused
  destroy all
  let v1 = q1_states[k]*supply
  let v0 = q0_states[k]*supply
  alter vq1 dc = $&v1
  alter vq0 dc = $&v0
  op
  if (abs(v(q1) - v1) lt 1m) and (abs(v(q0) - v0) lt 1m)
    let state_level = i(vsense)/unit
    let state_out = v(out)
    let state_idd = -i(vdd)*1e6
    if k lt 3
      let level[k] = i(vsense)/unit
    end
  end
  echo "level_{$state} = $&state_level"
  echo "out_{$state}_v = $&state_out"
  echo "idd_{$state}_ua = $&state_idd"
  unlet state_level state_out state_idd
  let k = k + 1
end

* HALF-STEP VOLTAGES
* IIN where the decoder's input diode carries half of each step (0 to I, I to 2I, 0 to 2I),
* with the encoder at (0, 0) and the current held by iprobe
let k = 0
foreach step _0_1 _1_2 _0_2
  destroy all
  alter vq1 dc = 0
  alter vq0 dc = 0
  if (level[low_ends[k]] gt mark) and (level[high_ends[k]] gt mark)
    let half[k] = (level[low_ends[k]] + level[high_ends[k]])/2
    let current = half[k]*unit
    alter iprobe dc = $&current
    op
    let vhalf[k] = v(iin)
  end
  if vhalf[k] gt mark
    let value = vhalf[k]
  end
  echo "vhalf{$step}_v = $&value"
  unlet value
  let k = k + 1
end
alter iprobe dc = 0

* NODE CAPACITANCE AND CONDUCTANCE
* from the admittance at IIN at fnode, with 1 A of AC current into the pin, at the levels 0, I
* and 2I: the decoder's pin and the encoder's OUT behind the line's resistance
alter iprobe acmag = 1
let k = 0
foreach state 0 1 2
  destroy all
  let v1 = q1_states[k]*supply
  let v0 = q0_states[k]*supply
  alter vq1 dc = $&v1
  alter vq0 dc = $&v0
  ac lin 1 $&fnode $&fnode
  let cnode[k] = imag(1/v(iin))/(2*pi*fnode)
  let gnode[k] = real(1/v(iin))
  if cnode[k] gt mark
    let value = cnode[k]*1e15
    let conductance = gnode[k]*1e6
  end
  echo "cnode_{$state}_ff = $&value"
  echo "gnode_{$state}_us = $&conductance"
  unlet value conductance
  let k = k + 1
end
alter iprobe acmag = 0
alter vq1 dc = 0
alter vq0 dc = 0

* TRANSIENT
destroy all
* Steps of at most 2 ps read the overshoot within 1 % of 1 ps steps; 10 ps steps read it 12 % high.
tran $&tstep $&stop 0 $&max_step
* A transient cut short would leave later reads on stale values, so the run stops with an error.
let finished = vecmax(time) ge stop - tstep
if finished eq 0
  echo "the transient stopped short of $&stop s"
  quit 1
end

* CHANGES
* For each change: the level before and after as the transient reads it (0.5 ns before the change
* and before the next one), the direction, and the bits that move (0 for Q0, 1 for Q1, 2 for
* both). A failed measure leaves its vector undefined, so every name below that uses it stays
* undefined too and prints without a value; the names are dropped before the next change.
let k = 0
foreach name _0_1 _1_2 _2_1 _1_0 _0_2 _2_0
  let start = mid[k]
  let rising = to[k] gt from[k]
  let before = (k + 1)*hold - 0.5n
  let after = (k + 2)*hold - 0.5n
  meas tran pin_before find i(vsense) at=$&before
  meas tran pin_after find i(vsense) at=$&after

  * DELAY
  * from the middle of the Q edge to the current into IIN crossing half its step. A step smaller
  * than I/4 is taken as a change that failed, because a flat current can meet its own half-step
  * in the solver's noise; it has no delay and no settling time.
  let pin_half = (pin_before + pin_after)/2
  let moved = abs(pin_after - pin_before) gt unit/4
  if moved and rising
    meas tran pin_cross when i(vsense)=$&pin_half rise=1 td=$&start
  end
  if moved and not rising
    meas tran pin_cross when i(vsense)=$&pin_half fall=1 td=$&start
  end
  let delay = (pin_cross - start)*1e9
  echo "delay{$name}_ns = $&delay"

  * GATE DRIVE
  * from the Q edge to the output switch's gate at vdd/2 (Q0N or Q1N falls as its switch turns
  * on); where both bits move, the later gate
  if moves[k] ne 1
    if rising
      meas tran gate_q0 when v(xdut.q0n)=$&half_supply fall=1 td=$&start
    else
      meas tran gate_q0 when v(xdut.q0n)=$&half_supply rise=1 td=$&start
    end
  end
  if moves[k] ne 0
    if rising
      meas tran gate_q1 when v(xdut.q1n)=$&half_supply fall=1 td=$&start
    else
      meas tran gate_q1 when v(xdut.q1n)=$&half_supply rise=1 td=$&start
    end
  end
  if moves[k] eq 0
    let gate_at = gate_q0
  end
  if moves[k] eq 1
    let gate_at = gate_q1
  end
  if moves[k] eq 2
    let gate_at = max(gate_q0, gate_q1)
  end
  let gate = (gate_at - start)*1e9
  let switch = (pin_cross - gate_at)*1e9
  echo "gate{$name}_ns = $&gate"
  echo "switch{$name}_ns = $&switch"

  * DIODE
  * from the Q edge and from the switch gate to IIN crossing the voltage at which the input diode
  * carries half the step, and IIN at the middle of the Q edge
  let index = ((from[k] + to[k]) eq 3) + 2*((from[k] + to[k]) eq 2)
  let diode_half = vhalf[index]
  if diode_half gt mark
    if rising
      meas tran diode_cross when v(iin)=$&diode_half rise=1 td=$&start
    else
      meas tran diode_cross when v(iin)=$&diode_half fall=1 td=$&start
    end
  end
  let diode = (diode_cross - start)*1e9
  let node = (diode_cross - gate_at)*1e9
  meas tran vstart find v(iin) at=$&start
  echo "diode{$name}_ns = $&diode"
  echo "node{$name}_ns = $&node"
  echo "vstart{$name}_v = $&vstart"

  * OVERSHOOT
  * the peak of the current into IIN over its new level, as a share of I, on each rising change
  if rising
    let late = start + hold - 1n
    meas tran pin_peak max i(vsense) from=$&start to=$&late
    let overshoot = (pin_peak - pin_after)/unit
    echo "overshoot{$name} = $&overshoot"
  end

  let delays[k] = delay
  let new_levels[k] = pin_after
  if moved
    let bands[k] = 0.1*abs(pin_after - pin_before)
  end
  unlet moved pin_before pin_after pin_half pin_cross delay gate_q0 gate_q1 gate_at gate switch
  unlet diode_half diode_cross diode node vstart pin_peak overshoot
  let k = k + 1
end

* SETTLING
* from the Q edge to the last point of a 10 ps grid within 5 ns at which the current into IIN
* lies more than 10 % of the step away from its new level; a current still outside at 5 ns has
* no settling time
linearize i(vsense)
let k = 0
foreach name _0_1 _1_2 _2_1 _1_0 _0_2 _2_0
  let start = mid[k]
  let first = ceil(start/tstep)
  let last = floor((start + 5n)/tstep)
  let n = last
  while n ge first
    if abs(i(vsense)[n] - new_levels[k]) gt bands[k]
      break
    end
    let n = n - 1
  end
  if (n ge first) and (n lt last) and (bands[k] gt mark)
    let settle = (n*tstep - start)*1e9
    let settles[k] = settle
  end
  echo "settle{$name}_ns = $&settle"
  unlet settle
  let k = k + 1
end

* WORST
* A change without a delay or settling time leaves its mark and voids the worst.
if vecmin(delays) gt mark
  let delay_worst = vecmax(delays)
end
if vecmin(settles) gt mark
  let settle_worst = vecmax(settles)
end
echo "delay_worst_ns = $&delay_worst"
echo "settle_worst_ns = $&settle_worst"
.endc
.end
