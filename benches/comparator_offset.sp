comparator 1 input offset on the drawn slice, one transient successive approximation

.param duty = 0.5
.param used = 4
.param th_gain = 0.85
.param x0 = 0
.param first = 32m
.param search = 1
* the search starts at cycle 12 of a settled start, when the held common mode has come within
* about 1 mV of its running level at every corner (held_cm_drift_mv, held_cm_level_mv)
.param start = 12
* the first step is half of first, so eight steps run from 16 mV to 0.125 mV and reach 32 mV either way
.param steps = 8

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

* the slice sits on its own track-and-hold, so that it sees the T/H's track level, sampling
* step and settling, and 1.62 pF on each T/H output stands for the other 27 preamps' inputs,
* which offset_real_th compares with 27 real preamps
xloop vcmb t16 th1p th1n pr vbn vbp vdd 0 hf_cm_loop

* comparators 1 to 4 on the drawn slice, its T/H's input at (T1 - T31 + x)/0.85; the slice's
* segments lie beside the ladder's own across T1 to T4, and its bottom tap is left open
bin1p in1p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x1))/(2*{th_gain})
bin1n in1n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x1))/(2*{th_gain})
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xth1 in1p in1n th1p th1n p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cth1p th1p 0 1.62p
cth1n th1n 0 1.62p
xslice th1n th1p open0 t1 t2 t3 t4 t31 t30 t29 t28 pr pl plb q1 q2 q3 q4 qb1 qb2 qb3 qb4 vbp vbpc vdd 0 hf_slice4

* encoder register inputs and their wires
cq1 q1 0 20f  $ wire estimate
cq2 q2 0 20f  $ wire estimate
cq3 q3 0 20f  $ wire estimate
cq4 q4 0 20f  $ wire estimate
cqb1 qb1 0 20f  $ wire estimate
cqb2 qb2 0 20f  $ wire estimate
cqb3 qb3 0 20f  $ wire estimate
cqb4 qb4 0 20f  $ wire estimate

* successive approximation: 1.5 ns after each latch clock edge from cycle start on, x moves by
* the step against the decision and the step halves, in 0.5 ns windows of a 1 F integrator
vupdate update 0 pulse(0 {search} {start*5n + 1.5n} 20p 20p 480p 5n)
vx1_start x1_start 0 {x0}
rx1 x1_start x1 1e12
cx1 x1 0 1
vm1_start m1_start 0 {first}
rm1 m1_start m1 1e12
cm1 m1 0 1
bx1 0 x1 i = v(update)*2.7726e9*v(m1)*(v(q1) > v(vdd)/2 ? -1 : 1)
bm1 m1 0 i = v(update)*1.3863e9*v(m1)

* a shunt on every node lets the operating point converge, because the latches and the loop's
* sampled node have no firm dc state
.option rshunt=1e12

* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; vcmb_start is corrected below from a first cycle at this corner and sample
.param vcmb_start = 1.02
.ic v(xclock.h)=0 v(vcmb)={vcmb_start} v(xloop.sense)={(vrefp + vrefn)/2}

.csparam vhalf = {vdd/2}
.csparam start = {start}
.csparam ttrack = {duty*5n - 0.1n}
.csparam steps = {steps}
.csparam tstop = {(start + steps)*5n + 2.1n}
.save v(th1p) v(th1n) v(t1) v(t16) v(t31) v(plb) v(vcmb)

.control

* first cycle from the track state: the held common mode's drop from vcmb at this corner sets
* the vcmb that puts it on T16, and the run starts again from there
tran 10p 5n 0 50p
let held_cm = (v(th1p) + v(th1n))/2 - v(t16)
meas tran vtrack find v(vcmb) at=$&ttrack
meas tran held avg held_cm from=4.4n to=4.9n
let vstart = vtrack - held
alterparam vcmb_start = $&vstart
reset
tran 10p $&tstop 0 50p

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
let held_cm_drift_mv = abs(levels[steps] + levels[steps - 1] - levels[0] - levels[1])/2*1e3
let held_cm_level_mv = vecmax(abs(levels))*1e3
echo "held_cm_drift_mv = $&held_cm_drift_mv"
echo "held_cm_level_mv = $&held_cm_level_mv"

* offset: the comparator's input at the last latch clock edge, less T1 - T31
let din = v(th1n) - v(th1p) - v(t1) + v(t31)
meas tran dedge find din at=tplb
let offset_mv = dedge*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
