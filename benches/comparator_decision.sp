comparator decision time at 8 mV, comparators 1, 16 and 31 on three drawn slices

.param duty = 0.5
.param used = 12
.param th_gain = 0.85
.param od = 8m
.param x0 = 0
.param first = 16m
.param search = 1
* the search starts at cycle 14 of a settled start, when the held common mode has come within
* about 1 mV of its running level at every corner (held_cm_drift_mv, held_cm_level_mv)
.param start = 14
* eight halvings from 16 mV end on a 0.125 mV step, far below the 8 mV overdrive
.param steps = 8
.param cycles = 4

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

* every slice sits on its own track-and-hold, with its own common-mode loop, so that it sees the
* T/H's track level, sampling step, settling and loop as in the converter; 1.62 pF on each T/H
* output stands for the other 27 preamps' inputs (offset_real_th). One loop for all three T/Hs
* saw three times the early switches and settled about three times slower.
xloop vcmb t16 th1p th1n pr vbn vbp vdd 0 hf_cm_loop
xloop16 vcmb16 t16 th16p th16n pr_16 vbn vbp vdd 0 hf_cm_loop
xloop31 vcmb31 t16 th31p th31n pr_31 vbn vbp vdd 0 hf_cm_loop

* the other T/Hs switch on clock generators of their own, so each clock generator drives one
* T/H and one loop as in the converter; their latch clocks are left unloaded
xclock16 clk p1_16 p1b_16 p1eb_16 p2_16 p2b_16 pr_16 pl_16 plb_16 pe_16 vdd 0 hf_clock_gen
xclock31 clk p1_31 p1b_31 p1eb_31 p2_31 p2b_31 pr_31 pl_31 plb_31 pe_31 vdd 0 hf_clock_gen

* the slices' segments lie beside the ladder's own across their taps, which halves the tap
* spacing inside each slice, and the low slice's bottom tap is left open; every threshold is
* searched and every figure is taken against the taps

* each comparator's threshold is found first, as in comparator_offset, because the T/H's gain
* moves the held value away from T(k) - T(32-k) by up to 13 mV at comparators 1 and 31 (ff)
vupdate_train update_train 0 pulse(0 {search} {start*5n + 1.5n} 20p 20p 480p 5n)
bupdate update 0 v = v(update_train)*(time < {(start + steps)*5n} ? 1 : 0)

* then od of alternating sign about it; the sign changes 1 ns after each rising CLK edge, while
* the T/Hs hold, so each comparator's input reverses as soon as its T/H tracks after p2 falls
valt alt_train 0 pulse(-1 1 1n 20p 20p {5n - 20p} 10n)
balt alt 0 v = v(alt_train)*(time > {(start + steps)*5n + 1n} ? 1 : 0)

bin1p in1p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x1) + v(alt)*{od})/(2*{th_gain})
bin1n in1n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x1) + v(alt)*{od})/(2*{th_gain})
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xth1 in1p in1n th1p th1n p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cth1p th1p 0 1.62p
cth1n th1n 0 1.62p
xslice_low th1n th1p open_low t1 t2 t3 t4 t31 t30 t29 t28 pr pl plb q1 q2 q3 q4 qb1 qb2 qb3 qb4 vbp vbpc vdd 0 hf_slice4
cq1 q1 0 20f  $ wire estimate
cq2 q2 0 20f  $ wire estimate
cq3 q3 0 20f  $ wire estimate
cq4 q4 0 20f  $ wire estimate
cqb1 qb1 0 20f  $ wire estimate
cqb2 qb2 0 20f  $ wire estimate
cqb3 qb3 0 20f  $ wire estimate
cqb4 qb4 0 20f  $ wire estimate
vx1_start x1_start 0 {x0}
rx1 x1_start x1 1e12
cx1 x1 0 1
vm1_start m1_start 0 {first}
rm1 m1_start m1 1e12
cm1 m1 0 1
bx1 0 x1 i = v(update)*2.7726e9*v(m1)*(v(q1) > v(vdd)/2 ? -1 : 1)
bm1 m1 0 i = v(update)*1.3863e9*v(m1)

