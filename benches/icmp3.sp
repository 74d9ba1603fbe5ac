* kw_icmp3 measured table
.param iu=40u
.param hold=20n
.param edge=100p
.param rline=162.5
.param cline=20f
.param fcin=100meg
.csparam unit={iu}
.csparam hold={hold}
.csparam edge={edge}
.csparam fcin={fcin}

* SUPPLIES AND REFERENCES
* The copies behind the line draw from vddx, so that i(vdd) counts the copy without the line alone.
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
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

* LINE CURRENT
* 0, I, 2I, I, 0, 2I, 0: every change between the three levels once. The source feeds IIN from
* ground, so the supply current counts the reference branch but not the line. The copies behind
* the line get the same current through fall and feach. The AC current serves the input
* capacitance alone.
iin 0 src ac 1 pwl(0 0
+ {1*hold} 0 {1*hold+edge} {iu}
+ {2*hold} {iu} {2*hold+edge} {2*iu}
+ {3*hold} {2*iu} {3*hold+edge} {iu}
+ {4*hold} {iu} {4*hold+edge} 0
+ {5*hold} 0 {5*hold+edge} {2*iu}
+ {6*hold} {2*iu} {6*hold+edge} 0)
vsense src iin 0
fall 0 near_all vsense 1
feach 0 near_each vsense 1

* DECODERS
* no line, the line read in all (162.5 ohm and 20 fF over five sections) and read per section
* (162.5 ohm and 20 fF in each)
xdut iin iref a b vdd vss vpw kw_icmp3
ca a 0 10f
cb b 0 10f

xline_all near_all iin_all rcline r={rline/5} c={cline/5}
xdut_all iin_all iref_all a_all b_all vddx vss vpw kw_icmp3
ca_all a_all 0 10f
cb_all b_all 0 10f

xline_each near_each iin_each rcline r={rline} c={cline}
xdut_each iin_each iref_each a_each b_each vddx vss vpw kw_icmp3
ca_each a_each 0 10f
cb_each b_each 0 10f

.control
set num_threads=1

let stop = 7*hold
let tstep = 10p
let finished = 0
tran $&tstep $&stop 0 $&tstep
* A transient cut short would leave later reads on stale values, so the run stops with an error.
let finished = vecmax(time) ge stop - tstep
if finished eq 0
  echo "the transient stopped short of $&stop s"
  quit 1
end
* a uniform time grid, so that a time indexes the vectors
linearize

let supply = v(vdd)[0]
let half = supply/2

* DELAYS
* from the midpoint of each edge to the vdd/2 crossing of the output that changes; where both
* change (0 to 2I and back), the later one. The names of the copies behind the line end in _all
* and _each.
let mid = hold*(1 + vector(6)) + edge/2
set lines = ( "" _all _each )
foreach line $lines
  let start = mid[0]
  meas tran cross_0_1{$line} when v(a{$line})=$&half fall=1 td=$&start
  let start = mid[1]
  meas tran cross_1_2{$line} when v(b{$line})=$&half fall=1 td=$&start
  let start = mid[2]
  meas tran cross_2_1{$line} when v(b{$line})=$&half rise=1 td=$&start
  let start = mid[3]
  meas tran cross_1_0{$line} when v(a{$line})=$&half rise=1 td=$&start
  let start = mid[4]
  meas tran cross_0_2a{$line} when v(a{$line})=$&half fall=1 td=$&start
  meas tran cross_0_2b{$line} when v(b{$line})=$&half fall=1 td=$&start
  let start = mid[5]
  meas tran cross_2_0a{$line} when v(a{$line})=$&half rise=1 td=$&start
  meas tran cross_2_0b{$line} when v(b{$line})=$&half rise=1 td=$&start

  * A failed measure leaves its vector undefined, so every name below that uses it stays
  * undefined too and prints without a value.
  let delay_0_1 = (cross_0_1{$line} - mid[0])*1e9
  let delay_1_2 = (cross_1_2{$line} - mid[1])*1e9
  let delay_2_1 = (cross_2_1{$line} - mid[2])*1e9
  let delay_1_0 = (cross_1_0{$line} - mid[3])*1e9
  let delay_0_2 = (max(cross_0_2a{$line}, cross_0_2b{$line}) - mid[4])*1e9
  let delay_2_0 = (max(cross_2_0a{$line}, cross_2_0b{$line}) - mid[5])*1e9
  let skew_0_2 = abs(cross_0_2a{$line} - cross_0_2b{$line})*1e9
  let skew_2_0 = abs(cross_2_0a{$line} - cross_2_0b{$line})*1e9
  let delay_worst = max(max(max(delay_0_1, delay_1_2), max(delay_2_1, delay_1_0)), max(delay_0_2, delay_2_0))
  echo "delay_0_1{$line}_ns = $&delay_0_1"
  echo "delay_1_2{$line}_ns = $&delay_1_2"
  echo "delay_2_1{$line}_ns = $&delay_2_1"
  echo "delay_1_0{$line}_ns = $&delay_1_0"
  echo "delay_0_2{$line}_ns = $&delay_0_2"
  echo "delay_2_0{$line}_ns = $&delay_2_0"
  echo "delay_worst{$line}_ns = $&delay_worst"
  echo "skew_0_2{$line}_ns = $&skew_0_2"
  echo "skew_2_0{$line}_ns = $&skew_2_0"

  * A delay that failed must not leave the previous line's value behind.
  unlet delay_0_1 delay_1_2 delay_2_1 delay_1_0 delay_0_2 delay_2_0 skew_0_2 skew_2_0 delay_worst
