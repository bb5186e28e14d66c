track-and-hold settling, full-scale and over-range steps from the track state

* supply and references
vsup vdd 0 {vdd}
vth_sup vdd_th 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* input, 50 ohm a side
vcm cm 0 {vcmi}
vdp sp cm pwl(
+ 0 0 0.500n 0 0.550n 0.25 5.500n 0.25 5.550n -0.25 10.500n -0.25
+ 10.550n 0.3 15.500n 0.3 15.550n -0.3 20.500n -0.3 20.550n 0.25 25.500n 0.25
+ 25.550n -0.25 30.500n -0.25 30.550n 0.3 35.500n 0.3 35.550n -0.3 40.500n -0.3
+ 40.550n 0.25 45.500n 0.25 45.550n -0.25 50.500n -0.25 50.550n 0.3 55.500n 0.3
+ 55.550n -0.3 60.500n -0.3 60.550n 0.25 65.500n 0.25 65.550n -0.25 70.500n -0.25
+ 70.550n 0.3 75.500n 0.3 75.550n -0.3 80.500n -0.3 80.550n 0.25 85.500n 0.25
+ 85.550n -0.25 90.500n -0.25 90.550n 0.3 95.500n 0.3 95.550n -0.3
+ )
vdn sn cm pwl(
+ 0 0 0.500n -0 0.550n -0.25 5.500n -0.25 5.550n 0.25 10.500n 0.25
+ 10.550n -0.3 15.500n -0.3 15.550n 0.3 20.500n 0.3 20.550n -0.25 25.500n -0.25
+ 25.550n 0.25 30.500n 0.25 30.550n -0.3 35.500n -0.3 35.550n 0.3 40.500n 0.3
+ 40.550n -0.25 45.500n -0.25 45.550n 0.25 50.500n 0.25 50.550n -0.3 55.500n -0.3
+ 55.550n 0.3 60.500n 0.3 60.550n -0.25 65.500n -0.25 65.550n 0.25 70.500n 0.25
+ 70.550n -0.3 75.500n -0.3 75.550n 0.3 80.500n 0.3 80.550n -0.25 85.500n -0.25
+ 85.550n 0.25 90.500n 0.25 90.550n -0.3 95.500n -0.3 95.550n 0.3
+ )
rsp sp vinp 50
rsn sn vinn 50

* clock, sampled on the falling edge, high for duty of the period
.param duty=0.5
vclk clkin 0 pulse({vdd} 0 {duty*5n} 50p 50p {(1 - duty)*5n - 50p} 5n)
rclk clkin clk 50
xclk clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cpe pe 0 20f  $ encoder clock input, estimate

* bias, ladder, common-mode loop
xbias vbn vbp vbpc vdd 0 hf_bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xcm vcmb t16 outp outn pr vbn vbp vdd 0 hf_cm_loop

* device under test
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd_th 0 hf_track_hold

