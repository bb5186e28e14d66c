comparator decision time at 8 mV, comparators 1, 16 and 31

.param od = 8m
.param tstep = 100p
.param trev = 4n
.param thr1 = -0.408
.param thr16 = 0
.param thr31 = 0.408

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

* inputs: each hold starts from the track state (0.45 V a side) and settles
* through 250 ohm and 1 pF; the overdrive alternates in sign from cycle to
* cycle and reverses for 0.5 ns when p2 falls, before the track state returns
.include $ROOT/circuits/hf_comparator.spice
v1p s1p 0 pwl(0 0.45 50p {0.45 + (thr1 + od)/2} {trev - tstep} {0.45 + (thr1 + od)/2} {trev - tstep + 50p} {0.45 + (thr1 - od)/2} {trev - tstep + 500p} {0.45 + (thr1 - od)/2} {trev - tstep + 550p} 0.45 5n 0.45 5.05n {0.45 + (thr1 - od)/2} {5n + trev - tstep} {0.45 + (thr1 - od)/2} {5n + trev - tstep + 50p} {0.45 + (thr1 + od)/2} {5n + trev - tstep + 500p} {0.45 + (thr1 + od)/2} {5n + trev - tstep + 550p} 0.45 10n 0.45) r=0 td={2.5n + tstep}
v1n s1n 0 pwl(0 0.45 50p {0.45 - (thr1 + od)/2} {trev - tstep} {0.45 - (thr1 + od)/2} {trev - tstep + 50p} {0.45 - (thr1 - od)/2} {trev - tstep + 500p} {0.45 - (thr1 - od)/2} {trev - tstep + 550p} 0.45 5n 0.45 5.05n {0.45 - (thr1 - od)/2} {5n + trev - tstep} {0.45 - (thr1 - od)/2} {5n + trev - tstep + 50p} {0.45 - (thr1 + od)/2} {5n + trev - tstep + 500p} {0.45 - (thr1 + od)/2} {5n + trev - tstep + 550p} 0.45 10n 0.45) r=0 td={2.5n + tstep}
r1p s1p in1p 250
r1n s1n in1n 250
c1p in1p 0 1p
c1n in1n 0 1p
xcmp1 in1p in1n t1 t31 pr pl plb q1 q1b vbp vbpc vdd 0 hf_comparator

v16p s16p 0 pwl(0 0.45 50p {0.45 + (thr16 + od)/2} {trev - tstep} {0.45 + (thr16 + od)/2} {trev - tstep + 50p} {0.45 + (thr16 - od)/2} {trev - tstep + 500p} {0.45 + (thr16 - od)/2} {trev - tstep + 550p} 0.45 5n 0.45 5.05n {0.45 + (thr16 - od)/2} {5n + trev - tstep} {0.45 + (thr16 - od)/2} {5n + trev - tstep + 50p} {0.45 + (thr16 + od)/2} {5n + trev - tstep + 500p} {0.45 + (thr16 + od)/2} {5n + trev - tstep + 550p} 0.45 10n 0.45) r=0 td={2.5n + tstep}
v16n s16n 0 pwl(0 0.45 50p {0.45 - (thr16 + od)/2} {trev - tstep} {0.45 - (thr16 + od)/2} {trev - tstep + 50p} {0.45 - (thr16 - od)/2} {trev - tstep + 500p} {0.45 - (thr16 - od)/2} {trev - tstep + 550p} 0.45 5n 0.45 5.05n {0.45 - (thr16 - od)/2} {5n + trev - tstep} {0.45 - (thr16 - od)/2} {5n + trev - tstep + 50p} {0.45 - (thr16 + od)/2} {5n + trev - tstep + 500p} {0.45 - (thr16 + od)/2} {5n + trev - tstep + 550p} 0.45 10n 0.45) r=0 td={2.5n + tstep}
r16p s16p in16p 250
r16n s16n in16n 250
c16p in16p 0 1p
c16n in16n 0 1p
xcmp16 in16p in16n t16 t16 pr pl plb q16 q16b vbp vbpc vdd 0 hf_comparator

