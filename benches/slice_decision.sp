slice decision time at 8 mV, comparators 15 to 18 of the drawn slice

.param od = 8m
.param big = 40m
.param tstep = 100p
.param trev = 3.7n
.param thr1 = -26m
.param thr2 = 0
.param thr3 = 26m
.param thr4 = 53m

vsup vdd 0 {vdd}

* references through the full string; the slice's own segments sit across t14 to t18
.include $ROOT/circuits/hf_ladder.spice
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 2
rrefn vrefn_s vrefn 2
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder

* bias
.include $ROOT/circuits/hf_bias.spice
xbias vbn vbp vbpc vdd 0 hf_bias

* clock, 200 MHz, sampling on the falling edge at 2.5 ns
.include $ROOT/circuits/hf_clock_gen.spice
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_s clk 50
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cp1 p1 0 250f
cp1b p1b 0 250f
cp1e p1eb 0 150f
cp2 p2 0 100f
cp2b p2b 0 100f
cpr pr 0 500f  $ wire estimate, with the other 27 preamps' short gates
cpl pl 0 1.3p  $ wire estimate, with the other 27 latches
cplb plb 0 1.3p  $ wire estimate, with the other 27 latches
cpe pe 0 20f

* inputs: each hold steps from the track state (0.45 V a side) through 250 ohm and 1 pF
* and returns to it when p2 falls; every comparator gets a preset cycle 40 mV on one side,
* then 8 mV above and 8 mV below its threshold, so its output toggles on both timed cycles
vinp sp 0 pwl(0 0.45 {2.5n + tstep} 0.45 {2.5n + tstep + 50p} {0.45 + (thr1 - big)/2}
+ {2.5n + trev} {0.45 + (thr1 - big)/2} {2.5n + trev + 50p} 0.45 {7.5n + tstep} 0.45
+ {7.5n + tstep + 50p} {0.45 + (thr1 - big)/2} {7.5n + trev} {0.45 + (thr1 - big)/2} {7.5n + trev + 50p} 0.45
+ {12.5n + tstep} 0.45 {12.5n + tstep + 50p} {0.45 + (thr1 + od)/2} {12.5n + trev} {0.45 + (thr1 + od)/2}
+ {12.5n + trev + 50p} 0.45 {17.5n + tstep} 0.45 {17.5n + tstep + 50p} {0.45 + (thr1 - od)/2}
+ {17.5n + trev} {0.45 + (thr1 - od)/2} {17.5n + trev + 50p} 0.45 {22.5n + tstep} 0.45
+ {22.5n + tstep + 50p} {0.45 + (thr2 - big)/2} {22.5n + trev} {0.45 + (thr2 - big)/2}
+ {22.5n + trev + 50p} 0.45 {27.5n + tstep} 0.45 {27.5n + tstep + 50p} {0.45 + (thr2 + od)/2}
+ {27.5n + trev} {0.45 + (thr2 + od)/2} {27.5n + trev + 50p} 0.45 {32.5n + tstep} 0.45
+ {32.5n + tstep + 50p} {0.45 + (thr2 - od)/2} {32.5n + trev} {0.45 + (thr2 - od)/2} {32.5n + trev + 50p} 0.45
+ {37.5n + tstep} 0.45 {37.5n + tstep + 50p} {0.45 + (thr3 - big)/2} {37.5n + trev} {0.45 + (thr3 - big)/2}
+ {37.5n + trev + 50p} 0.45 {42.5n + tstep} 0.45 {42.5n + tstep + 50p} {0.45 + (thr3 + od)/2}
+ {42.5n + trev} {0.45 + (thr3 + od)/2} {42.5n + trev + 50p} 0.45 {47.5n + tstep} 0.45
+ {47.5n + tstep + 50p} {0.45 + (thr3 - od)/2} {47.5n + trev} {0.45 + (thr3 - od)/2} {47.5n + trev + 50p} 0.45
+ {52.5n + tstep} 0.45 {52.5n + tstep + 50p} {0.45 + (thr4 - big)/2} {52.5n + trev} {0.45 + (thr4 - big)/2}
+ {52.5n + trev + 50p} 0.45 {57.5n + tstep} 0.45 {57.5n + tstep + 50p} {0.45 + (thr4 + od)/2}
+ {57.5n + trev} {0.45 + (thr4 + od)/2} {57.5n + trev + 50p} 0.45 {62.5n + tstep} 0.45
+ {62.5n + tstep + 50p} {0.45 + (thr4 - od)/2} {62.5n + trev} {0.45 + (thr4 - od)/2} {62.5n + trev + 50p} 0.45)
vinn sn 0 pwl(0 0.45 {2.5n + tstep} 0.45 {2.5n + tstep + 50p} {0.45 - (thr1 - big)/2}
+ {2.5n + trev} {0.45 - (thr1 - big)/2} {2.5n + trev + 50p} 0.45 {7.5n + tstep} 0.45
+ {7.5n + tstep + 50p} {0.45 - (thr1 - big)/2} {7.5n + trev} {0.45 - (thr1 - big)/2} {7.5n + trev + 50p} 0.45
+ {12.5n + tstep} 0.45 {12.5n + tstep + 50p} {0.45 - (thr1 + od)/2} {12.5n + trev} {0.45 - (thr1 + od)/2}
+ {12.5n + trev + 50p} 0.45 {17.5n + tstep} 0.45 {17.5n + tstep + 50p} {0.45 - (thr1 - od)/2}
+ {17.5n + trev} {0.45 - (thr1 - od)/2} {17.5n + trev + 50p} 0.45 {22.5n + tstep} 0.45
+ {22.5n + tstep + 50p} {0.45 - (thr2 - big)/2} {22.5n + trev} {0.45 - (thr2 - big)/2}
+ {22.5n + trev + 50p} 0.45 {27.5n + tstep} 0.45 {27.5n + tstep + 50p} {0.45 - (thr2 + od)/2}
+ {27.5n + trev} {0.45 - (thr2 + od)/2} {27.5n + trev + 50p} 0.45 {32.5n + tstep} 0.45
+ {32.5n + tstep + 50p} {0.45 - (thr2 - od)/2} {32.5n + trev} {0.45 - (thr2 - od)/2} {32.5n + trev + 50p} 0.45
+ {37.5n + tstep} 0.45 {37.5n + tstep + 50p} {0.45 - (thr3 - big)/2} {37.5n + trev} {0.45 - (thr3 - big)/2}
+ {37.5n + trev + 50p} 0.45 {42.5n + tstep} 0.45 {42.5n + tstep + 50p} {0.45 - (thr3 + od)/2}
+ {42.5n + trev} {0.45 - (thr3 + od)/2} {42.5n + trev + 50p} 0.45 {47.5n + tstep} 0.45
+ {47.5n + tstep + 50p} {0.45 - (thr3 - od)/2} {47.5n + trev} {0.45 - (thr3 - od)/2} {47.5n + trev + 50p} 0.45
+ {52.5n + tstep} 0.45 {52.5n + tstep + 50p} {0.45 - (thr4 - big)/2} {52.5n + trev} {0.45 - (thr4 - big)/2}
+ {52.5n + trev + 50p} 0.45 {57.5n + tstep} 0.45 {57.5n + tstep + 50p} {0.45 - (thr4 + od)/2}
+ {57.5n + trev} {0.45 - (thr4 + od)/2} {57.5n + trev + 50p} 0.45 {62.5n + tstep} 0.45
+ {62.5n + tstep + 50p} {0.45 - (thr4 - od)/2} {62.5n + trev} {0.45 - (thr4 - od)/2} {62.5n + trev + 50p} 0.45)
rinp sp inp 250
rinn sn inn 250
cinp inp 0 1p
cinn inn 0 1p