end

* SUPPLY CURRENT
* into the VDD pin of the copy without the line, averaged over 2 ns that end 0.5 ns before the
* first 0, I and 2I leave; the reference branch is counted, the line current is not
let level_end = hold*(1 + vector(3)) - 0.5n
let level_start = level_end - 2n
let from = level_start[0]
let to = level_end[0]
meas tran supply_0 avg i(vdd) from=$&from to=$&to
let from = level_start[1]
let to = level_end[1]
meas tran supply_1 avg i(vdd) from=$&from to=$&to
let from = level_start[2]
let to = level_end[2]
meas tran supply_2 avg i(vdd) from=$&from to=$&to
let idd_0_ua = -supply_0*1e6
let idd_1_ua = -supply_1*1e6
let idd_2_ua = -supply_2*1e6
echo "idd_0_ua = $&idd_0_ua"
echo "idd_1_ua = $&idd_1_ua"
echo "idd_2_ua = $&idd_2_ua"

* SWING
* A and B of the copy without the line 0.5 ns before each of the seven levels ends. Both outputs
* are high and low somewhere in the sequence, so the starting values below are always replaced.
compose logic_a values 1 0 0 0 1 0 1
compose logic_b values 1 1 0 1 1 0 1
let high_min = 1e3
let low_max = -1e3
let n = 0
while n lt 7
  let k = floor(((n + 1)*hold - 0.5n)/tstep + 0.5)
  let level_a = v(a)[k]/supply
  let level_b = v(b)[k]/supply
  if logic_a[n]
    let high_min = min(high_min, level_a)
  else
    let low_max = max(low_max, level_a)
  end
  if logic_b[n]
    let high_min = min(high_min, level_b)
  else
    let low_max = max(low_max, level_b)
  end
  let n = n + 1
end
echo "high_min_over_vdd = $&high_min"
echo "low_max_over_vdd = $&low_max"

* INPUT VOLTAGE
* the diode's voltage at I/2 (where node a trips) and at I, with the line current held at each.
* Every plot is dropped before each analysis, so that a failed one leaves no earlier v(iin) to read.
destroy all
let current = unit/2
compose held values 0 $&current 1 $&current
alter @iin[pwl] = held
op
let vin_half_v = v(iin)
echo "vin_half_v = $&vin_half_v"

destroy all
let current = unit
compose held values 0 $&current 1 $&current
alter @iin[pwl] = held
op
let vin_1_v = v(iin)
echo "vin_1_v = $&vin_1_v"

* INPUT CAPACITANCE
* from the imaginary part of the admittance at IIN, with 1 A of AC current into the pin, at 0
* and at I
destroy all
compose held values 0 0 1 0
alter @iin[pwl] = held
ac lin 1 $&fcin $&fcin
let cin_0_ff = imag(1/v(iin))/(2*pi*fcin)*1e15
echo "cin_0_ff = $&cin_0_ff"

destroy all
let current = unit
compose held values 0 $&current 1 $&current
alter @iin[pwl] = held
ac lin 1 $&fcin $&fcin
let cin_1_ff = imag(1/v(iin))/(2*pi*fcin)*1e15
echo "cin_1_ff = $&cin_1_ff"
.endc
.end
