whole converter on a slow ramp
.include $ROOT/circuits/hf_comparator.spice
.include $ROOT/circuits/hf_adc.spice

.param duty=0.5
.param tsample=5n
.param tstart=90n
.param nramp=142
.param tramp={nramp*tsample}
.param vspan=1.1

* supplies and references
vsup vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}

* 200 MHz clock, high for duty of the period, sampled on its falling edges at 2.5 ns + k * 5 ns
vclk clkin 0 pulse({vdd} 0 2.5n 50p 50p {(1 - duty)*tsample - 50p} {tsample})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rstin rst_n 50

* ramp over 1.1 Vpp differential, 50 ohm a side, 18 cycles into a settled start
vinp inpsrc 0 pwl(0 {vcmi-vspan/4} {tstart} {vcmi-vspan/4} {tstart+tramp} {vcmi+vspan/4})
vinn innsrc 0 pwl(0 {vcmi+vspan/4} {tstart} {vcmi+vspan/4} {tstart+tramp} {vcmi-vspan/4})
rinp inpsrc inp 50
rinn innsrc inn 50

xadc inp inn refp refn clk rst_n d4 d3 d2 d1 d0 vdd 0 hf_adc

* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is set below for this corner's temperature
.param vcmb_start = 1.02
.ic v(xadc.xclock.h)=0 v(xadc.vcmb)={vcmb_start} v(xadc.xloop.sense)={(vrefp + vrefn)/2}

.csparam tsample={tsample}
.csparam tstart={tstart}
.csparam tfirst={tstart+5n}
.csparam tlast={tstart+tramp+20n}
.csparam vhalf={vdd/2}
.csparam samples_per_lsb={0.03125/(vspan/nramp)}
.save v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.pl) v(xadc.plb) v(xadc.outp) v(xadc.outn) v(xadc.vcmb)
.save v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31)
* ngspice drops trtol to 1 for the whole circuit once an XSPICE device is present. The
* encoder's bridges and d_cosim hold no analog charge, so xtrtol=7 restores the default
* (2.2 times less CPU at ss, held values within 0.4 mV and codes unchanged). reltol 2e-3
* is about 1 mV on the held nodes against a 27 mV held LSB.
.option reltol=2e-3
.control
set xtrtol=7

* VCMB's running track level falls with temperature like the followers' threshold: 1.1385,
* 1.0251 and 0.8970 V at ss, tt and ff from this deck, with a long wait. The run cannot take it
* from a first cycle as the block benches do, because d_cosim does not start again after a reset.
if $temp > 27
  let vstart = 1.0251 - 2.209m*($temp - 27)
else
  let vstart = 1.0251 - 1.693m*($temp - 27)
end
alterparam vcmb_start = $&vstart
reset
tran 100p $&tlast

* held common mode just before each latch clock edge: its change over the last four cycles before
* the ramp, with the input still, shows that the loop has settled; over the ramp it moves with the
* code, through the preamps' kick on the T/H outputs
let held_cm = (v(xadc.outp) + v(xadc.outn))/2 - v(xadc.t16)
let held_diff = v(xadc.outn) - v(xadc.outp)
let before = vector(4)
let k = 0
while k < 4
  let tedge = $&tstart - 21n + k*$&tsample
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
let tlate = $&tstart - 2.6n
meas tran vcmb_track_v find v(xadc.vcmb) at=$&tlate
echo "vcmb_track_v = $&vcmb_track_v"

* held values and common mode over the ramp
let count = floor(($&tlast - $&tfirst)/$&tsample)
let levels = vector(count)
let held = vector(count)
let k = 0
while k < count
  let tedge = $&tfirst + k*$&tsample - 1n
  meas tran tplb when v(xadc.plb)=$&vhalf fall=1 td=$&tedge
  let tfrom = tplb - 0.4n
  let tto = tplb - 0.05n
  meas tran level avg held_cm from=$&tfrom to=$&tto
  meas tran value avg held_diff from=$&tfrom to=$&tto
  let levels[k] = level
  let held[k] = value
  let k = k + 1
end
let held_cm_ramp_mv = vecmax(abs(levels))*1e3
echo "held_cm_ramp_mv = $&held_cm_ramp_mv"

echo "samples_per_lsb = $&samples_per_lsb"
linearize v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.pl) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31)

* ladder taps at each latch clock edge against their static values
meas tran tpl when v(xadc.pl)=$&vhalf rise=2
let held_lsb = 2*(v(xadc.t17)[0] - v(xadc.t16)[0])
let tap_error = 0
let edge = 0
let edges = floor(($&tlast - tpl)/$&tsample)
while edge < edges
  let index = floor((tpl + edge*$&tsample)/100p + 0.5)
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let deviation = abs(v(xadc.t$tap)[index] - v(xadc.t$tap)[0])
    if deviation gt tap_error
      let tap_error = deviation
    end
  end
  let edge = edge + 1
end
let tap_error_lsb = tap_error/held_lsb
echo "tap_error_lsb = $&tap_error_lsb"

* codes read at the CLK rise, midway between two updates of the output register
let count = floor(($&tlast - $&tfirst)/$&tsample)
let codes = vector(count)
let k = 0
while k < count
  let index = floor(($&tfirst + k*$&tsample)/100p + 0.5)
  let codes[k] = 16*(v(d4)[index] gt 0.9) + 8*(v(d3)[index] gt 0.9) + 4*(v(d2)[index] gt 0.9) + 2*(v(d1)[index] gt 0.9) + (v(d0)[index] gt 0.9)
  let k = k + 1
end
setplot new
let code = tran2.codes
let held_v = tran1.held
wrdata codes.txt code
wrdata held.txt held_v
.endc
.end
