whole converter, coherent sine near Nyquist
.include $ROOT/circuits/hf_comparator.spice
.include $ROOT/circuits/hf_adc.spice

.param tsample=5n
.param fin=95.3125meg
.param amplitude={0.5*pow(10, -0.5/20)}
.param twarm=90n
.param npoints=128
.param latency=3

* supplies and references
vsup vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}

* 200 MHz clock, sampled on its falling edges at 2.5 ns + k * 5 ns
vclk clkin 0 pulse({vdd} 0 2.5n 50p 50p 2.45n {tsample})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rstin rst_n 50

* -0.5 dBFS at 95.3125 MHz (61 cycles in 128 samples), 50 ohm a side; the input stays half an
* LSB above the middle threshold for 18 cycles of a settled start, where no comparator is near its
* threshold, and the record starts with the tone
vinp inptone 0 sin({vcmi} {amplitude/2} {fin} {twarm} 0 0)
vinn inntone 0 sin({vcmi} {-amplitude/2} {fin} {twarm} 0 0)
vstillp inpsrc inptone pwl(0 7.8125m {twarm - 0.1n} 7.8125m {twarm} 0)
vstilln innsrc inntone pwl(0 -7.8125m {twarm - 0.1n} -7.8125m {twarm} 0)
rinp inpsrc inp 50
rinn innsrc inn 50

xadc inp inn refp refn clk rst_n d4 d3 d2 d1 d0 vdd 0 hf_adc

* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is set below for this corner's temperature
.param vcmb_start = 1.02
.ic v(xadc.xclock.h)=0 v(xadc.vcmb)={vcmb_start} v(xadc.xloop.sense)={(vrefp + vrefn)/2}

.csparam tsample={tsample}
.csparam tfirst={twarm+latency*tsample}
.csparam tlast={twarm+(latency+npoints)*tsample}
.csparam tpower={twarm}
.csparam npoints={npoints}
.csparam vsupply={vdd}
.csparam vtop={vrefp}
.csparam vbottom={vrefn}
.csparam vhalf={vdd/2}
.save v(d4) v(d3) v(d2) v(d1) v(d0) i(vsup) i(vrefp) i(vrefn) v(xadc.plb) v(xadc.outp) v(xadc.outn) v(xadc.vcmb) v(xadc.t16)
* ngspice drops trtol to 1 for the whole circuit once an XSPICE device is present. The
* encoder's bridges and d_cosim hold no analog charge, so xtrtol=7 restores the default
* (2.2 times less CPU at ss, held values within 0.4 mV and codes unchanged). reltol 2e-3
* is about 1 mV on the held nodes against a 27 mV held LSB.
.option reltol=2e-3
.control
set xtrtol=7

* VCMB's running track level falls with temperature like the followers' threshold: 1.1385,
* 1.0251 and 0.8970 V at ss, tt and ff from converter_ramp, with a long wait. The run cannot take
* it from a first cycle as the block benches do, because d_cosim does not start again after a reset.
if $temp > 27
  let vstart = 1.0251 - 2.209m*($temp - 27)
else
  let vstart = 1.0251 - 1.693m*($temp - 27)
end
alterparam vcmb_start = $&vstart
reset
tran 100p $&tlast

* held common mode just before each latch clock edge: its change over the four cycles before the
* tone, with the input still, shows that the loop has settled; over the record it moves with the
* code, through the preamps' kick on the T/H outputs
let held_cm = (v(xadc.outp) + v(xadc.outn))/2 - v(xadc.t16)
let before = vector(4)
let k = 0
while k < 4
  let tedge = $&tpower - 21n + k*$&tsample
  meas tran tplb when v(xadc.plb)=$&vhalf fall=1 td=$&tedge
  let tfrom = tplb - 0.4n
  let tto = tplb - 0.05n
  meas tran level avg held_cm from=$&tfrom to=$&tto
  let before[k] = level
  let k = k + 1
end
let held_cm_drift_mv = abs(before[3] + before[2] - before[1] - before[0])/2*1e3
let held_cm_level_mv = vecmax(abs(before))*1e3
echo "held_cm_drift_mv = $&held_cm_drift_mv"
echo "held_cm_level_mv = $&held_cm_level_mv"
let tlate = $&tlast - 2.6n
meas tran vcmb_track_v find v(xadc.vcmb) at=$&tlate
echo "vcmb_track_v = $&vcmb_track_v"

* supply plus the power into the ladder, over the recorded cycles
meas tran isupply avg i(vsup) from=$&tpower to=$&tlast
meas tran irefp avg i(vrefp) from=$&tpower to=$&tlast
meas tran irefn avg i(vrefn) from=$&tpower to=$&tlast
let power_mw = -(isupply*$&vsupply + irefp*$&vtop + irefn*$&vbottom)*1e3
echo "power_mw = $&power_mw"

* codes read at the CLK rise, midway between two updates of the output register
linearize v(d4) v(d3) v(d2) v(d1) v(d0)
let codes = vector($&npoints)
let k = 0
while k < $&npoints
  let index = floor(($&tfirst + k*$&tsample)/100p + 0.5)
  let codes[k] = 16*(v(d4)[index] gt 0.9) + 8*(v(d3)[index] gt 0.9) + 4*(v(d2)[index] gt 0.9) + 2*(v(d1)[index] gt 0.9) + (v(d0)[index] gt 0.9)
  let k = k + 1
end
setplot new
let code = tran2.codes
wrdata codes.txt code
.endc
.end
