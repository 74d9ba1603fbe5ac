* kw_isteer level bench
.param iu=40u
.param rline=162.5
.csparam unit={iu}
.csparam supply={vdd}

* SUPPLIES AND REFERENCES
* The encoder and the decoder have their own reference, as in the link.
vdd vdd 0 {vdd}
vss vss 0 0
vpw vpw 0 0
iref_enc iref_enc 0 {iu}
iref_dec iref_dec 0 {iu}

* ENCODER
vq1 q1 0 0
vq0 q0 0 0
xdut q1 q0 iref_enc out vdd vss vpw kw_isteer

* LINE AND DECODER
* the paper's 10 mm line read in all, its resistance alone; vsense reads the current into IIN
rline out far {rline}
vsense far iin 0
xdec iin iref_dec a b vdd vss vpw kw_icmp3

.control
set num_threads=1

* LEVELS
* one operating point per state, (0, 0), (0, 1) and (1, 1). Every plot is dropped before each
* run, so that a failed one leaves no earlier current to read.
* A level is read only while both inputs sit where they were set, so that an input left at its
* earlier value prints no number.
op
let level_0 = abs(i(vsense))/unit
echo "level_0 = $&level_0"

destroy all
alter vq0 dc = $&supply
op
if (abs(v(q1)) lt 1m) and (abs(v(q0) - supply) lt 1m)
  let level_1 = i(vsense)/unit
end
echo "level_1 = $&level_1"

destroy all
alter vq1 dc = $&supply
op
if (abs(v(q1) - supply) lt 1m) and (abs(v(q0) - supply) lt 1m)
  let level_2 = i(vsense)/unit
end
echo "level_2 = $&level_2"
.endc
.end
