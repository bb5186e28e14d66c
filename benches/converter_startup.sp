converter start-up from a supply ramp: bias, clock, T/H with its common-mode loop, preamp loads

.param tramp=100n
.param tstop=500n

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* input at its common mode, 50 ohm a side
vcm cm 0 {vcmi}
rsp cm vinp 50
rsn cm vinn 50

* 200 MHz clock from the bench, sampled on its falling edges
vclk clk_s 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk clk_s clk 50

xbias vbn vbp vbpc vdd 0 hf_bias
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
xcm vcmb t16 outp outn pr vbn vbp vdd 0 hf_cm_loop

* preamp loads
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

.csparam tramp={tramp}
.csparam tstop={tstop}
.save v(vcmb) v(clk) @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
.control
tran 100p $&tstop
linearize v(vcmb) v(clk)

* vcmb sampled once a cycle, at the rising clock edge
let cycles = floor(($&tstop - $&tramp)/5n) - 1
let samples = vector(cycles)
let k = 0
while k < cycles
  let index = floor(($&tramp + 5n + k*5n)/100p + 0.5)
  let samples[k] = v(vcmb)[index]
  let sample = samples[k]
  echo "vcmb cycle $&k $&sample"
  let k = k + 1
end
let final = mean(samples[cycles-4,cycles-1])
let last_out = -1
let k = 0
while k < cycles
  if abs(samples[k] - final) > 1m
    let last_out = k
  end
  let k = k + 1
end
let startup_ns = (last_out + 1)*5
let vcmb_v = final
echo "startup_ns = $&startup_ns"
echo "vcmb_v = $&vcmb_v"
.endc
.end