xslice inp inn t14 t15 t16 t17 t18 t17 t16 t15 t14 pr pl plb q1 q2 q3 q4 qb1 qb2 qb3 qb4 vbp vbpc vdd 0 hf_slice4

* encoder inputs
cq1 q1 0 20f  $ wire estimate
cq2 q2 0 20f  $ wire estimate
cq3 q3 0 20f  $ wire estimate
cq4 q4 0 20f  $ wire estimate
cqb1 qb1 0 20f  $ wire estimate
cqb2 qb2 0 20f  $ wire estimate
cqb3 qb3 0 20f  $ wire estimate
cqb4 qb4 0 20f  $ wire estimate

.csparam vhalf = {vdd/2}
.save v(t14) v(t15) v(t16) v(t17) v(t18) v(clk) v(p2) v(plb) v(q1) v(q2) v(q3) v(q4)

.control
* thresholds from the ladder
op
let thr = v(t15) - v(t17)
set thr1 = $&thr
let thr = 0
set thr2 = $&thr
let thr = v(t17) - v(t15)
set thr3 = $&thr
let thr = v(t18) - v(t14)
set thr4 = $&thr

* the input returns to the track state when p2 falls
tran 5p 9n
meas tran tp2 when v(p2)=$&vhalf fall=1 td=2.5n
let trev = tp2 - 2.5n
set trev = $&trev

alterparam thr1 = $thr1
alterparam thr2 = $thr2
alterparam thr3 = $thr3
alterparam thr4 = $thr4
alterparam trev = $trev
reset
tran 5p 68n

* comparator k is timed in cycles 3k - 1 and 3k, latched at 5 ns after their sampling edges
let worst = 0
let errors = 0
foreach k 1 2 3 4
  let preset = 3*$k - 2
  let tlatch = 5n*(preset + 1) + 2n
  meas tran qpreset find v(q$k) at=$&tlatch
  let last = qpreset
  foreach offset 1 2
    let cycle = preset + $offset
    let tsearch = 5n*(cycle + 1) - 1n
    meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tsearch
    meas tran tq when v(q$k)=$&vhalf cross=1 td=$&tplb
    let tread = tplb + 2n
    meas tran qread find v(q$k) at=$&tread
    let tdec = tq - tplb
    if tdec > worst
      let worst = tdec
    end
    if (qread > vhalf) = (last > vhalf)
      let errors = errors + 1
    end
    let last = qread
  end
end
let decision_ns = worst*1e9
let decision_errors = errors
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&decision_errors"
.endc
.end
