comparator decision time at 8 mV, comparators 1, 16 and 31

.param duty = 0.5
.param used = 3
.param th_gain = 0.85
.param od = 8m
.param x0 = 0
.param first = 16m
.param search = 1
.param start = 6
.param steps = 12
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
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {duty*5n - 50p} 5n)
rclk clk_s clk 50
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cpe pe 0 20f

* gates of the comparators this deck leaves out, on pr and plb
xload_short 0 pr 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 m={31 - used} ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_tail vdd plb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m={31 - used} ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_reset 0 plb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={4*(31 - used)} ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_kick_p vdd plb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={31 - used} ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_kick_n 0 plb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={31 - used} ad=0.145 as=0.145 pd=1.58 ps=1.58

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

* each comparator's threshold is found first, as in comparator_offset, because the T/H's gain
* moves the held value away from T(k) - T(32-k) by up to 13 mV at comparators 1 and 31 (ff)
vupdate_train update_train 0 pulse(0 {search} {start*5n + 1.5n} 20p 20p 480p 5n)
bupdate update 0 v = v(update_train)*(time < {(start + steps)*5n} ? 1 : 0)

* then od of alternating sign about it; the sign changes 1 ns after each rising CLK edge, while
* the T/Hs hold, so each comparator's input reverses as soon as its T/H tracks after p2 falls
valt alt_train 0 pulse(-1 1 1n 20p 20p {5n - 20p} 10n)
balt alt 0 v = v(alt_train)*(time > {(start + steps)*5n + 1n} ? 1 : 0)

.include $ROOT/circuits/hf_comparator.spice
bin1p in1p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x1) + v(alt)*{od})/(2*{th_gain})
bin1n in1n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x1) + v(alt)*{od})/(2*{th_gain})
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xth1 in1p in1n th1p th1n p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cth1p th1p 0 1.8p
cth1n th1n 0 1.8p
xcmp1 th1n th1p t1 t31 pr pl plb q1 qb1 vbp vbpc vdd 0 hf_comparator
cq1 q1 0 20f  $ encoder register input and its wire, estimate
cqb1 qb1 0 20f  $ encoder register input and its wire, estimate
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
xth16 in16p in16n th16p th16n p1c p1bc p1ebc p2c p2bc vcmb vbn vdd 0 hf_track_hold
cth16p th16p 0 1.8p
cth16n th16n 0 1.8p
xcmp16 th16n th16p t16 t16 pr pl plb q16 qb16 vbp vbpc vdd 0 hf_comparator
cq16 q16 0 20f  $ encoder register input and its wire, estimate
cqb16 qb16 0 20f  $ encoder register input and its wire, estimate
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
xth31 in31p in31n th31p th31n p1c p1bc p1ebc p2c p2bc vcmb vbn vdd 0 hf_track_hold
cth31p th31p 0 1.8p
cth31n th31n 0 1.8p
xcmp31 th31n th31p t31 t1 pr pl plb q31 qb31 vbp vbpc vdd 0 hf_comparator
cq31 q31 0 20f  $ encoder register input and its wire, estimate
cqb31 qb31 0 20f  $ encoder register input and its wire, estimate
vx31_start x31_start 0 {x0}
rx31 x31_start x31 1e12
cx31 x31 0 1
vm31_start m31_start 0 {first}
rm31 m31_start m31 1e12
cm31 m31 0 1
bx31 0 x31 i = v(update)*2.7726e9*v(m31)*(v(q31) > v(vdd)/2 ? -1 : 1)
bm31 m31 0 i = v(update)*1.3863e9*v(m31)

.csparam vhalf = {vdd/2}
.csparam start = {start + steps + 2}
.csparam cycles = {cycles}
.csparam tstop = {(start + steps + 2 + cycles)*5n + 2.5n}
.save v(alt) v(p2) v(plb) v(q1) v(q16) v(q31)

.control
tran 10p $&tstop

* every latch figure is timed from plb falling at the latches, from the second cycle of
* alternating sign on, because the first may not toggle the SR latches
let worst = 0
let errors = 0
let margin = 1
let cycle = start
while cycle < start + cycles
  let edge = cycle + 1
  meas tran tplb when v(plb)=$&vhalf fall=$&edge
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
