* kw_isteer output compliance
.param iu=40u
.csparam unit={iu}

* SUPPLIES AND STATE
vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 0
iref iref 0 {iu}
vq1 q1 0 0
vq0 q0 0 {vdd}
vout out 0 0

xdut q1 q0 iref out vdd vss vpw kw_isteer

.control
set num_threads=1
op
* variables rather than vectors, because each analysis below starts a plot of its own
let supply = v(vdd)
set supply = $&supply
set step = 0.005

* OUT swept from 0 V to the supply at level I, then at 2I. The compliance is the highest OUT at
* which the level stays within 2 % of its value at 0 V. A level that never falls that far leaves
* its figure without a value.
foreach level 1 2
  if $level eq 2
    alter vq1 dc = $supply
  end
  dc vout 0 $supply $step
  let current = i(vout)/unit
  let floor = 0.98*current[0]
  let level_at_0 = current[0]
  echo "level_at_0_{$level} = $&level_at_0"
  meas dc compliance_{$level} when current=$&floor fall=1
end
.endc
.end
