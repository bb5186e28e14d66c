preamp gain, common mode and thresholds at comparators 1 and 31

.param used = 6
.param th_gain = 0.85
.param od = 8m
.param x0 = 0
.param first = 16m
.param search = 1
* the first search starts at cycle 20 of a settled start, because at tt the held common mode
* rises about 4 mV over the first six cycles and still moved 2.7 mV over a search from cycle 10
.param start = 20
.param steps = 12
* each later duty waits settle cycles for the loop, then searches again from a 4 mV step about
* the threshold found before it, which ends on the same 4 uV step as the first search
.param settle = 6
.param restep = 4m
.param resteps = 10

* cycles at which each duty's search begins and ends
.param begin45 = {start}
.param end45 = {start + steps}
.param begin50 = {end45 + settle}
.param end50 = {begin50 + resteps}
.param begin55 = {end50 + settle}
.param end55 = {begin55 + resteps}

vsup vdd 0 {vdd}

* references
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 2
rrefn vrefn_s vrefn 2
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder

* bias
xbias vbn vbp vbpc vdd 0 hf_bias

* clock, 200 MHz, sampling on the falling edge, high for 45 % of the period up to the latch
* edge of cycle end45, 50 % up to end50 and 55 % after it; each duty is a train of low pulses
* with its own count, and the three add in series
vclk_high clk_h 0 {vdd}
vclk45 clk_45 clk_h pulse(0 {-vdd} {0.45*5n} 50p 50p {0.55*5n - 50p} 5n {end45})
vclk50 clk_50 clk_45 pulse(0 {-vdd} {(end45 + 0.5)*5n} 50p 50p {0.5*5n - 50p} 5n {end50 - end45})
vclk55 clk_s clk_50 pulse(0 {-vdd} {(end50 + 0.55)*5n} 50p 50p {0.45*5n - 50p} 5n)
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

* and a copy of vcmb, so the loop drives one T/H as in the converter; with the wells and gates of
* six early switches on it, vcmb rose 0.4 V in every hold at tt and the loop settled three times slower
evcmbc vcmbc 0 vcmb 0 1

* static copies for gain, margin and time constant, preamp released, latch in reset
vdc1p dc1p_s 0 0.45
vdc1n dc1n_s 0 0.45
rdc1p dc1p_s dc1p 50
rdc1n dc1n_s dc1n 50
xdc1 dc1p dc1n t1 t31 dc1_op dc1_on 0 vbp vbpc vdd 0 hf_preamp
xdc1_latch dc1_op dc1_on 0 vdd dc1_lp dc1_ln vdd 0 hf_latch
cdc1p dc1_op 0 5f
cdc1n dc1_on 0 5f
vdc31p dc31p_s 0 dc 0.45 pulse(0.45 0.45 12n 10p 10p 30n 200n)
vdc31n dc31n_s 0 dc 0.45 pulse(0.45 0.45 12n 10p 10p 30n 200n)
rdc31p dc31p_s dc31p 50
rdc31n dc31n_s dc31n 50
xdc31 dc31p dc31n t31 t1 dc31_op dc31_on 0 vbp vbpc vdd 0 hf_preamp
xdc31_latch dc31_op dc31_on 0 vdd dc31_lp dc31_ln vdd 0 hf_latch
cdc31p dc31_op 0 5f
cdc31n dc31_on 0 5f

* clocked copies, od above and below the thresholds of comparators 1 and 31 found below
.include $ROOT/circuits/hf_comparator.spice
bin1p in1p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x5) + {od})/(2*{th_gain})
bin1n in1n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x5) + {od})/(2*{th_gain})
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xth1 in1p in1n th1p th1n p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cth1p th1p 0 1.8p
cth1n th1n 0 1.8p
xcmp1 th1n th1p t1 t31 pr pl plb q1 qb1 vbp vbpc vdd 0 hf_comparator
cq1 q1 0 20f  $ encoder register input and its wire, estimate
cqb1 qb1 0 20f  $ encoder register input and its wire, estimate

bin2p in2p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x5) - {od})/(2*{th_gain})
bin2n in2n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x5) - {od})/(2*{th_gain})
rin2p in2p_s in2p 50
rin2n in2n_s in2n 50
xth2 in2p in2n th2p th2n p1c p1bc p1ebc p2c p2bc vcmbc vbn vdd 0 hf_track_hold
cth2p th2p 0 1.8p
cth2n th2n 0 1.8p
xcmp2 th2n th2p t1 t31 pr pl plb q2 qb2 vbp vbpc vdd 0 hf_comparator
cq2 q2 0 20f  $ encoder register input and its wire, estimate
cqb2 qb2 0 20f  $ encoder register input and its wire, estimate

