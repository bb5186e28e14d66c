checks of the offset measurement at comparator 1

.param duty = 0.5
.param used = 1
.param th_gain = 0.85
.param x0 = 0
.param first = 32m
.param search = 1
* the search as in comparator_offset, from cycle 12 of a settled start
.param start = 12
.param steps = 8
.param plant = 0

vsup vdd 0 {vdd}

* references
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 2
rrefn vrefn_s vrefn 2
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder

* bias
xbias vbn vbp vbpc vdd 0 hf_bias

* clock, 200 MHz, high for duty of the period, sampling on the falling edge
vclk clk_s 0 pulse({vdd} 0 {duty*5n} 50p 50p {(1 - duty)*5n - 50p} 5n)
rclk clk_s clk 50
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cpe pe 0 20f

* gates of the comparators this deck leaves out, on pr and plb
xload_short 0 pr 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m={31 - used} ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_tail vdd plb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m={31 - used} ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_reset 0 plb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={4*(31 - used)} ad=0.29 as=0.29 pd=2.58 ps=2.58

* every comparator sits on its own track-and-hold, so that it sees the T/H's track level,
* sampling step and settling; the first T/H's common-mode loop sets vcmb for all of them,
* and 1.8 pF on each T/H output stands for the other preamps' inputs, which offset_real_th
* compares with 30 real preamps (3 pF moved the offset 2.1 mV from them at tt)
xloop vcmb t16 th1p th1n pr vbn vbp vdd 0 hf_cm_loop

* the other T/Hs switch on copies of the phases, so the clock drives one T/H as in the converter
bp1c p1c 0 v = v(p1)
bp1bc p1bc 0 v = v(p1b)
bp1ebc p1ebc 0 v = v(p1eb)
bp2c p2c 0 v = v(p2)
bp2bc p2bc 0 v = v(p2b)

* comparator 1 as in comparator_offset, with a planted source in series with its inputs
.include $ROOT/circuits/hf_comparator.spice
bin1p in1p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x1))/(2*{th_gain})
bin1n in1n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x1))/(2*{th_gain})
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xth1 in1p in1n th1p th1n p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cth1p th1p 0 1.8p
cth1n th1n 0 1.8p
* the planted source is split between the two pairs, because a source at one gate is weighted
* by that pair's share of the gm (1.07 against 0.93 on one mismatch sample) and read back 0.7 mV off
vplant_p cmp_p th1n dc {plant/2}
vplant_n th1p cmp_n dc {plant/2}
xcmp1 cmp_p cmp_n t1 t31 pr pl plb q1 qb1 vbp vbpc vdd 0 hf_comparator
cq1 q1 0 20f  $ encoder register input and its wire, estimate
cqb1 qb1 0 20f  $ encoder register input and its wire, estimate

* successive approximation as in comparator_offset; search = 0 holds x at x0
vupdate update 0 pulse(0 {search} {start*5n + 1.5n} 20p 20p 480p 5n)
vx1_start x1_start 0 {x0}
rx1 x1_start x1 1e12
cx1 x1 0 1
vm1_start m1_start 0 {first}
rm1 m1_start m1 1e12
cm1 m1 0 1
bx1 0 x1 i = v(update)*2.7726e9*v(m1)*(v(q1) > v(vdd)/2 ? -1 : 1)
bm1 m1 0 i = v(update)*1.3863e9*v(m1)


* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is corrected below from a first cycle at this corner and sample
.param vcmb_start = 1.02
.ic v(xclock.h)=0 v(vcmb)={vcmb_start} v(xloop.sense)={(vrefp + vrefn)/2}

.csparam vhalf = {vdd/2}
.csparam start = {start}
.csparam tbisect = {start*5n + 2.5n}
.csparam steps = {steps}
.csparam ttrack = {duty*5n - 0.1n}
.csparam tstop = {(start + steps)*5n + 2.1n}
.save v(x1) v(q1) v(plb) v(th1p) v(th1n) v(t1) v(t31) v(t16) v(vcmb)

.control

* first cycle from the track state: the held common mode's drop from vcmb at this corner sets
* the vcmb that puts it on T16, and every run below starts from there
tran 10p 5n 0 50p
let held_cm = (v(th1p) + v(th1n))/2 - v(t16)
meas tran vtrack find v(vcmb) at=$&ttrack
meas tran held avg held_cm from=4.4n to=4.9n
let vstart = vtrack - held
alterparam vcmb_start = $&vstart

* search with and without 10 mV planted; the offset is the T/H's output at the last latch
* clock edge, less T1 - T31
set drift_worst = 0
set level_worst = 0
foreach amount 0 0.01
  alterparam plant = $amount
  reset
  tran 10p $&tstop
  let tedge = (start + steps)*5n
  meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
  let din = v(th1n) - v(th1p) - v(t1) + v(t31)
  meas tran dedge find din at=tplb
  let tread = $&tstop - 50p
  meas tran xfinal find v(x1) at=tread
  set edge_$amount = $&dedge
  set search_$amount = $&xfinal

  * held common mode just before each latch clock edge of the search
  let held_cm = (v(th1p) + v(th1n))/2 - v(t16)
  let levels = vector(steps + 1)
  let cycle = 0
  while cycle <= steps
    let tedge = (start + cycle)*5n
    meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
    let tfrom = tplb - 0.4n
    let tto = tplb - 0.05n
    meas tran level avg held_cm from=$&tfrom to=$&tto
    let levels[cycle] = level
    let cycle = cycle + 1
  end
  let drift = abs(levels[steps] + levels[steps - 1] - levels[0] - levels[1])/2*1e3
  let level = vecmax(abs(levels))*1e3
  if drift > $drift_worst
    set drift_worst = $&drift
  end
  if level > $level_worst
    set level_worst = $&level
  end
end

* bisection of x over +-20 mV, one run a step, each decision read at the cycle where the search starts
alterparam plant = 0
alterparam search = 0
set lo = -0.02
set hi = 0.02
foreach halving 1 2 3 4 5 6 7 8 9 10 11 12
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam x0 = $mid
  reset
  tran 10p $&tbisect
  let tread = $&tbisect - 0.1n
  meas tran qread find v(q1) at=tread
  if qread > vhalf
    set hi = $mid
  else
    set lo = $mid
  end
end
let bisect_mv = ($lo + $hi)/2*1e3
let search_mv = $search_0*1e3
let method_gap_mv = abs(bisect_mv - search_mv)
let offset_mv = $edge_0*1e3
let planted_error_mv = abs(($edge_0 - $edge_0.01)*1e3 - 10)
echo "bisect_mv = $&bisect_mv"
echo "search_mv = $&search_mv"
echo "method_gap_mv = $&method_gap_mv"
echo "offset_mv = $&offset_mv"
echo "planted_error_mv = $&planted_error_mv"
echo "held_cm_drift_mv = $drift_worst"
echo "held_cm_level_mv = $level_worst"
.endc
.end
