* kw_isteer into kw_icmp3 through the line, each with its own reference
.param iu=40u
.param rline=162.5
.csparam unit={iu}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 0

* ENCODER
* Q1 and Q0 copy VDD with a gain of 0 or 1, and IREF draws r I. The control block sets both
* for each case.
eq1 q1 0 vdd 0 0
eq0 q0 0 vdd 0 0
iref_enc iref_enc 0 {iu}
xenc q1 q0 iref_enc out vdd vss vpw kw_isteer

* LINE
* 10 mm read in all; vsense reads the current into IIN
rline out line {rline}
vsense line iin 0

* DECODER
iref_dec iref_dec 0 {iu}
xdec iin iref_dec a b vdd vss vpw kw_icmp3

.control
set num_threads=1

* DECODED LEVELS
* A case reads 1 when A and B decode as sent, (1, 1) at level 0, (0, 1) at level 1 and (0, 0) at
* level 2. As in the Table 3 bench, a 1 must be at least 0.9 vdd and a 0 at most 0.1 vdd. A failed
* operating point leaves its case without a value, and every plot is dropped before the next one so
* that no earlier case's vectors can be read.
foreach ratio 085 100 130
  foreach level 0 1 2
    destroy all
    let current = unit*$ratio/100
    let gain_0 = $level ge 1
    let gain_1 = $level ge 2
    let want_a = $level eq 0
    let want_b = $level le 1
    alter iref_enc dc = $&current
    alter eq0 gain = $&gain_0
    alter eq1 gain = $&gain_1
    op

    let supply = v(vdd)
    let ok_a = want_a*(v(a) ge 0.9*supply) + (1 - want_a)*(v(a) le 0.1*supply)
    let ok_b = want_b*(v(b) ge 0.9*supply) + (1 - want_b)*(v(b) le 0.1*supply)
    let decoded = ok_a*ok_b
    echo "r{$ratio}_level_{$level} = $&decoded"

    let line_ua = i(vsense)*1e6
    let line_share = i(vsense)/unit
    let volts_a = v(a)
    let volts_b = v(b)
    echo "note: r$ratio level $level IIN $&line_ua uA ($&line_share I), A $&volts_a V, B $&volts_b V"
  end
end
.endc
.end