bin3p in3p_s 0 v = {vcmi} + (v(t31) - v(t1) + v(x6) + {od})/(2*{th_gain})
bin3n in3n_s 0 v = {vcmi} - (v(t31) - v(t1) + v(x6) + {od})/(2*{th_gain})
rin3p in3p_s in3p 50
rin3n in3n_s in3n 50
xth3 in3p in3n th3p th3n p1c p1bc p1ebc p2c p2bc vcmbc vbn vdd 0 hf_track_hold
cth3p th3p 0 1.8p
cth3n th3n 0 1.8p
xcmp3 th3n th3p t31 t1 pr pl plb q3 qb3 vbp vbpc vdd 0 hf_comparator
cq3 q3 0 20f  $ encoder register input and its wire, estimate
cqb3 qb3 0 20f  $ encoder register input and its wire, estimate

bin4p in4p_s 0 v = {vcmi} + (v(t31) - v(t1) + v(x6) - {od})/(2*{th_gain})
bin4n in4n_s 0 v = {vcmi} - (v(t31) - v(t1) + v(x6) - {od})/(2*{th_gain})
rin4p in4p_s in4p 50
rin4n in4n_s in4n 50
xth4 in4p in4n th4p th4n p1c p1bc p1ebc p2c p2bc vcmbc vbn vdd 0 hf_track_hold
cth4p th4p 0 1.8p
cth4n th4n 0 1.8p
xcmp4 th4n th4p t31 t1 pr pl plb q4 qb4 vbp vbpc vdd 0 hf_comparator
cq4 q4 0 20f  $ encoder register input and its wire, estimate
cqb4 qb4 0 20f  $ encoder register input and its wire, estimate

* thresholds of comparators 1 and 31, found as in comparator_offset
bin5p in5p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x5))/(2*{th_gain})
bin5n in5n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x5))/(2*{th_gain})
rin5p in5p_s in5p 50
rin5n in5n_s in5n 50
xth5 in5p in5n th5p th5n p1c p1bc p1ebc p2c p2bc vcmbc vbn vdd 0 hf_track_hold
cth5p th5p 0 1.8p
cth5n th5n 0 1.8p
xcmp5 th5n th5p t1 t31 pr pl plb q5 qb5 vbp vbpc vdd 0 hf_comparator
cq5 q5 0 20f  $ encoder register input and its wire, estimate
cqb5 qb5 0 20f  $ encoder register input and its wire, estimate

bin6p in6p_s 0 v = {vcmi} + (v(t31) - v(t1) + v(x6))/(2*{th_gain})
bin6n in6n_s 0 v = {vcmi} - (v(t31) - v(t1) + v(x6))/(2*{th_gain})
rin6p in6p_s in6p 50
rin6n in6n_s in6n 50
xth6 in6p in6n th6p th6n p1c p1bc p1ebc p2c p2bc vcmbc vbn vdd 0 hf_track_hold
cth6p th6p 0 1.8p
cth6n th6n 0 1.8p
xcmp6 th6n th6p t31 t1 pr pl plb q6 qb6 vbp vbpc vdd 0 hf_comparator
cq6 q6 0 20f  $ encoder register input and its wire, estimate
cqb6 qb6 0 20f  $ encoder register input and its wire, estimate

vupdate update 0 pulse(0 {search} {start*5n + 1.5n} 20p 20p 480p 5n)
vreload reload 0 pwl(0 0 {begin50*5n + 0.3n} 0 {begin50*5n + 0.32n} 1 {begin50*5n + 1.2n} 1 {begin50*5n + 1.22n} 0
+ {begin55*5n + 0.3n} 0 {begin55*5n + 0.32n} 1 {begin55*5n + 1.2n} 1 {begin55*5n + 1.22n} 0)
vx5_start x5_start 0 {x0}
rx5 x5_start x5 1e12
cx5 x5 0 1
vm5_start m5_start 0 {first}
rm5 m5_start m5 1e12
cm5 m5 0 1
bx5 0 x5 i = v(update)*2.7726e9*v(m5)*(v(q5) > v(vdd)/2 ? -1 : 1)
bm5 m5 0 i = v(update)*1.3863e9*v(m5) + v(reload)*1e10*(v(m5) - {restep})
vx6_start x6_start 0 {x0}
rx6 x6_start x6 1e12
cx6 x6 0 1
vm6_start m6_start 0 {first}
rm6 m6_start m6 1e12
cm6 m6 0 1
bx6 0 x6 i = v(update)*2.7726e9*v(m6)*(v(q6) > v(vdd)/2 ? -1 : 1)
bm6 m6 0 i = v(update)*1.3863e9*v(m6) + v(reload)*1e10*(v(m6) - {restep})

* a shunt on every node lets the first cycle run from the track state; without it the time step
* fell to 1e-23 s in the first hold at tt
.option rshunt=1e12

* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is corrected below from a first cycle at this corner
.param vcmb_start = 1.02
.ic v(xclock.h)=0 v(vcmb)={vcmb_start} v(xloop.sense)={(vrefp + vrefn)/2}

.csparam vhalf = {vdd/2}
.csparam od = {od}
.csparam ttrack = {0.45*5n - 0.1n}
.csparam begin45 = {begin45}
.csparam end45 = {end45}
.csparam begin50 = {begin50}
.csparam end50 = {end50}
.csparam begin55 = {begin55}
.csparam end55 = {end55}
.csparam tstop = {end55*5n + 2.1n}
.save v(t1) v(t16) v(t17) v(t31) v(pr) v(plb) v(q1) v(q2) v(q3) v(q4) v(vcmb)
+ v(th1p) v(th1n) v(th2p) v(th2n) v(th3p) v(th3n) v(th4p) v(th4n) v(th5p) v(th5n) v(th6p) v(th6n)
+ v(xcmp1.pre_p) v(xcmp1.pre_n) v(xcmp2.pre_p) v(xcmp2.pre_n) v(xcmp3.pre_p) v(xcmp3.pre_n) v(xcmp4.pre_p) v(xcmp4.pre_n)
+ v(dc1_op) v(dc1_on) v(dc31_op) v(dc31_on) v(xdc1.tail_a) v(xdc31.tail_b)

.control
* the static copies hold their state only through the operating point, which at ss needs
* more than the default 100 iterations to converge
option itl1=1000

* first cycle from the track state: the held common mode's drop from vcmb at this corner sets
* the vcmb that puts it on T16, and the run starts again from there
tran 10p 5n 0 50p
let held_cm = (v(th1p) + v(th1n))/2 - v(t16)
meas tran vtrack find v(vcmb) at=$&ttrack
meas tran held avg held_cm from=4.4n to=4.9n
let vstart = vtrack - held
alterparam vcmb_start = $&vstart
reset

* reset reloads the circuit and its options
option itl1=1000

* thresholds from the ladder
op
let thr = v(t1) - v(t31)
set thr1 = $&thr
let thr = v(t31) - v(t1)
set thr31 = $&thr

* static gain over +-od/2 about each threshold, margin and common mode at the threshold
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
let c = (v(dc1_op) + v(dc1_on))/2
set cm1 = $&c
let c = (v(dc31_op) + v(dc31_on))/2
set cm31 = $&c

* settled outputs at od above the thresholds
let a = $thr1 + od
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

* transient; the static copy at 31 takes a step of 2 od at 12 ns for its time constant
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
alter @vdc31p[pulse] = [ $lop $hip 12n 10p 10p 30n 200n ]
alter @vdc31n[pulse] = [ $lon $hin 12n 10p 10p 30n 200n ]
tran 10p $&tstop
let gain_k1 = ($d1_0.5 - $d1_-0.5)/od
let gain_k31 = ($d31_0.5 - $d31_-0.5)/od
let margin_k1_v = $margin1
let margin_k31_v = $margin31

