input transmission gate on-resistance over the input range

vsup vdd 0 {vdd}
vbias vbn 0 0
vcm vcmb 0 1.2  $ near the loop value at every corner

* track state, gates at the rails
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

vinp vinp 0 0.9
vinn vinn 0 0.9
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold

* 100 uA out of the input plate, and 100 uA across the hold nodes
iplate xth.platep 0 100u
ihold xth.holdp xth.holdn 100u

.csparam chold=1p
.save v(vinp) v(xth.platep) v(xth.holdp) v(xth.holdn)
.control
op
let r_reset = abs(v(xth.holdp) - v(xth.holdn))/100e-6
set reset_ohm = "$&r_reset"
dc vinp 0.65 1.15 0.01
let ron = (v(vinp) - v(xth.platep))/100e-6
let ron_min_ohm = vecmin(ron)
let ron_max_ohm = vecmax(ron)
let ron_spread_ps = (ron_max_ohm - ron_min_ohm)*chold*1e12
let track_tau_ps = (50 + ron_max_ohm + $reset_ohm/2)*chold*1e12
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_ps = $&ron_spread_ps"
echo "track_tau_ps = $&track_tau_ps"
.endc
.end