bin16p in16p_s 0 v = {vcmi} + (0 + v(x16) + v(alt)*{od})/(2*{th_gain})
bin16n in16n_s 0 v = {vcmi} - (0 + v(x16) + v(alt)*{od})/(2*{th_gain})
rin16p in16p_s in16p 50
rin16n in16n_s in16n 50
xth16 in16p in16n th16p th16n p1_16 p1b_16 p1eb_16 p2_16 p2b_16 vcmb16 vbn vdd 0 hf_track_hold
cth16p th16p 0 1.62p
cth16n th16n 0 1.62p
xslice_mid th16n th16p t14 t15 t16 t17 t18 t17 t16 t15 t14 pr pl plb q15 q16 q17 q18 qb15 qb16 qb17 qb18 vbp vbpc vdd 0 hf_slice4
cq15 q15 0 20f  $ wire estimate
cq16 q16 0 20f  $ wire estimate
cq17 q17 0 20f  $ wire estimate
cq18 q18 0 20f  $ wire estimate
cqb15 qb15 0 20f  $ wire estimate
cqb16 qb16 0 20f  $ wire estimate
cqb17 qb17 0 20f  $ wire estimate
cqb18 qb18 0 20f  $ wire estimate
vx16_start x16_start 0 {x0}
rx16 x16_start x16 1e12
cx16 x16 0 1
vm16_start m16_start 0 {first}
rm16 m16_start m16 1e12
cm16 m16 0 1
bx16 0 x16 i = v(update)*2.7726e9*v(m16)*(v(q16) > v(vdd)/2 ? -1 : 1)
bm16 m16 0 i = v(update)*1.3863e9*v(m16)

bin31p in31p_s 0 v = {vcmi} + (v(t31) - v(t1) + v(x31) + v(alt)*{od})/(2*{th_gain})
bin31n in31n_s 0 v = {vcmi} - (v(t31) - v(t1) + v(x31) + v(alt)*{od})/(2*{th_gain})
rin31p in31p_s in31p 50
rin31n in31n_s in31n 50
xth31 in31p in31n th31p th31n p1_31 p1b_31 p1eb_31 p2_31 p2b_31 vcmb31 vbn vdd 0 hf_track_hold
cth31p th31p 0 1.62p
cth31n th31n 0 1.62p
xslice_high th31n th31p t27 t28 t29 t30 t31 t4 t3 t2 t1 pr pl plb q28 q29 q30 q31 qb28 qb29 qb30 qb31 vbp vbpc vdd 0 hf_slice4
cq28 q28 0 20f  $ wire estimate
cq29 q29 0 20f  $ wire estimate
cq30 q30 0 20f  $ wire estimate
cq31 q31 0 20f  $ wire estimate
cqb28 qb28 0 20f  $ wire estimate
cqb29 qb29 0 20f  $ wire estimate
cqb30 qb30 0 20f  $ wire estimate
cqb31 qb31 0 20f  $ wire estimate
vx31_start x31_start 0 {x0}
rx31 x31_start x31 1e12
cx31 x31 0 1
vm31_start m31_start 0 {first}
rm31 m31_start m31 1e12
cm31 m31 0 1
bx31 0 x31 i = v(update)*2.7726e9*v(m31)*(v(q31) > v(vdd)/2 ? -1 : 1)
bm31 m31 0 i = v(update)*1.3863e9*v(m31)

* a shunt on every node lets the operating point converge, because the latches and the loop's
* sampled node have no firm dc state; without it the first time step failed at ss
.option rshunt=1e12

* settled start: every hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; each vcmb start is corrected below from a first cycle at this corner
.param vcmb_start1 = 1.02
.param vcmb_start16 = 1.02
.param vcmb_start31 = 1.02
.ic v(xclock.h)=0 v(xclock16.h)=0 v(xclock31.h)=0
.ic v(vcmb)={vcmb_start1} v(vcmb16)={vcmb_start16} v(vcmb31)={vcmb_start31}
.ic v(xloop.sense)={(vrefp + vrefn)/2} v(xloop16.sense)={(vrefp + vrefn)/2} v(xloop31.sense)={(vrefp + vrefn)/2}

