* kw_icmp3 level rate
.param iu=40u
.param edge=100p
.param rline=162.5
.param cline=20f
.param levels=32
.param seed=1
.param idle=20n
.param hold_pass=10n
.param hold_fail=0.5n
.param steps=9
.csparam unit={iu}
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
iref iref 0 {iu}
iref_all iref_all 0 {iu}
iref_each iref_each 0 {iu}

* LINE
* Five pi sections (c/2, r, c/2), the source at the near end and IIN at the far end
.subckt rcline near far r=32.5 c=4f
c0 near 0 {c/2}
r1 near n1 {r}
c1 n1 0 {c}
r2 n1 n2 {r}
c2 n2 0 {c}
r3 n2 n3 {r}
c3 n3 0 {c}
r4 n3 n4 {r}
c4 n4 0 {c}
r5 n4 far {r}
c5 far 0 {c/2}
.ends rcline

* DECODERS
* Each copy has its own source, because each reading of the line has its own hold. The sources
* are rebuilt for every run.
iin 0 iin pwl(0 0 1 0)
xdut iin iref a b vdd vss vpw kw_icmp3
ca a 0 10f
cb b 0 10f

iin_all 0 near_all pwl(0 0 1 0)
xline_all near_all in_all rcline r={rline/5} c={cline/5}
xdut_all in_all iref_all a_all b_all vdd vss vpw kw_icmp3
ca_all a_all 0 10f
cb_all b_all 0 10f

iin_each 0 near_each pwl(0 0 1 0)
xline_each near_each in_each rcline r={rline} c={cline}
xdut_each in_each iref_each a_each b_each vdd vss vpw kw_icmp3
ca_each a_each 0 10f
cb_each b_each 0 10f

* the random levels and the count of each change, shared with the other rate bench
.include $ROOT/benches/level_sequence.inc

.control
set num_threads=1
set lines = ( "" _all _each )

* Every vector that a run's results update is made here, before the first run, so that it sits
* in the constant plot. A vector first made after a run belongs to that run's plot and is lost
* with it.
let tstep = 10p
let points = 4 + 4*levels
let current = 0*vector(points)
let want_a = 0*vector(levels)
let want_b = 0*vector(levels)
let good = hold_pass + 0*vector(3)
let bad = hold_fail + 0*vector(3)
let trial = good
let right = 0*vector(3)
let first_ok = 0*vector(3)
let fails = 0*vector(3)
let step = 0
let r = 0
let n = 0
let k = 0

* Table 3: (A, B) = (1, 1) at 0, (0, 1) at I, (0, 0) at 2I
let n = 0
while n < levels
  let want_a[n] = level[n] eq 0
  let want_b[n] = level[n] lt 2
  let n = n + 1
end

* SEARCH
* Run 0 checks that every copy reads every level right at hold_pass. Each later run takes the
* geometric middle of the last hold that read right and the last that did not.
let step = 0
while step le steps
  let stop = idle + levels*vecmax(trial) + 1n
  let finished = 0
  let r = 0
  foreach line $lines
    * (0, 0), (idle, 0), then each level n as its edge's end and the start of the next change
    let current[2] = idle
    let n = 0
    while n < levels
      let t = idle + n*trial[r]
      let current[4 + 4*n] = t + edge
      let current[5 + 4*n] = level[n]*unit
      let current[6 + 4*n] = t + trial[r]
      let current[7 + 4*n] = level[n]*unit
      let n = n + 1
    end
    alter @iin{$line}[pwl] = current
    let r = r + 1
  end

  * Steps of at most 50 ps found the same holds as 10 ps on the extracted cell, in a quarter of
  * the time.
  tran $&tstep $&stop 0 50p
  * A run cut short would be read as a wrong hold, so the search stops with an error.
  let finished = vecmax(time) ge stop - tstep
  if finished eq 0
    echo "the transient stopped short of $&stop s"
    quit 1
  end
  linearize v(vdd) v(a) v(b) v(a_all) v(b_all) v(a_each) v(b_each)
  let supply = v(vdd)[0]
  let half = supply/2

  * A and B on the last grid point at or before each change, against Table 3
  let r = 0
  foreach line $lines
    * a read that fails leaves the count short, so it counts as wrong
    let n = 0
    let count = 0
    while n < levels
      let k = floor((idle + (n + 1)*trial[r])/tstep)
      let count = count + (((v(a{$line})[k] gt half) eq want_a[n]) and ((v(b{$line})[k] gt half) eq want_b[n]))
      let n = n + 1
    end
    let right[r] = count eq levels
    let r = r + 1
  end

  if step eq 0
    let first_ok = right
  else
    let r = 0
    while r < 3
      if right[r]
        let good[r] = trial[r]
      else
        let bad[r] = trial[r]
        let fails[r] = fails[r] + 1
      end
      let r = r + 1
    end
  end
  let trial = sqrt(good*bad)
  destroy all
  let step = step + 1
end

* RESULT
* The shortest hold that read every level right, and its rate. A copy that failed at hold_pass,
* or never failed in the search, has no edge between the bounds and prints no value.
let r = 0
foreach line $lines
  if first_ok[r] and (fails[r] gt 0)
    let hold_ns = good[r]*1e9
    let rate_mhz = 1e-6/good[r]
    let fail_ns = bad[r]*1e9
    echo "level_hold{$line}_ns = $&hold_ns"
    echo "level_fail{$line}_ns = $&fail_ns"
    echo "level_rate{$line}_mhz = $&rate_mhz"
  else
    echo "level_hold{$line}_ns ="
    echo "level_fail{$line}_ns ="
    echo "level_rate{$line}_mhz ="
  end
  let r = r + 1
end
.endc
.end
