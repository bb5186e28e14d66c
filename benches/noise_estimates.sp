noise of the follower, preamp, latch and sampling clock path, .noise at static operating points

* ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
* is an estimate from .noise at a static operating point. The ideal dc sources on inner nodes are
* the biasing that each point needs, and each is explained where it is placed.
* ngspice refuses .noise under klu, which the configuration sets for every run
.option sparse

vsup vdd 0 {vdd}

* bias and ladder
xbias vbn vbp vbpc vdd 0 hf_bias
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder

* follower in hold
* both hold nodes are held by dc sources at the level that puts the outputs on T16, where the loop
* keeps them, because a floating node has no operating point; the sampled kT/C noise is its own line
vin_cm in_cm 0 {vcmi}
rfin_p in_cm fin_p 50
rfin_n in_cm fin_n 50
vcmb_hold fcmb 0 1.0
vf_p1 fp1 0 0
vf_p1b fp1b 0 {vdd}
vf_p1e fp1eb 0 {vdd}
vf_p2 fp2 0 {vdd}
vf_p2b fp2b 0 0
xfollow fin_p fin_n fout_p fout_n fp1 fp1b fp1eb fp2 fp2b fcmb vbn vdd 0 hf_track_hold
vhold_p xfollow.holdp 0 1.0
vhold_n xfollow.holdn 0 1.0
cfout_p fout_p 0 1.86p  $ 31 preamp inputs, as the 1.8 pF for 30 in preamp_gain
cfout_n fout_n 0 1.86p

* preamp of comparator 16 at its threshold, released, with its latch in reset as the load
* every gate sits on T16, so the tap's own noise is common to both sides
vpre_in pre_in t16 0
xpre pre_in t16 t16 t16 pre_p pre_n 0 vbp vbpc vdd 0 hf_preamp
xpre_latch pre_p pre_n 0 vdd pre_lp pre_ln vdd 0 hf_latch
cpre_p pre_p 0 5f  $ wire estimate
cpre_n pre_n 0 5f  $ wire estimate

* strongarm at the start of evaluation
* a regenerating latch has no static operating point, so this one is held at the instant plb falls:
* inputs at the preamp's output common mode (set below), tail on, and drains and outputs held at
* vss, their reset level. The pair's drain currents are read through noiseless current-controlled
* sources, and the input-referred density is integrated over 1/(2 T), the noise bandwidth of an
* integration for T, the time from plb falling to the outputs leaving reset. This counts the input
* pair and tail at their largest current and leaves out the noise of the regeneration itself.
vlatch_cm latch_cm 0 0.58
vlatch_in latch_in latch_cm 0
xlatch latch_in latch_cm vdd 0 latch_op latch_on vdd 0 hf_latch
vclamp_dn xlatch.drain_n 0 0
vclamp_dp xlatch.drain_p 0 0
vclamp_on latch_on 0 0
vclamp_op latch_op 0 0
hsense_n sense_n 0 vclamp_dn 1k
hsense_p sense_p 0 vclamp_dp 1k

* clock path from CLK to p1eb, stage by stage
* each stage is a copy of its gate in hf_clock_gen with the same fan-out, its input held at the
* level that puts its output at vdd/2 (found below by bisection). The outputs and other inputs of
* the gates it drives are held at their levels before the sampling edge, because they have not yet
* moved when the stage crosses vdd/2, and because the hold frame's and the non-overlap logic's
* loops have no stable midpoint
vck1 ck1_in 0 {vdd/2}
xck1 ck1_in ckout1 vdd 0 hf_clock_gen_inv wn=4 wp=8
xck1_load ckout1 ck1_c vdd 0 hf_clock_gen_inv wn=4 wp=8
vck1_c ck1_c 0 {vdd}

vck2 ck2_in 0 {vdd/2}
xck2 ck2_in ckout2 vdd 0 hf_clock_gen_inv wn=4 wp=8
xck2_h ckout2 vdd ck2_h vdd 0 hf_clock_gen_nand2 wn=8 wp=8
xck2_plbn ckout2 0 0 0 ck2_plbn vdd 0 hf_clock_gen_oai3 wn=12 wp=10
xck2_pe ckout2 ck2_pe vdd 0 hf_clock_gen_inv wn=2 wp=4
vck2_h ck2_h 0 0
vck2_plbn ck2_plbn 0 {vdd}
vck2_pe ck2_pe 0 0

