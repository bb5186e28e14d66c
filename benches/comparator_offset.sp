comparator 1 input offset by bisection

.param thr1 = -0.408
.param x = 0
.param tstep = 100p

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

* held input thr1 + x, from the track state every cycle, through 50 ohm
.include $ROOT/circuits/hf_comparator.spice
vinp sp 0 pwl(0 0.45 50p {0.45 + (thr1 + x)/2} 4n {0.45 + (thr1 + x)/2} 4.05n 0.45 5n 0.45) r=0 td={2.5n + tstep}
vinn sn 0 pwl(0 0.45 50p {0.45 - (thr1 + x)/2} 4n {0.45 - (thr1 + x)/2} 4.05n 0.45 5n 0.45) r=0 td={2.5n + tstep}
rinp sp inp 50
rinn sn inn 50
xcmp inp inn t1 t31 pr pl plb q qb vbp vbpc vdd 0 hf_comparator

.csparam vhalf = {vdd/2}
.save v(t1) v(t31) v(q)

.control
op
let thr = v(t1) - v(t31)
set thr1 = $&thr

* ten halvings of +-20 mV, ten cycles each, decision read in the tenth
* two cycles from the operating point leave mismatched samples up to 1.1 mV off the
* staircase, which the tenth cycle brings within 0.2 mV
set lo = -0.02
set hi = 0.02
foreach step 1 2 3 4 5 6 7 8 9 10
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam thr1 = $thr1
  alterparam x = $mid
  reset
  tran 5p 52.5n
  meas tran qread find v(q) at=52.4n
  if qread > vhalf
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_mv = ($lo + $hi)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