* 31 preamps and their latches
xpre1 outn outp t1 t31 pa1 pb1 pr vbp vbpc vdd 0 hf_preamp
xpre2 outn outp t2 t30 pa2 pb2 pr vbp vbpc vdd 0 hf_preamp
xpre3 outn outp t3 t29 pa3 pb3 pr vbp vbpc vdd 0 hf_preamp
xpre4 outn outp t4 t28 pa4 pb4 pr vbp vbpc vdd 0 hf_preamp
xpre5 outn outp t5 t27 pa5 pb5 pr vbp vbpc vdd 0 hf_preamp
xpre6 outn outp t6 t26 pa6 pb6 pr vbp vbpc vdd 0 hf_preamp
xpre7 outn outp t7 t25 pa7 pb7 pr vbp vbpc vdd 0 hf_preamp
xpre8 outn outp t8 t24 pa8 pb8 pr vbp vbpc vdd 0 hf_preamp
xpre9 outn outp t9 t23 pa9 pb9 pr vbp vbpc vdd 0 hf_preamp
xpre10 outn outp t10 t22 pa10 pb10 pr vbp vbpc vdd 0 hf_preamp
xpre11 outn outp t11 t21 pa11 pb11 pr vbp vbpc vdd 0 hf_preamp
xpre12 outn outp t12 t20 pa12 pb12 pr vbp vbpc vdd 0 hf_preamp
xpre13 outn outp t13 t19 pa13 pb13 pr vbp vbpc vdd 0 hf_preamp
xpre14 outn outp t14 t18 pa14 pb14 pr vbp vbpc vdd 0 hf_preamp
xpre15 outn outp t15 t17 pa15 pb15 pr vbp vbpc vdd 0 hf_preamp
xpre16 outn outp t16 t16 pa16 pb16 pr vbp vbpc vdd 0 hf_preamp
xpre17 outn outp t17 t15 pa17 pb17 pr vbp vbpc vdd 0 hf_preamp
xpre18 outn outp t18 t14 pa18 pb18 pr vbp vbpc vdd 0 hf_preamp
xpre19 outn outp t19 t13 pa19 pb19 pr vbp vbpc vdd 0 hf_preamp
xpre20 outn outp t20 t12 pa20 pb20 pr vbp vbpc vdd 0 hf_preamp
xpre21 outn outp t21 t11 pa21 pb21 pr vbp vbpc vdd 0 hf_preamp
xpre22 outn outp t22 t10 pa22 pb22 pr vbp vbpc vdd 0 hf_preamp
xpre23 outn outp t23 t9 pa23 pb23 pr vbp vbpc vdd 0 hf_preamp
xpre24 outn outp t24 t8 pa24 pb24 pr vbp vbpc vdd 0 hf_preamp
xpre25 outn outp t25 t7 pa25 pb25 pr vbp vbpc vdd 0 hf_preamp
xpre26 outn outp t26 t6 pa26 pb26 pr vbp vbpc vdd 0 hf_preamp
xpre27 outn outp t27 t5 pa27 pb27 pr vbp vbpc vdd 0 hf_preamp
xpre28 outn outp t28 t4 pa28 pb28 pr vbp vbpc vdd 0 hf_preamp
xpre29 outn outp t29 t3 pa29 pb29 pr vbp vbpc vdd 0 hf_preamp
xpre30 outn outp t30 t2 pa30 pb30 pr vbp vbpc vdd 0 hf_preamp
xpre31 outn outp t31 t1 pa31 pb31 pr vbp vbpc vdd 0 hf_preamp
xlat1 pa1 pb1 pl plb la1 lb1 vdd 0 hf_latch
xlat2 pa2 pb2 pl plb la2 lb2 vdd 0 hf_latch
xlat3 pa3 pb3 pl plb la3 lb3 vdd 0 hf_latch
xlat4 pa4 pb4 pl plb la4 lb4 vdd 0 hf_latch
xlat5 pa5 pb5 pl plb la5 lb5 vdd 0 hf_latch
xlat6 pa6 pb6 pl plb la6 lb6 vdd 0 hf_latch
xlat7 pa7 pb7 pl plb la7 lb7 vdd 0 hf_latch
xlat8 pa8 pb8 pl plb la8 lb8 vdd 0 hf_latch
xlat9 pa9 pb9 pl plb la9 lb9 vdd 0 hf_latch
xlat10 pa10 pb10 pl plb la10 lb10 vdd 0 hf_latch
xlat11 pa11 pb11 pl plb la11 lb11 vdd 0 hf_latch
xlat12 pa12 pb12 pl plb la12 lb12 vdd 0 hf_latch
xlat13 pa13 pb13 pl plb la13 lb13 vdd 0 hf_latch
xlat14 pa14 pb14 pl plb la14 lb14 vdd 0 hf_latch
xlat15 pa15 pb15 pl plb la15 lb15 vdd 0 hf_latch
xlat16 pa16 pb16 pl plb la16 lb16 vdd 0 hf_latch
xlat17 pa17 pb17 pl plb la17 lb17 vdd 0 hf_latch
xlat18 pa18 pb18 pl plb la18 lb18 vdd 0 hf_latch
xlat19 pa19 pb19 pl plb la19 lb19 vdd 0 hf_latch
xlat20 pa20 pb20 pl plb la20 lb20 vdd 0 hf_latch
xlat21 pa21 pb21 pl plb la21 lb21 vdd 0 hf_latch
xlat22 pa22 pb22 pl plb la22 lb22 vdd 0 hf_latch
xlat23 pa23 pb23 pl plb la23 lb23 vdd 0 hf_latch
xlat24 pa24 pb24 pl plb la24 lb24 vdd 0 hf_latch
xlat25 pa25 pb25 pl plb la25 lb25 vdd 0 hf_latch
xlat26 pa26 pb26 pl plb la26 lb26 vdd 0 hf_latch
xlat27 pa27 pb27 pl plb la27 lb27 vdd 0 hf_latch
xlat28 pa28 pb28 pl plb la28 lb28 vdd 0 hf_latch
xlat29 pa29 pb29 pl plb la29 lb29 vdd 0 hf_latch
xlat30 pa30 pb30 pl plb la30 lb30 vdd 0 hf_latch
xlat31 pa31 pb31 pl plb la31 lb31 vdd 0 hf_latch

* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is corrected below from a first cycle at this corner
.param vcmb_start = 1.02
.ic v(xclk.h)=0 v(vcmb)={vcmb_start} v(xcm.sense)={(vrefp + vrefn)/2}

.save v(outp) v(outn) v(sp) v(sn) v(clk) v(p1eb) v(p2) v(pr) v(vcmb) v(t16) v(xth.holdp) v(xth.holdn) i(vth_sup)
.csparam tstop=85.500n
.csparam ttrack={duty*5n - 0.1n}
.csparam vhalf={vdd/2}
.csparam vlo={0.1*vdd}
.csparam lsb=31.25m

.control