vck3 ck3_in 0 {vdd/2}
xck3 ck3_in ck3_keep ckout3 vdd 0 hf_clock_gen_nand2 wn=8 wp=8
xck3_keep ckout3 vdd ck3_keep vdd 0 hf_clock_gen_nand2 wn=2 wp=2
xck3_hb ckout3 ck3_hb vdd 0 hf_clock_gen_inv wn=8 wp=16
xck3_eo ckout3 0 ck3_eo vdd 0 hf_clock_gen_nor2 wn=3 wp=12
vck3_keep ck3_keep 0 {vdd}
vck3_hb ck3_hb 0 {vdd}
vck3_eo ck3_eo 0 {vdd}

vck4 ck4_in 0 {vdd/2}
xck4 ck4_in 0 ckout4 vdd 0 hf_clock_gen_nor2 wn=3 wp=12
xck4_e ckout4 ck4_e vdd 0 hf_clock_gen_inv wn=6 wp=12
vck4_e ck4_e 0 0

vck5 ck5_in 0 {vdd/2}
xck5 ck5_in ckout5 vdd 0 hf_clock_gen_inv wn=6 wp=12
xck5_e1 ckout5 ck5_e1 vdd 0 hf_clock_gen_inv wn=7 wp=14
xck5_a ckout5 0 ck5_a vdd 0 hf_clock_gen_nor2 wn=6 wp=24
vck5_e1 ck5_e1 0 {vdd}
vck5_a ck5_a 0 {vdd}

vck6 ck6_in 0 {vdd/2}
xck6 ck6_in ckout6 vdd 0 hf_clock_gen_inv wn=7 wp=14
xck6_p1eb ckout6 ck6_p1eb vdd 0 hf_clock_gen_inv wn=40 wp=80
vck6_p1eb ck6_p1eb 0 0

* the last stage drives the early switch of a T/H in track
vck7 ck7_in 0 {vdd/2}
xck7 ck7_in ckout7 vdd 0 hf_clock_gen_inv wn=40 wp=80
cck7_wire ckout7 0 30f  $ wire estimate, as cw3 in hf_clock_gen
vck_in ck_in 0 {vcmi}
vck_cm ck_cm 0 1.0
xck7_th ck_in ck_in ck7_op ck7_on vdd 0 ckout7 0 vdd ck_cm vbn vdd 0 hf_track_hold

* edges of the same chain and the latch's integration time, from a clocked copy
* CLK falls at 2.5 ns (sampling) and rises at 5 ns
vclk clk_s 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk clk_s clk 50
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
xclock_th ck_in ck_in th_op th_on p1 p1b p1eb p2 p2b ck_cm vbn vdd 0 hf_track_hold
cpe pe 0 20f  $ encoder clock input, estimate
vlatch_step latch_step latch_cm 8m
xedge_latch latch_step latch_cm pl plb edge_op edge_on vdd 0 hf_latch
cedge_op edge_op 0 5f  $ sr latch input, estimate
cedge_on edge_on 0 5f  $ sr latch input, estimate

* gates of the other comparators on pr and plb
xload_short 0 pr 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=31 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_tail vdd plb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=30 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_reset 0 plb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=120 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(xclock.h)=0
.nodeset v(xclock.h)=0
.csparam vsupply = {vdd}
.csparam vhalf = {vdd/2}
.csparam fstart = 1e6
.csparam fstop = 10e9
.csparam fclock = 100e9
.csparam latch_edge_gain = 2
.save v(t16) v(fout_p) v(fout_n) v(pre_p) v(pre_n)
+ v(ckout1) v(ckout2) v(ckout3) v(ckout4) v(ckout5) v(ckout6) v(ckout7)
+ v(xclock.cb) v(xclock.c) v(xclock.h) v(xclock.eo) v(xclock.e) v(xclock.e1) v(p1eb) v(plb)
+ v(edge_op) v(edge_on)