* clocked figures of each duty at the four falling plb edges (the latch clock at the latches)
* before its search ends, thresholds at the edge that ends it
let up1 = v(xcmp1.pre_p) - v(xcmp1.pre_n)
let dn1 = v(xcmp2.pre_p) - v(xcmp2.pre_n)
let up31 = v(xcmp3.pre_p) - v(xcmp3.pre_n)
let dn31 = v(xcmp4.pre_p) - v(xcmp4.pre_n)
let in_up1 = v(th1n) - v(th1p)
let in_dn1 = v(th2n) - v(th2p)
let in_up31 = v(th3n) - v(th3p)
let in_dn31 = v(th4n) - v(th4p)
let cmc1 = (v(xcmp1.pre_p) + v(xcmp1.pre_n) + v(xcmp2.pre_p) + v(xcmp2.pre_n))/4
let cmc31 = (v(xcmp3.pre_p) + v(xcmp3.pre_n) + v(xcmp4.pre_p) + v(xcmp4.pre_n))/4
let held_cm = (v(th1p) + v(th1n))/2 - v(t16)
let e1 = v(th5n) - v(th5p) - v(t1) + v(t31)
let e31 = v(th6n) - v(th6p) - v(t31) + v(t1)
foreach duty 45 50 55
  let first_cycle = begin$duty
  let last_cycle = end$duty

  * held common mode of the loop's own T/H just before each latch clock edge of the search
  let span = last_cycle - first_cycle
  let levels = vector(span + 1)
  let cycle = 0
  while cycle <= span
    let tedge = (first_cycle + cycle)*5n
    meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
    let tfrom = tplb - 0.4n
    let tto = tplb - 0.05n
    meas tran level avg held_cm from=$&tfrom to=$&tto
    let levels[cycle] = level
    let cycle = cycle + 1
  end
  let held_cm_drift_mv = abs(levels[span] + levels[span - 1] - levels[0] - levels[1])/2*1e3
  let held_cm_level_mv = vecmax(abs(levels))*1e3

  let g1 = 100
  let g31 = 100
  let s1 = 0
  let s31 = 0
  let wrong = 0
  let cycle = last_cycle - 4
  while cycle < last_cycle
    let tedge = cycle*5n
    meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
    let tedge = tedge - 5n
    meas tran tprel when v(pr)=$&vhalf fall=1 td=$&tedge
    meas tran a1 find up1 at=$&tplb
    meas tran b1 find dn1 at=$&tplb
    meas tran a31 find up31 at=$&tplb
    meas tran b31 find dn31 at=$&tplb
    meas tran ia1 find in_up1 at=$&tplb
    meas tran ib1 find in_dn1 at=$&tplb
    meas tran ia31 find in_up31 at=$&tplb
    meas tran ib31 find in_dn31 at=$&tplb
    meas tran c1 find cmc1 at=$&tplb
    meas tran c31 find cmc31 at=$&tplb
    let g = (a1 - b1)/(ia1 - ib1)
    if g < g1
      let g1 = g
    end
    let g = (a31 - b31)/(ia31 - ib31)
    if g < g31
      let g31 = g
    end
    if abs(c1 - $cm1) > s1
      let s1 = abs(c1 - $cm1)
    end
    if abs(c31 - $cm31) > s31
      let s31 = abs(c31 - $cm31)
    end
    let tread = tplb + 2n
    meas tran qa1 find v(q1) at=$&tread
    meas tran qb1 find v(q2) at=$&tread
    meas tran qa31 find v(q3) at=$&tread
    meas tran qb31 find v(q4) at=$&tread
    if qa1 < vhalf
      let wrong = wrong + 1
    end
    if qb1 > vhalf
      let wrong = wrong + 1
    end
    if qa31 < vhalf
      let wrong = wrong + 1
    end
    if qb31 > vhalf
      let wrong = wrong + 1
    end
    let cycle = cycle + 1
  end
  let pr_to_pl_ns = (tplb - tprel)*1e9

  * thresholds: the comparators' inputs at the last latch clock edge against T(k) - T(32-k),
  * in held LSB (twice an inner segment)
  let tedge = last_cycle*5n
  meas tran tlast when v(plb)=$&vhalf fall=1 td=$&tedge
  meas tran x1 find e1 at=$&tlast
  meas tran x31 find e31 at=$&tlast
  meas tran seg find v(t17) at=$&tlast
  meas tran seg0 find v(t16) at=$&tlast
  let lsb = 2*(seg - seg0)
  let threshold_k1_lsb = x1/lsb
  let threshold_k31_lsb = x31/lsb
  let threshold_error_lsb = max(abs(threshold_k1_lsb), abs(threshold_k31_lsb))

  let pl_fraction_k1 = g1/gain_k1
  let pl_fraction_k31 = g31/gain_k31
  echo "clocked_gain_k1_$duty = $&g1"
  echo "clocked_gain_k31_$duty = $&g31"
  echo "edge_cm_shift_k1_v_$duty = $&s1"
  echo "edge_cm_shift_k31_v_$duty = $&s31"
  echo "pl_fraction_k1_$duty = $&pl_fraction_k1"
  echo "pl_fraction_k31_$duty = $&pl_fraction_k31"
  echo "wrong_decisions_$duty = $&wrong"
  echo "pr_to_pl_ns_$duty = $&pr_to_pl_ns"
  echo "threshold_k1_lsb_$duty = $&threshold_k1_lsb"
  echo "threshold_k31_lsb_$duty = $&threshold_k31_lsb"
  echo "threshold_error_lsb_$duty = $&threshold_error_lsb"
  echo "held_cm_drift_mv_$duty = $&held_cm_drift_mv"
  echo "held_cm_level_mv_$duty = $&held_cm_level_mv"
end

* output time constant of the static copy
let dstep = v(dc31_op) - v(dc31_on)
meas tran dstart find dstep at=11.9n
let d63 = dstart + 0.632*($settled31 - dstart)
meas tran t63 when dstep=$&d63 rise=1 td=12n
let preamp_tau_ns = (t63 - 12n)*1e9
echo "gain_k1 = $&gain_k1"
echo "gain_k31 = $&gain_k31"
echo "margin_k1_v = $&margin_k1_v"
echo "margin_k31_v = $&margin_k31_v"
echo "static_cm_k1_v = $cm1"
echo "static_cm_k31_v = $cm31"
echo "preamp_tau_ns = $&preamp_tau_ns"
.endc
.end