* first cycle from the track state: the held common mode's drop from vcmb at this corner sets
* the vcmb that puts it on T16, and the run starts again from there
tran 5p 5n 0 20p
let held_cm = (v(outp) + v(outn))/2 - v(t16)
meas tran vtrack find v(vcmb) at=$&ttrack
meas tran held avg held_cm from=4.4n to=4.9n
let vstart = vtrack - held
alterparam vcmb_start = $&vstart
reset
tran 5p $&tstop 0 20p
let vdiff = v(outn) - v(outp)
let vin = v(sp) - v(sn)
let vcm_out = (v(outp) + v(outn))/2 - v(t16)
let dreset = abs(v(xth.holdp) - v(vcmb))
let dresetn = abs(v(xth.holdn) - v(vcmb))
let dresetd = abs(v(xth.holdp) - v(xth.holdn))
let settle_ns = 0
let clk_settle_ns = 0
let pr_margin_ns = 1
let sign_ok = 1
let hold_reset_mv = 0
let hold_reset_diff_mv = 0
let held_cm_mv = 0
* four steps from the 13th sampling edge, once the loop has settled
let first = 13
let gains = vector(4)
let finals = vector(4)
let k = 0
repeat 4
  let edge = first + k
  meas tran tsamp when v(clk)=$&vhalf fall=$&edge
  meas tran tp1e when v(p1eb)=$&vlo rise=1 from=$&tsamp
  let tfin = tsamp + 2.5e-9
  let tres = tp1e - 10e-12
  meas tran vfin find vdiff at=$&tfin
  meas tran vinput find vin at=$&tsamp
  meas tran held_cm find vcm_out at=$&tfin
  meas tran rp find dreset at=$&tres
  meas tran rn find dresetn at=$&tres
  meas tran rd find dresetd at=$&tres
  let g = abs(vfin/vinput)
  let gains[k] = g
  let finals[k] = vfin
  if vfin*vinput < 0
    let sign_ok = 0
  end
  if abs(held_cm) > abs(held_cm_mv/1000)
    let held_cm_mv = held_cm*1000
  end
  if max(rp, rn)*1000 > hold_reset_mv
    let hold_reset_mv = max(rp, rn)*1000
  end
  if rd*1000 > hold_reset_diff_mv
    let hold_reset_diff_mv = rd*1000
  end
  let k = k + 1
end
let th_gain = mean(gains)
let band = 0.25*lsb*th_gain
let k = 0
repeat 4
  let edge = first + k
  meas tran tsamp when v(clk)=$&vhalf fall=$&edge
  let tfin = tsamp + 2.5e-9
  let err = abs(vdiff - finals[k])
  meas tran tlast when err=$&band cross=last from=$&tsamp to=$&tfin
  meas tran topen when v(p1eb)=$&vhalf rise=1 from=$&tsamp
  let ts = (tlast - topen)*1e9
  let tclk = (tlast - tsamp)*1e9
  if ts > settle_ns
    let settle_ns = ts
  end
  if tclk > clk_settle_ns
    let clk_settle_ns = tclk
  end
  meas tran tpr when v(pr)=$&vhalf fall=1 from=$&tsamp

  * the preamps' release kicks the output out of the band for about 0.35 ns, so the
  * margin takes the settling reached before PR falls, or the miss if there is none
  meas tran errpr find err at=$&tpr
  let margin = (tpr - tlast)*1e9
  if errpr < band
    meas tran tpre when err=$&band cross=last from=$&tsamp to=$&tpr
    let margin = (tpr - tpre)*1e9
  end
  if margin < pr_margin_ns
    let pr_margin_ns = margin
  end
  let k = k + 1
end
meas tran ith avg i(vth_sup) from=60n to=80n

* held common mode drift between the first step and the same step four cycles later
let edge = first + 4
meas tran tsamp when v(clk)=$&vhalf fall=$&edge
let tfin = tsamp + 2.5e-9
meas tran cm_late find vcm_out at=$&tfin
meas tran tsamp when v(clk)=$&vhalf fall=$&first
let tfin = tsamp + 2.5e-9
meas tran cm_early find vcm_out at=$&tfin
let held_cm_drift_mv = abs(cm_late - cm_early)*1e3
let follower_ma = -ith*1e3/2
* settling counts from the sampling instant, the early switch opening;
* the clock generator's latency from the CLK pin is printed apart
echo "settle_ns = $&settle_ns"
echo "clk_settle_ns = $&clk_settle_ns"
echo "pr_margin_ns = $&pr_margin_ns"
echo "th_gain = $&th_gain"
echo "sign_ok = $&sign_ok"
echo "hold_reset_mv = $&hold_reset_mv"
echo "hold_reset_diff_mv = $&hold_reset_diff_mv"
let held_cm_mv = abs(held_cm_mv)
echo "held_cm_mv = $&held_cm_mv"
echo "held_cm_drift_mv = $&held_cm_drift_mv"
echo "follower_ma = $&follower_ma"
.endc
.end