* noise is integrated from 1 MHz, because slower noise moves the thresholds by the same amount over
* a 128-point record and reads as offset, up to 10 GHz for the follower and the preamp (past the
* follower's output pole and well past the preamp's) and up to 100 GHz for the clock stages, whose
* output poles lie beyond 10 GHz. The latch is referred to the preamp input through a gain of 2,
* below the 2.1 to 2.4 that the preamp has at the latch edge (preamp_gain.clocked_gain_k1).

.control
option itl1=1000

* hold level that puts the follower outputs on T16, two secant steps
op
let out_cm = (v(fout_p) + v(fout_n))/2
let target = v(t16)
set target = $&target
set out0 = $&out_cm
let level = 1.0 + ($target - out_cm)/0.9
set level1 = $&level
alter vhold_p dc = $level1
alter vhold_n dc = $level1
op
let out_cm = (v(fout_p) + v(fout_n))/2
let level = $level1 + ($target - out_cm)*($level1 - 1.0)/(out_cm - $out0)
set level2 = $&level
alter vhold_p dc = $level2
alter vhold_n dc = $level2

* latch inputs at the preamp's output common mode
let pre_cm = (v(pre_p) + v(pre_n))/2
alter vlatch_cm dc = $&pre_cm

* clock stage midpoints
* the seven inputs are bisected together; every stage inverts, and the vectors live in the const
* plot because each op starts a plot of its own
setplot const
let low = vector(7)*0
let high = vector(7)*0 + vsupply
let outs = vector(7)
let slopes = vector(7)
let clock_noise = vector(7)
repeat 20
  setplot const
  let mid = (low + high)/2
  let m = mid[0]
  alter vck1 dc = $&m
  let m = mid[1]
  alter vck2 dc = $&m
  let m = mid[2]
  alter vck3 dc = $&m
  let m = mid[3]
  alter vck4 dc = $&m
  let m = mid[4]
  alter vck5 dc = $&m
  let m = mid[5]
  alter vck6 dc = $&m
  let m = mid[6]
  alter vck7 dc = $&m
  op
  let outs[0] = v(ckout1)
  let outs[1] = v(ckout2)
  let outs[2] = v(ckout3)
  let outs[3] = v(ckout4)
  let outs[4] = v(ckout5)
  let outs[5] = v(ckout6)
  let outs[6] = v(ckout7)
  setplot const
  let up = outs gt vhalf
  let low = up*mid + (1 - up)*low
  let high = up*high + (1 - up)*mid
end

* edge slopes at vdd/2 and the latch's integration time
tran 5p 6n
meas tran cross1 when v(xclock.cb)=$&vhalf rise=1 td=2.4n
let before = cross1 - 2p
let after = cross1 + 2p
meas tran before1 find v(xclock.cb) at=$&before
meas tran after1 find v(xclock.cb) at=$&after
let slopes[0] = abs(after1 - before1)/4p
meas tran cross2 when v(xclock.c)=$&vhalf fall=1 td=2.4n
let before = cross2 - 2p
let after = cross2 + 2p
meas tran before2 find v(xclock.c) at=$&before
meas tran after2 find v(xclock.c) at=$&after
let slopes[1] = abs(after2 - before2)/4p
meas tran cross3 when v(xclock.h)=$&vhalf rise=1 td=2.4n
let before = cross3 - 2p
let after = cross3 + 2p
meas tran before3 find v(xclock.h) at=$&before
meas tran after3 find v(xclock.h) at=$&after
let slopes[2] = abs(after3 - before3)/4p
meas tran cross4 when v(xclock.eo)=$&vhalf fall=1 td=2.4n
let before = cross4 - 2p
let after = cross4 + 2p
meas tran before4 find v(xclock.eo) at=$&before
meas tran after4 find v(xclock.eo) at=$&after
let slopes[3] = abs(after4 - before4)/4p
meas tran cross5 when v(xclock.e)=$&vhalf rise=1 td=2.4n
let before = cross5 - 2p
let after = cross5 + 2p
meas tran before5 find v(xclock.e) at=$&before
meas tran after5 find v(xclock.e) at=$&after
let slopes[4] = abs(after5 - before5)/4p
meas tran cross6 when v(xclock.e1)=$&vhalf fall=1 td=2.4n
let before = cross6 - 2p
let after = cross6 + 2p
meas tran before6 find v(xclock.e1) at=$&before
meas tran after6 find v(xclock.e1) at=$&after
let slopes[5] = abs(after6 - before6)/4p
meas tran cross7 when v(p1eb)=$&vhalf rise=1 td=2.4n
let before = cross7 - 2p
let after = cross7 + 2p
meas tran before7 find v(p1eb) at=$&before
meas tran after7 find v(p1eb) at=$&after
let slopes[6] = abs(after7 - before7)/4p
let edge_cm = (v(edge_op) + v(edge_on))/2
let tenth = vsupply/10
meas tran plb_fall when v(plb)=$&vhalf fall=1 td=4n
meas tran reset_left when edge_cm=$&tenth rise=1 td=4n
let window = reset_left - plb_fall
set window = $&window

