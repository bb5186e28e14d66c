comparator decision time at 8 mV, comparators 1, 16 and 31

.param duty = 0.5
.param used = 3
.param od = 8m
.param start = 8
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

* track-and-hold at mid-scale with its common-mode loop; its output common mode is the
* comparators' track level, sampling step and settling, and its switches load the phases
vcm cm 0 {vcmi}
rthp cm th_inp 50
rthn cm th_inn 50
xloop vcmb t16 thp thn pr vbn vbp vdd 0 hf_cm_loop
xth th_inp th_inn thp thn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cthp thp 0 3p  $ the preamp inputs, about 0.1 pF each, estimate
cthn thn 0 3p  $ the preamp inputs, about 0.1 pF each, estimate
bthcm thcm 0 v = (v(thp) + v(thn))/2

* overdrive sign, alternating at every sampling edge
valt alt 0 pulse(-1 1 {duty*5n} 20p 20p {5n - 20p} 10n)

* p2 delayed by 0.5 ns (at half amplitude), for the reversal after hold
bp2 p2_s 0 v = v(p2)
rp2 p2_s p2_line 50
tp2 p2_line 0 p2d 0 z0=50 td=0.5n
rp2d p2d 0 50

* each hold takes od of the alternating sign about T(k) - T(32-k), and the overdrive
* reverses for 0.5 ns when p2 falls, before the track state returns
.include $ROOT/circuits/hf_comparator.spice
bdif1 dif1_s 0 v = (v(p2)*(v(t1) - v(t31) + v(alt)*{od}) + max(2*v(p2d) - v(p2), 0)*(v(t1) - v(t31) - v(alt)*{od}))/v(vdd)
rdif1 dif1_s dif1 250
cdif1 dif1 0 1p
bdrv1p drv1p 0 v = v(thcm) + v(dif1)/2
bdrv1n drv1n 0 v = v(thcm) - v(dif1)/2
rin1p drv1p in1p 50
rin1n drv1n in1n 50
xcmp1 in1p in1n t1 t31 pr pl plb q1 qb1 vbp vbpc vdd 0 hf_comparator
cq1 q1 0 20f
cqb1 qb1 0 20f

bdif16 dif16_s 0 v = (v(p2)*(0 + v(alt)*{od}) + max(2*v(p2d) - v(p2), 0)*(0 - v(alt)*{od}))/v(vdd)
rdif16 dif16_s dif16 250
cdif16 dif16 0 1p
bdrv16p drv16p 0 v = v(thcm) + v(dif16)/2
bdrv16n drv16n 0 v = v(thcm) - v(dif16)/2
rin16p drv16p in16p 50
rin16n drv16n in16n 50
xcmp16 in16p in16n t16 t16 pr pl plb q16 qb16 vbp vbpc vdd 0 hf_comparator
cq16 q16 0 20f
cqb16 qb16 0 20f

bdif31 dif31_s 0 v = (v(p2)*(v(t31) - v(t1) + v(alt)*{od}) + max(2*v(p2d) - v(p2), 0)*(v(t31) - v(t1) - v(alt)*{od}))/v(vdd)
rdif31 dif31_s dif31 250
cdif31 dif31 0 1p
bdrv31p drv31p 0 v = v(thcm) + v(dif31)/2
bdrv31n drv31n 0 v = v(thcm) - v(dif31)/2
rin31p drv31p in31p 50
rin31n drv31n in31n 50
xcmp31 in31p in31n t31 t1 pr pl plb q31 qb31 vbp vbpc vdd 0 hf_comparator
cq31 q31 0 20f
cqb31 qb31 0 20f

.csparam vhalf = {vdd/2}
.csparam start = {start}
.csparam cycles = {cycles}
.csparam tstop = {(start + cycles)*5n + 2.5n}
.save v(alt) v(p2) v(plb) v(q1) v(q16) v(q31)

.control
tran 10p $&tstop

* every latch figure is timed from plb falling at the latches
let worst = 0
let errors = 0
let margin = 1
let cycle = start
while cycle < start + cycles
  let edge = cycle + 1
  meas tran tplb when v(plb)=$&vhalf fall=$&edge
  meas tran tp2fall when v(p2)=$&vhalf fall=1 td=$&tplb
  meas tran sign find v(alt) at=$&tplb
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
