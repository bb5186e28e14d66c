preamp gain, low-side margin and settling at comparators 1 and 31

.param od = 8m
.param thr1 = -0.408
.param thr31 = 0.408
.param tstep = 100p
.param ttrack = 4n

vsup vdd 0 {vdd}

* references
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 2
rrefn vrefn_s vrefn 2
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder

* bias
xbias vbn vbp vbpc vdd 0 hf_bias

* clock, 200 MHz, sampling on the falling edge at 2.5 ns
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_s clk 50
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cp1 p1 0 250f
cp1b p1b 0 250f
cp1e p1eb 0 150f
cp2 p2 0 100f
cp2b p2b 0 100f
cpr pr 0 400f
cpl pl 0 1.2p
cplb plb 0 1.2p
cpe pe 0 20f

* static copies for gain and margin, preamp released, latch in reset
vdc1p dc1p_s 0 0.45
vdc1n dc1n_s 0 0.45
rdc1p dc1p_s dc1p 50
rdc1n dc1n_s dc1n 50
xdc1 dc1p dc1n t1 t31 dc1_op dc1_on 0 vbp vbpc vdd 0 hf_preamp
xdc1_latch dc1_op dc1_on 0 vdd dc1_lp dc1_ln vdd 0 hf_latch
vdc31p dc31p_s 0 dc 0.45 pulse(0.45 0.45 12n 10p 10p 30n 60n)
vdc31n dc31n_s 0 dc 0.45 pulse(0.45 0.45 12n 10p 10p 30n 60n)
rdc31p dc31p_s dc31p 50
rdc31n dc31n_s dc31n 50
xdc31 dc31p dc31n t31 t1 dc31_op dc31_on 0 vbp vbpc vdd 0 hf_preamp
xdc31_latch dc31_op dc31_on 0 vdd dc31_lp dc31_ln vdd 0 hf_latch

* held inputs that start every hold from the track state (0.45 V a side) and
* settle through 250 ohm and 1 pF like the track-and-hold, 8 mV on the side
* away from the track state
.include $ROOT/circuits/hf_comparator.spice
v1p s1p 0 pwl(0 0.45 50p {0.45 + (thr1 - od)/2} {ttrack} {0.45 + (thr1 - od)/2} {ttrack + 50p} 0.45 5n 0.45) r=0 td={2.5n + tstep}
v1n s1n 0 pwl(0 0.45 50p {0.45 - (thr1 - od)/2} {ttrack} {0.45 - (thr1 - od)/2} {ttrack + 50p} 0.45 5n 0.45) r=0 td={2.5n + tstep}
r1p s1p in1p 250
r1n s1n in1n 250
c1p in1p 0 1p
c1n in1n 0 1p
xcmp1 in1p in1n t1 t31 pr pl plb q1 q1b vbp vbpc vdd 0 hf_comparator
v31p s31p 0 pwl(0 0.45 50p {0.45 + (thr31 + od)/2} {ttrack} {0.45 + (thr31 + od)/2} {ttrack + 50p} 0.45 5n 0.45) r=0 td={2.5n + tstep}
v31n s31n 0 pwl(0 0.45 50p {0.45 - (thr31 + od)/2} {ttrack} {0.45 - (thr31 + od)/2} {ttrack + 50p} 0.45 5n 0.45) r=0 td={2.5n + tstep}
r31p s31p in31p 250
r31n s31n in31n 250
c31p in31p 0 1p
c31n in31n 0 1p
xcmp31 in31p in31n t31 t1 pr pl plb q31 q31b vbp vbpc vdd 0 hf_comparator

.csparam vhalf = {vdd/2}
.csparam od = {od}
.save v(t1) v(t31) v(pr) v(pl) v(q1) v(q31) v(xcmp1.pre_p) v(xcmp1.pre_n) v(xcmp31.pre_p) v(xcmp31.pre_n)
+ v(dc1_op) v(dc1_on) v(dc31_op) v(dc31_on) v(xdc1.tail_a) v(xdc31.tail_b)

.control
* thresholds from the ladder
op
let thr = v(t1) - v(t31)
set thr1 = $&thr
let thr = v(t31) - v(t1)
set thr31 = $&thr

