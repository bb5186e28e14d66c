track-and-hold spectrum, 128 coherent samples of a 95.3125 MHz tone

* supply and references
vsup vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* -0.5 dBFS differential tone, 61 cycles in 128 samples, 50 ohm a side, from 75 ns of a settled
* start; the record starts at the next sampling edge
vcm cm 0 {vcmi}
vtp sp cm sin(0 0.236 95.3125meg 75n 0 0)
vtn sn cm sin(0 -0.236 95.3125meg 75n 0 0)
rsp sp vinp 50
rsn sn vinn 50

* clock, sampled on the falling edge
vclk clkin 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk clkin clk 50
xclk clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cpe pe 0 20f  $ encoder clock input, estimate

* bias, ladder, common-mode loop
xbias vbn vbp vbpc vdd 0 hf_bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xcm vcmb t16 outp outn pr vbn vbp vdd 0 hf_cm_loop

* device under test
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold

* 31 preamps; latch input pairs and the latch clock lines as estimates, to keep the record short
xpre1 outn outp t1 t31 pa1 pb1 pr vbp vbpc vdd 0 hf_preamp
cpa1 pa1 0 70f
cpb1 pb1 0 70f
xpre2 outn outp t2 t30 pa2 pb2 pr vbp vbpc vdd 0 hf_preamp
cpa2 pa2 0 70f
cpb2 pb2 0 70f
xpre3 outn outp t3 t29 pa3 pb3 pr vbp vbpc vdd 0 hf_preamp
cpa3 pa3 0 70f
cpb3 pb3 0 70f
xpre4 outn outp t4 t28 pa4 pb4 pr vbp vbpc vdd 0 hf_preamp
cpa4 pa4 0 70f
cpb4 pb4 0 70f
xpre5 outn outp t5 t27 pa5 pb5 pr vbp vbpc vdd 0 hf_preamp
cpa5 pa5 0 70f
cpb5 pb5 0 70f
xpre6 outn outp t6 t26 pa6 pb6 pr vbp vbpc vdd 0 hf_preamp
cpa6 pa6 0 70f
cpb6 pb6 0 70f
xpre7 outn outp t7 t25 pa7 pb7 pr vbp vbpc vdd 0 hf_preamp
cpa7 pa7 0 70f
cpb7 pb7 0 70f
xpre8 outn outp t8 t24 pa8 pb8 pr vbp vbpc vdd 0 hf_preamp
cpa8 pa8 0 70f
cpb8 pb8 0 70f
xpre9 outn outp t9 t23 pa9 pb9 pr vbp vbpc vdd 0 hf_preamp
cpa9 pa9 0 70f
cpb9 pb9 0 70f
xpre10 outn outp t10 t22 pa10 pb10 pr vbp vbpc vdd 0 hf_preamp
cpa10 pa10 0 70f
cpb10 pb10 0 70f
xpre11 outn outp t11 t21 pa11 pb11 pr vbp vbpc vdd 0 hf_preamp
cpa11 pa11 0 70f
cpb11 pb11 0 70f
xpre12 outn outp t12 t20 pa12 pb12 pr vbp vbpc vdd 0 hf_preamp
cpa12 pa12 0 70f
cpb12 pb12 0 70f
xpre13 outn outp t13 t19 pa13 pb13 pr vbp vbpc vdd 0 hf_preamp
cpa13 pa13 0 70f
cpb13 pb13 0 70f
xpre14 outn outp t14 t18 pa14 pb14 pr vbp vbpc vdd 0 hf_preamp
cpa14 pa14 0 70f
cpb14 pb14 0 70f
xpre15 outn outp t15 t17 pa15 pb15 pr vbp vbpc vdd 0 hf_preamp
cpa15 pa15 0 70f
cpb15 pb15 0 70f
xpre16 outn outp t16 t16 pa16 pb16 pr vbp vbpc vdd 0 hf_preamp
cpa16 pa16 0 70f
cpb16 pb16 0 70f
xpre17 outn outp t17 t15 pa17 pb17 pr vbp vbpc vdd 0 hf_preamp
cpa17 pa17 0 70f
cpb17 pb17 0 70f
xpre18 outn outp t18 t14 pa18 pb18 pr vbp vbpc vdd 0 hf_preamp
cpa18 pa18 0 70f
cpb18 pb18 0 70f
xpre19 outn outp t19 t13 pa19 pb19 pr vbp vbpc vdd 0 hf_preamp
cpa19 pa19 0 70f
cpb19 pb19 0 70f
xpre20 outn outp t20 t12 pa20 pb20 pr vbp vbpc vdd 0 hf_preamp
cpa20 pa20 0 70f
cpb20 pb20 0 70f
xpre21 outn outp t21 t11 pa21 pb21 pr vbp vbpc vdd 0 hf_preamp
cpa21 pa21 0 70f
cpb21 pb21 0 70f
xpre22 outn outp t22 t10 pa22 pb22 pr vbp vbpc vdd 0 hf_preamp
cpa22 pa22 0 70f
cpb22 pb22 0 70f
xpre23 outn outp t23 t9 pa23 pb23 pr vbp vbpc vdd 0 hf_preamp
cpa23 pa23 0 70f
cpb23 pb23 0 70f
xpre24 outn outp t24 t8 pa24 pb24 pr vbp vbpc vdd 0 hf_preamp
cpa24 pa24 0 70f
cpb24 pb24 0 70f
xpre25 outn outp t25 t7 pa25 pb25 pr vbp vbpc vdd 0 hf_preamp
cpa25 pa25 0 70f
cpb25 pb25 0 70f
xpre26 outn outp t26 t6 pa26 pb26 pr vbp vbpc vdd 0 hf_preamp
cpa26 pa26 0 70f
cpb26 pb26 0 70f
xpre27 outn outp t27 t5 pa27 pb27 pr vbp vbpc vdd 0 hf_preamp
cpa27 pa27 0 70f
cpb27 pb27 0 70f
xpre28 outn outp t28 t4 pa28 pb28 pr vbp vbpc vdd 0 hf_preamp
cpa28 pa28 0 70f
cpb28 pb28 0 70f
xpre29 outn outp t29 t3 pa29 pb29 pr vbp vbpc vdd 0 hf_preamp
cpa29 pa29 0 70f
cpb29 pb29 0 70f
xpre30 outn outp t30 t2 pa30 pb30 pr vbp vbpc vdd 0 hf_preamp
cpa30 pa30 0 70f
cpb30 pb30 0 70f
xpre31 outn outp t31 t1 pa31 pb31 pr vbp vbpc vdd 0 hf_preamp
cpa31 pa31 0 70f
cpb31 pb31 0 70f
cpl pl 0 1.2p
cplb plb 0 1.2p

* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is corrected below from a first cycle at this corner
.param vcmb_start = 1.02
.ic v(xclk.h)=0 v(vcmb)={vcmb_start} v(xcm.sense)={(vrefp + vrefn)/2}

.save v(outp) v(outn) v(clk) v(vcmb) v(t16)
.csparam tstop=715.100n
.csparam vhalf={vdd/2}

.control

* first cycle from the track state: the held common mode's drop from vcmb at this corner sets
* the vcmb that puts it on T16, and the run starts again from there
tran 10p 5n 0 100p
let held_cm = (v(outp) + v(outn))/2 - v(t16)
meas tran vtrack find v(vcmb) at=2.4n
meas tran held avg held_cm from=4.4n to=4.9n
let vstart = vtrack - held
alterparam vcmb_start = $&vstart
reset
tran 10p $&tstop 0 100p

* held common mode over the four sampling edges before the tone, with the input still
let vdiff = v(outn) - v(outp)
let held_cm = (v(outp) + v(outn))/2 - v(t16)
let before = vector(4)
let k = 0
repeat 4
  let edge = 12 + k
  meas tran tsamp when v(clk)=$&vhalf fall=$&edge
  let tread = tsamp + 2.5e-9
  meas tran level find held_cm at=$&tread
  let before[k] = level
  let k = k + 1
end
let held_cm_drift_mv = abs(before[3] + before[2] - before[1] - before[0])/2*1e3
let held_cm_level_mv = vecmax(abs(before))*1e3
echo "held_cm_drift_mv = $&held_cm_drift_mv"
echo "held_cm_level_mv = $&held_cm_level_mv"

* record from the 16th sampling edge, the first after the tone starts
let samples = vector(128)
let k = 0
repeat 128
  let edge = 16 + k
  meas tran tsamp when v(clk)=$&vhalf fall=$&edge
  let tread = tsamp + 2.5e-9
  meas tran held find vdiff at=$&tread
  let samples[k] = held
  let k = k + 1
end
let held_peak_v = vecmax(abs(samples))
echo "held_peak_v = $&held_peak_v"
let index = vector(128)
setscale index
wrdata samples.txt samples
.endc
.end
