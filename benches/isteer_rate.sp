* kw_isteer level rate
.param iu=40u
.param edge=100p
.param rline=162.5
.param levels=32
.param seed=1
.param idle=20n
.param hold_pass=10n
.param hold_fail=0.1n
.param steps=9
.csparam unit={iu}
.csparam supply={vdd}
.csparam edge={edge}
.csparam levels={levels}
.csparam seed={seed}
.csparam idle={idle}
.csparam hold_pass={hold_pass}
.csparam hold_fail={hold_fail}
.csparam steps={steps}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 0
iref_enc iref_enc 0 {iu}
iref_dec iref_dec 0 {iu}

* ENCODER, LINE AND DECODER
* The inputs are rebuilt for every run.
vq1 q1 0 pwl(0 0 1 0)
vq0 q0 0 pwl(0 0 1 0)
xdut q1 q0 iref_enc out vdd vss vpw kw_isteer
rline out far {rline}
vsense far iin 0
xdec iin iref_dec a b vdd vss vpw kw_icmp3
ca a 0 10f
cb b 0 10f

* the random levels and the count of each change, shared with the other rate bench
.include $ROOT/benches/level_sequence.inc

.control
set num_threads=1
option method=gear

* Every vector that a run's results update is made here, before the first run, so that it sits
* in the constant plot. A vector first made after a run belongs to that run's plot and is lost
* with it.
let tstep = 1p
let max_step = 10p
let points = 4 + 4*levels
let bits_1 = 0*vector(points)
let bits_0 = 0*vector(points)
let mark = -1e3
let settled = mark + 0*vector(3)
let good = hold_pass
let bad = hold_fail
let trial = hold_pass
let right = 0
let first_ok = 0
let fails = 0
let finished = 0
let step = 0
let count = 0
let from = 0
let n = 0
let k = 0
let t = 0
let v1 = 0
let v0 = 0

* SETTLED LEVELS
* the current into IIN at (Q1, Q0) = (0, 0), (0, 1) and (1, 1), from an operating point each; a
* level that its operating point failed to give keeps the mark, far below any current, and stops
* the search
compose q1_states values 0 0 1
compose q0_states values 0 1 1
let k = 0
while k lt 3
  destroy all
  let v1 = q1_states[k]*supply
  let v0 = q0_states[k]*supply
  compose held_1 values 0 $&v1 1 $&v1
  compose held_0 values 0 $&v0 1 $&v0
  alter @vq1[pwl] = held_1
  alter @vq0[pwl] = held_0
  op
  if (abs(v(q1) - v1) lt 1m) and (abs(v(q0) - v0) lt 1m)
    let settled[k] = i(vsense)
  end
  let k = k + 1
end
destroy all
if vecmin(settled) le mark
  echo "a level's operating point failed, so the hold is not searched"
  quit 1
end

* SEARCH
* Run 0 checks that every level settles at hold_pass. Each later run takes the geometric middle
* of the last hold that settled and the last that did not.
let step = 0
while step le steps
  let stop = idle + levels*trial + 1n
  let finished = 0

  * (0, 0), (idle, 0), then each level n as its edge's end and the start of the next change;
  * level I is (0, 1) and level 2I is (1, 1)
  let bits_1[2] = idle
  let bits_0[2] = idle
  let n = 0
  while n < levels
    let t = idle + n*trial
    let bits_1[4 + 4*n] = t + edge
    let bits_1[5 + 4*n] = (level[n] eq 2)*supply
    let bits_1[6 + 4*n] = t + trial
    let bits_1[7 + 4*n] = (level[n] eq 2)*supply
    let bits_0[4 + 4*n] = t + edge
    let bits_0[5 + 4*n] = (level[n] gt 0)*supply
    let bits_0[6 + 4*n] = t + trial
    let bits_0[7 + 4*n] = (level[n] gt 0)*supply
    let n = n + 1
  end
  alter @vq1[pwl] = bits_1
  alter @vq0[pwl] = bits_0

  tran $&tstep $&stop 0 $&max_step
  * A run cut short would be read as a hold that did not settle, so the search stops with an error.
  let finished = vecmax(time) ge stop - tstep
  if finished eq 0
    echo "the transient stopped short of $&stop s"
    quit 1
  end
  linearize i(vsense)

  * The current into IIN on the last 1 ps grid point at or before each change, against the level
  * within 10 % of the step into it; a read that fails leaves the count short, so it counts as not
  * settled. On a 10 ps grid the read flipped between right and wrong within 3 % of the edge's
  * hold, as the grid moved against the changes.
  let from = 0
  let n = 0
  let count = 0
  while n < levels
    let k = floor((idle + (n + 1)*trial)/tstep)
    let band = 0.1*abs(settled[level[n]] - settled[from])
    let count = count + (abs(i(vsense)[k] - settled[level[n]]) le band)
    let from = level[n]
    let n = n + 1
  end
  let right = count eq levels

  if step eq 0
    let first_ok = right
  else
    if right
      let good = trial
    else
      let bad = trial
      let fails = fails + 1
    end
  end
  let trial = sqrt(good*bad)
  destroy all
  let step = step + 1
end

* RESULT
* The shortest hold at which every level settled, and its rate. A search that failed at
* hold_pass, or never failed, has no edge between the bounds and prints no value.
if first_ok and (fails gt 0)
  let hold_ns = good*1e9
  let rate_mhz = 1e-6/good
  let fail_ns = bad*1e9
  echo "level_hold_ns = $&hold_ns"
  echo "level_fail_ns = $&fail_ns"
  echo "level_rate_mhz = $&rate_mhz"
else
  echo "level_hold_ns ="
  echo "level_fail_ns ="
  echo "level_rate_mhz ="
end
.endc
.end