.csparam vhalf = {vdd/2}
.csparam search = {start}
.csparam start = {start + steps + 2}
.csparam ttrack = {duty*5n - 0.1n}
.csparam cycles = {cycles}
.csparam tstop = {(start + steps + 2 + cycles)*5n + 2.5n}
.save v(alt) v(p2) v(plb) v(q1) v(q16) v(q31) v(vcmb) v(vcmb16) v(vcmb31) v(t16) v(th1p) v(th1n) v(th16p) v(th16n) v(th31p) v(th31n)

.control

* first cycle from the track state: each held common mode's drop from its vcmb at this corner
* sets the vcmb that puts it on T16, and the run starts again from there
tran 10p 5n 0 50p
let cm1 = (v(th1p) + v(th1n))/2 - v(t16)
let cm16 = (v(th16p) + v(th16n))/2 - v(t16)
let cm31 = (v(th31p) + v(th31n))/2 - v(t16)
meas tran vtrack1 find v(vcmb) at=$&ttrack
meas tran vtrack16 find v(vcmb16) at=$&ttrack
meas tran vtrack31 find v(vcmb31) at=$&ttrack
foreach k 1 16 31
  meas tran held avg cm$k from=4.4n to=4.9n
  let vstart = vtrack$k - held
  alterparam vcmb_start$k = $&vstart
end
reset
tran 10p $&tstop 0 50p

* held common mode of the three T/Hs just before each latch clock edge from the search on
let span = start + cycles - search
let first_levels = vector(3)
let last_levels = vector(3)
let held_cm_level_mv = 0
let index = 0
let cm1 = (v(th1p) + v(th1n))/2 - v(t16)
let cm16 = (v(th16p) + v(th16n))/2 - v(t16)
let cm31 = (v(th31p) + v(th31n))/2 - v(t16)
foreach k 1 16 31
  let held_cm = cm$k
  let levels = vector(span + 1)
  let cycle = 0
  while cycle <= span
    let tedge = (search + cycle)*5n
    meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
    let tfrom = tplb - 0.4n
    let tto = tplb - 0.05n
    meas tran level avg held_cm from=$&tfrom to=$&tto
    let levels[cycle] = level
    let cycle = cycle + 1
  end
  let first_levels[index] = (levels[0] + levels[1])/2
  let last_levels[index] = (levels[span] + levels[span - 1])/2
  let held_cm_level_mv = max(held_cm_level_mv, vecmax(abs(levels))*1e3)
  let index = index + 1
end
let held_cm_drift_mv = vecmax(abs(last_levels - first_levels))*1e3
echo "held_cm_drift_mv = $&held_cm_drift_mv"
echo "held_cm_level_mv = $&held_cm_level_mv"

* every latch figure is timed from plb falling at the latches, from the second cycle of
* alternating sign on, because the first may not toggle the SR latches
let worst = 0
let errors = 0
let margin = 1
let cycle = start
while cycle < start + cycles
  let tedge = cycle*5n
  meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
  meas tran tp2fall when v(p2)=$&vhalf fall=1 td=$&tplb
  let tsampled = tplb - 2n
  meas tran sign find v(alt) at=$&tsampled
  let tread = tplb + 2n
  foreach k 1 16 31
    meas tran tq when v(q$k)=$&vhalf cross=1 td=$&tplb
    meas tran qread find v(q$k) at=$&tread
    let tdec = tq - tplb
    if tdec > worst
      let worst = tdec
    end
    if tp2fall - tq < margin
      let margin = tp2fall - tq
    end
    if sign > 0
      if qread < vhalf
        let errors = errors + 1
      end
    else
      if qread > vhalf
        let errors = errors + 1
      end
    end
  end
  let cycle = cycle + 1
end
let decision_ns = worst*1e9
let decision_errors = errors
let p2_margin_ns = margin*1e9
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&decision_errors"
echo "p2_margin_ns = $&p2_margin_ns"
.endc
.end
