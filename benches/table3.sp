* kw_icmp3 Table 3 bench
.param iu=40u
.csparam unit={iu}

* SUPPLIES AND CURRENTS
vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 0
iref iref 0 {iu}
iin vdd iin 0

xdut iin iref a b vdd vss vpw kw_icmp3

.control
set num_threads=1

* The sweep reaches 5.5 I in steps of I/200, so that the levels r I and 2 r I of every ratio r
* on a 0.005 grid fall on sweep points k and 2k (r = k/200).
let stop = 5.5*unit
let step = unit/200
dc iin 0 $&stop $&step

let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* LEVELS 0, I AND 2I
let a_at_0 = v(a)[0]/supply
let b_at_0 = v(b)[0]/supply
let a_at_1 = v(a)[200]/supply
let b_at_1 = v(b)[200]/supply
let a_at_2 = v(a)[400]/supply
let b_at_2 = v(b)[400]/supply
echo "a_at_0 = $&a_at_0"
echo "b_at_0 = $&b_at_0"
echo "a_at_1 = $&a_at_1"
echo "b_at_1 = $&b_at_1"
echo "a_at_2 = $&a_at_2"
echo "b_at_2 = $&b_at_2"

* THRESHOLDS
meas dc cross_a when v(a)=$&half fall=1
meas dc cross_b when v(b)=$&half fall=1
let th_a = cross_a/unit
let th_b = cross_b/unit
echo "th_a = $&th_a"
echo "th_b = $&th_b"

* REFERENCE RATIO
define holds(k) (v(a)[k] le low) and (v(b)[k] ge high) and (v(a)[2*k] le low) and (v(b)[2*k] le low)
let last = length(v(a)) - 1
let k = 200

if (v(a)[0] ge high) and (v(b)[0] ge high) and holds(k)
  let broken = 0
  while k gt 1
    let k = k - 1
    if not holds(k)
      let broken = 1
      break
    end
  end
  if broken
    let ref_low = (k + 1)/200
    echo "ref_low = $&ref_low"
  else
    echo "note: the mapping holds down to the lowest ratio swept, ref_low not measured"
  end

  let k = 200
  let broken = 0
  while 2*k + 2 le last
    let k = k + 1
    if not holds(k)
      let broken = 1
      break
    end
  end
  if broken
    let ref_high = (k - 1)/200
    echo "ref_high = $&ref_high"
  else
    echo "note: the mapping holds up to the highest ratio swept, ref_high not measured"
  end
else
  echo "note: the mapping fails at ratio 1, ref_low and ref_high not measured"
end
.endc
.end
