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

* COPIES
* Copies of the first inverter's NMOS and PMOS, of a unit source and of an output switch, at the
* cell's sizes, for the hand checks of the gate drive and of the compliance. Each has supplies of
* its own, so that nothing it draws passes through the cell's pins.
vcopy vcopy 0 {vdd}
xdrive_n drive_n vcopy 0 0 sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1
vdrive_n drive_n 0 {vdd}
xdrive_p drive_p 0 vcopy vcopy sg13_hv_pmos w=1u l=0.6u ng=1 m=1
vdrive_p drive_p 0 0
xsource source_drain source_gate vcopy vcopy sg13_hv_pmos w=4u l=0.5u ng=2 m=1
vsource_gate source_gate 0 0
vsource_drain source_drain 0 0
xswitch 0 0 switch_source vcopy sg13_hv_pmos w=2u l=0.5u ng=1 m=1
vswitch_source switch_source 0 0

.control
set num_threads=1
op
* variables rather than vectors, because each analysis below starts a plot of its own
let supply = v(vdd)
set supply = $&supply
set step = 0.005
let half = supply/2
set half = $&half
echo "supply_v = $supply"

* DRIVE CURRENTS
* The mean drain current of the first inverter's NMOS and PMOS, gate at the full supply, while
* the gate of the output switch moves through the first half of its swing (the NMOS drain from
* VDD down to VDD/2, the PMOS drain from 0 up to VDD/2). The sweep's points are equally spaced,
* so their mean is the mean over the swing.
dc vdrive_n $half $supply $step
let drive_n = -mean(i(vdrive_n))*1e6
echo "drive_n_ua = $&drive_n"
dc vdrive_p 0 $half $step
let drive_p = mean(i(vdrive_p))*1e6
echo "drive_p_ua = $&drive_p"

* OUT swept from 0 V to the supply at level I, then at 2I. The compliance is the highest OUT at
* which the level stays within 2 % of its value at 0 V. A level that never falls that far leaves
* its figure without a value.
* Before each sweep the copies of the source and of the switch are biased as the cell's MS0 and
* MO0 (MS1 and MO1 at 2I) with OUT at 0 V: the source's gate on IREF and its drain on S, the
* switch's source on S with its gate and drain at 0 V. Their saturation voltages are the model's
* own (vdss of the PSP operating point).
foreach level 1 2
  if $level eq 2
    alter vq1 dc = $supply
  end
  * A drain that cannot be read keeps the mark -1e3, and both saturation voltages are then left
  * without a value.
  op
  let unit_drain = -1e3
  if $level eq 1
    let unit_drain = v(xdut.s0)
  else
    let unit_drain = v(xdut.s1)
  end
  let source_gate = v(iref)
  if unit_drain gt 0
    alter vsource_gate dc = $&source_gate
    alter vsource_drain dc = $&unit_drain
    alter vswitch_source dc = $&unit_drain
    op
    let vdss_source = @n.xsource.nsg13_hv_pmos[vdss]
    let vdss_switch = @n.xswitch.nsg13_hv_pmos[vdss]
  end
  echo "vdss_source_{$level}_v = $&vdss_source"
  echo "vdss_switch_{$level}_v = $&vdss_switch"
  unlet vdss_source vdss_switch

  dc vout 0 $supply $step
  let current = i(vout)/unit
  let floor = 0.98*current[0]
  let level_at_0 = current[0]
  echo "level_at_0_{$level} = $&level_at_0"
  meas dc compliance_{$level} when current=$&floor fall=1
end
.endc
.end
