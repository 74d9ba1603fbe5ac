* kw_icmp3 measured table
.param iu=40u
.param hold=20n
.param edge=100p
.csparam unit={iu}
.csparam hold={hold}
.csparam edge={edge}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 0
iref iref 0 {iu}

* LINE CURRENT
* 0, I, 2I, I, 0, 2I, 0: every change between the three levels once. The source feeds IIN from
* ground, so the supply current counts the reference branch but not the line.
iin 0 iin pwl(0 0
+ {1*hold} 0 {1*hold+edge} {iu}
+ {2*hold} {iu} {2*hold+edge} {2*iu}
+ {3*hold} {2*iu} {3*hold+edge} {iu}
+ {4*hold} {iu} {4*hold+edge} 0
+ {5*hold} 0 {5*hold+edge} {2*iu}
+ {6*hold} {2*iu} {6*hold+edge} 0)

xdut iin iref a b vdd vss vpw kw_icmp3
ca a 0 10f
cb b 0 10f

.control
set num_threads=1

let stop = 7*hold
let tstep = 10p
tran $&tstep $&stop 0 $&tstep
* a uniform time grid, so that a time indexes the vectors
linearize

let supply = v(vdd)[0]
let half = supply/2

* DELAYS
* from the midpoint of each edge to the vdd/2 crossing of the output that changes; where both
* change (0 to 2I and back), the later one
let mid = hold*(1 + vector(6)) + edge/2
let start = mid[0]
meas tran cross_0_1 when v(a)=$&half fall=1 td=$&start
let start = mid[1]
meas tran cross_1_2 when v(b)=$&half fall=1 td=$&start
let start = mid[2]
meas tran cross_2_1 when v(b)=$&half rise=1 td=$&start
let start = mid[3]
meas tran cross_1_0 when v(a)=$&half rise=1 td=$&start
let start = mid[4]
meas tran cross_0_2a when v(a)=$&half fall=1 td=$&start
meas tran cross_0_2b when v(b)=$&half fall=1 td=$&start
let start = mid[5]
meas tran cross_2_0a when v(a)=$&half rise=1 td=$&start
meas tran cross_2_0b when v(b)=$&half rise=1 td=$&start

let delay_0_1_ns = (cross_0_1 - mid[0])*1e9
let delay_1_2_ns = (cross_1_2 - mid[1])*1e9
let delay_2_1_ns = (cross_2_1 - mid[2])*1e9
let delay_1_0_ns = (cross_1_0 - mid[3])*1e9
let delay_0_2_ns = (max(cross_0_2a, cross_0_2b) - mid[4])*1e9
let delay_2_0_ns = (max(cross_2_0a, cross_2_0b) - mid[5])*1e9
let skew_0_2_ns = abs(cross_0_2a - cross_0_2b)*1e9
let skew_2_0_ns = abs(cross_2_0a - cross_2_0b)*1e9
* Taken over the six names, so that a delay that failed leaves the worst and the rate undefined
* too. A vector filled entry by entry would keep its starting value where an entry failed.
let delay_worst_ns = max(max(max(delay_0_1_ns, delay_1_2_ns), max(delay_2_1_ns, delay_1_0_ns)), max(delay_0_2_ns, delay_2_0_ns))
echo "delay_0_1_ns = $&delay_0_1_ns"
echo "delay_1_2_ns = $&delay_1_2_ns"
echo "delay_2_1_ns = $&delay_2_1_ns"
echo "delay_1_0_ns = $&delay_1_0_ns"
echo "delay_0_2_ns = $&delay_0_2_ns"
echo "delay_2_0_ns = $&delay_2_0_ns"
echo "delay_worst_ns = $&delay_worst_ns"
echo "skew_0_2_ns = $&skew_0_2_ns"
echo "skew_2_0_ns = $&skew_2_0_ns"

* RATE
* A token must leave the outputs time for a full swing before the next one, taken here as twice
* the worst delay.
let token_rate_max_mhz = 1e3/(2*delay_worst_ns)
echo "token_rate_max_mhz = $&token_rate_max_mhz"

* SUPPLY CURRENT
* into the VDD pin, averaged over 2 ns that end 0.5 ns before the first 0, I and 2I leave; the
* reference branch is counted, the line current is not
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
* A and B 0.5 ns before each of the seven levels ends. Both outputs are high and low somewhere in
* the sequence, so the starting values below are always replaced.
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
.endc
.end