* .save would leave the noise analyses without their vectors
delete all

* follower, differential at the comparator inputs
alter @vhold_n[acmag] = 1
noise v(fout_p, fout_n) vhold_n dec 20 $&fstart $&fstop
set follower = $&onoise_total
alter @vhold_n[acmag] = 0

* preamp, output noise over its low-frequency gain
alter @vpre_in[acmag] = 1
ac lin 1 $&fstart $&fstart
let gain = mag(v(pre_p) - v(pre_n))
set preamp_gain = $&gain
noise v(pre_p, pre_n) vpre_in dec 20 $&fstart $&fstop
set preamp_out = $&onoise_total
alter @vpre_in[acmag] = 0

* latch, input-referred over the integration's noise bandwidth
let band = 1/(2*$window)
alter @vlatch_in[acmag] = 1
noise v(sense_n, sense_p) vlatch_in dec 20 $&fstart $&band
set latch_in = $&inoise_total
alter @vlatch_in[acmag] = 0

* clock stages
alter @vck1[acmag] = 1
noise v(ckout1) vck1 dec 20 $&fstart $&fclock
let clock_noise[0] = onoise_total
alter @vck1[acmag] = 0
alter @vck2[acmag] = 1
noise v(ckout2) vck2 dec 20 $&fstart $&fclock
let clock_noise[1] = onoise_total
alter @vck2[acmag] = 0
alter @vck3[acmag] = 1
noise v(ckout3) vck3 dec 20 $&fstart $&fclock
let clock_noise[2] = onoise_total
alter @vck3[acmag] = 0
alter @vck4[acmag] = 1
noise v(ckout4) vck4 dec 20 $&fstart $&fclock
let clock_noise[3] = onoise_total
alter @vck4[acmag] = 0
alter @vck5[acmag] = 1
noise v(ckout5) vck5 dec 20 $&fstart $&fclock
let clock_noise[4] = onoise_total
alter @vck5[acmag] = 0
alter @vck6[acmag] = 1
noise v(ckout6) vck6 dec 20 $&fstart $&fclock
let clock_noise[5] = onoise_total
alter @vck6[acmag] = 0
alter @vck7[acmag] = 1
noise v(ckout7) vck7 dec 20 $&fstart $&fclock
let clock_noise[6] = onoise_total
alter @vck7[acmag] = 0

* figures
setplot const
let jitter = clock_noise/slopes
let clock_jitter_ps = sqrt(mean(jitter*jitter)*7)*1e12
let follower_noise_mv = $follower*1e3
let preamp_noise_mv = $preamp_out/$preamp_gain*1e3
let latch_input_mv = $latch_in*1e3
let latch_noise_mv = latch_input_mv/latch_edge_gain
let noise_total_mv = sqrt(follower_noise_mv^2 + preamp_noise_mv^2 + latch_noise_mv^2)
let latch_window_ps = $window*1e12
let stage_jitter_fs = jitter*1e15
echo "follower_noise_mv = $&follower_noise_mv"
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "preamp_static_gain = $preamp_gain"
echo "latch_input_mv = $&latch_input_mv"
echo "latch_window_ps = $&latch_window_ps"
echo "latch_noise_mv = $&latch_noise_mv"
echo "noise_total_mv = $&noise_total_mv"
echo "clock_jitter_ps = $&clock_jitter_ps"
print stage_jitter_fs
.endc
.end