v31p s31p 0 pwl(0 0.45 50p {0.45 + (thr31 + od)/2} {trev - tstep} {0.45 + (thr31 + od)/2} {trev - tstep + 50p} {0.45 + (thr31 - od)/2} {trev - tstep + 500p} {0.45 + (thr31 - od)/2} {trev - tstep + 550p} 0.45 5n 0.45 5.05n {0.45 + (thr31 - od)/2} {5n + trev - tstep} {0.45 + (thr31 - od)/2} {5n + trev - tstep + 50p} {0.45 + (thr31 + od)/2} {5n + trev - tstep + 500p} {0.45 + (thr31 + od)/2} {5n + trev - tstep + 550p} 0.45 10n 0.45) r=0 td={2.5n + tstep}
v31n s31n 0 pwl(0 0.45 50p {0.45 - (thr31 + od)/2} {trev - tstep} {0.45 - (thr31 + od)/2} {trev - tstep + 50p} {0.45 - (thr31 - od)/2} {trev - tstep + 500p} {0.45 - (thr31 - od)/2} {trev - tstep + 550p} 0.45 5n 0.45 5.05n {0.45 - (thr31 - od)/2} {5n + trev - tstep} {0.45 - (thr31 - od)/2} {5n + trev - tstep + 50p} {0.45 - (thr31 + od)/2} {5n + trev - tstep + 500p} {0.45 - (thr31 + od)/2} {5n + trev - tstep + 550p} 0.45 10n 0.45) r=0 td={2.5n + tstep}
r31p s31p in31p 250
r31n s31n in31n 250
c31p in31p 0 1p
c31n in31n 0 1p
xcmp31 in31p in31n t31 t1 pr pl plb q31 q31b vbp vbpc vdd 0 hf_comparator

.csparam vhalf = {vdd/2}
.save v(t1) v(t16) v(t31) v(clk) v(p2) v(pl) v(q1) v(q16) v(q31)

.control
* thresholds from the ladder
op
let thr = v(t1) - v(t31)
set thr1 = $&thr
let thr = v(t31) - v(t1)
set thr31 = $&thr

* p2 fall after the sampling edge, from one cycle
tran 5p 9n
meas tran tsample when v(clk)=$&vhalf fall=1
meas tran tp2 when v(p2)=$&vhalf fall=1 td=2.5n
let trev = tp2 - 2.5n
set trev = $&trev

alterparam thr1 = $thr1
alterparam thr31 = $thr31
alterparam trev = $trev
reset
tran 5p 28n

* the first pl edge comes before any sample and the first decision may not
* toggle the SR latch, so cycles 2 to 5 are timed
let worst = 0
let errors = 0
let margin = 1
foreach cycle 2 3 4 5
  let next = $cycle + 1
  meas tran tpl when v(pl)=$&vhalf rise=$&next
  meas tran tp2fall when v(p2)=$&vhalf fall=1 td=$&tpl
  let tread = tpl + 2n
  foreach k 1 16 31
    let tq = tpl + 10n
    meas tran tq when v(q$k)=$&vhalf cross=1 td=$&tpl
    meas tran qread find v(q$k) at=$&tread
    let tdec = tq - tpl
    if tdec > worst
      let worst = tdec
    end
    if tp2fall - tq < margin
      let margin = tp2fall - tq
    end
    if $cycle = 2 or $cycle = 4
      if qread > vhalf
        let errors = errors + 1
      end
    else
      if qread < vhalf
        let errors = errors + 1
      end
    end
  end
end
let decision_ns = worst*1e9
let decision_errors = errors
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&decision_errors"

* design-review line 4: p2 must fall after the slowest decision
let p2_margin_ns = margin*1e9
echo "p2_margin_ns = $&p2_margin_ns"
.endc
.end
