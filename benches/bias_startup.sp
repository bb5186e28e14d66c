bias start-up from a 1 us supply ramp
vsup vdd 0 pwl(0 0 1u {vdd} 10u {vdd})
xbias vbn vbp vbpc vdd 0 hf_bias

* loads: two follower sinks, 62 preamp tails with cascodes
xsink1 sink1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 m=16 ad=29 as=29 pd=200.6 ps=200.6
xsink2 sink2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 m=16 ad=29 as=29 pd=200.6 ps=200.6
vs1 vdd sink1 0
vs2 vdd sink2 0
xtail tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=62 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasc taild vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=62 ad=4.64 as=4.64 pd=32.58 ps=32.58
vtail taild 0 0.9

.save v(vbn) v(vbp) v(vbpc) v(vdd) i(vs1) i(vtail) @m.xbias.xst.msky130_fd_pr__nfet_01v8[id] @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
.control
tran 2n 4u
let iref = @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let ifinal = iref[length(iref)-1]
let iref_ua = ifinal*1e6
meas tran tsettle when iref=0.9*ifinal rise=last
let startup_us = (tsettle - 1e-6)*1e6
if startup_us < 0
  let startup_us = 0
end
let istart = @m.xbias.xst.msky130_fd_pr__nfet_01v8[id]
let startup_off_na = abs(istart[length(istart)-1])*1e9
let isink = i(vs1)
let sink_ma = isink[length(isink)-1]*1e3
let itail = i(vtail)
let tail_ua = itail[length(itail)-1]*1e6/62
echo "iref_ua = $&iref_ua"
echo "startup_us = $&startup_us"
echo "startup_off_na = $&startup_off_na"
echo "sink_ma = $&sink_ma"
echo "tail_ua = $&tail_ua"
print vbn[length(vbn)-1] vbp[length(vbp)-1] vbpc[length(vbpc)-1]
.endc
.end