* dc gain over +-od/2 about each threshold, margin at the threshold
foreach x -0.5 0.5 0
  let a = $thr1 + $x*od
  let ap = 0.45 + a/2
  let an = 0.45 - a/2
  alter vdc1p dc = ap
  alter vdc1n dc = an
  let a = $thr31 + $x*od
  let ap = 0.45 + a/2
  let an = 0.45 - a/2
  alter vdc31p dc = ap
  alter vdc31n dc = an
  op
  let d = v(dc1_op) - v(dc1_on)
  set d1_$x = $&d
  let d = v(dc31_op) - v(dc31_on)
  set d31_$x = $&d
end
let m = v(xdc1.tail_a) - max(v(dc1_op), v(dc1_on))
set margin1 = $&m
let m = v(xdc31.tail_b) - max(v(dc31_op), v(dc31_on))
set margin31 = $&m

* settled outputs at the held values of the transient
let a = $thr1 - od
let ap = 0.45 + a/2
let an = 0.45 - a/2
alter vdc1p dc = ap
alter vdc1n dc = an
let a = $thr31 + od
let ap = 0.45 + a/2
let an = 0.45 - a/2
alter vdc31p dc = ap
alter vdc31n dc = an
op
let d = v(dc1_op) - v(dc1_on)
set settled1 = $&d
let d = v(dc31_op) - v(dc31_on)
set settled31 = $&d

* four cycles stepping from the track state; the static copy at 31 takes a
* step of 2 od at 12 ns for the output time constant
alterparam thr1 = $thr1
alterparam thr31 = $thr31
reset
let a = $thr31 - od
let lop = 0.45 + a/2
let lon = 0.45 - a/2
let a = $thr31 + od
let hip = 0.45 + a/2
let hin = 0.45 - a/2
set lop = $&lop
set lon = $&lon
set hip = $&hip
set hin = $&hin
alter @vdc31p[pulse] = [ $lop $hip 12n 10p 10p 30n 60n ]
alter @vdc31n[pulse] = [ $lon $hin 12n 10p 10p 30n 60n ]
tran 5p 23n
let gain_k1 = ($d1_0.5 - $d1_-0.5)/od
let gain_k31 = ($d31_0.5 - $d31_-0.5)/od
let margin_k1_v = $margin1
let margin_k31_v = $margin31
let dp1 = v(xcmp1.pre_p) - v(xcmp1.pre_n)
let dp31 = v(xcmp31.pre_p) - v(xcmp31.pre_n)
let frac1 = 10
let frac31 = 10
let wrong = 0
* the clock starts high, so the first pl edge comes before any sample
foreach cycle 1 2 3 4
  let next = $cycle + 1
  meas tran tpl when v(pl)=$&vhalf rise=$&next
  meas tran tprel when v(pr)=$&vhalf fall=$cycle
  meas tran atpl1 find dp1 at=$&tpl
  meas tran atpl31 find dp31 at=$&tpl
  let f1 = atpl1/$settled1
  let f31 = atpl31/$settled31
  if f1 < frac1
    let frac1 = f1
  end
  if f31 < frac31
    let frac31 = f31
  end
  let tread = tpl + 2n
  meas tran qv1 find v(q1) at=$&tread
  meas tran qv31 find v(q31) at=$&tread
  if qv1 > vhalf
    let wrong = wrong + 1
  end
  if qv31 < vhalf
    let wrong = wrong + 1
  end
end

* output time constant of the static copy
let dstep = v(dc31_op) - v(dc31_on)
meas tran dstart find dstep at=11.9n
let d63 = dstart + 0.632*($settled31 - dstart)
meas tran t63 when dstep=$&d63 rise=1 td=12n
let preamp_tau_ns = (t63 - 12n)*1e9
let pl_fraction_k1 = frac1
let pl_fraction_k31 = frac31
let wrong_decisions = wrong
let pr_to_pl_ns = (tpl - tprel)*1e9
echo "gain_k1 = $&gain_k1"
echo "gain_k31 = $&gain_k31"
echo "margin_k1_v = $&margin_k1_v"
echo "margin_k31_v = $&margin_k31_v"
echo "pl_fraction_k1 = $&pl_fraction_k1"
echo "pl_fraction_k31 = $&pl_fraction_k31"
echo "wrong_decisions = $&wrong_decisions"
echo "preamp_tau_ns = $&preamp_tau_ns"
echo "pr_to_pl_ns = $&pr_to_pl_ns"
.endc
.end
