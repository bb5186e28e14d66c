comparator 1 of the drawn slice, offset on a T/H loaded by real preamps against the bench's capacitor estimate

.param duty = 0.5
.param used = 4
.param th_gain = 0.85
.param x0 = 0
.param first = 32m
.param search = 1
* the search as in comparator_offset, from cycle 14 of a settled start
.param start = 14
.param steps = 8
.param loaded = 0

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

* the slice sits on a T/H with 1.62 pF on each output for the other 27 preamps' inputs, as in
* comparator_offset, or on a second T/H loaded by those 27 preamps; each T/H has its own
* common-mode loop, as in the converter
xloop vcmb t16 th1p th1n pr vbn vbp vdd 0 hf_cm_loop
xloop2 vcmb2 t16 th2p th2n pr_2 vbn vbp vdd 0 hf_cm_loop

* the second T/H switches on a clock generator of its own, so each clock generator drives one
* T/H as in the converter; its PR drives the load preamps
xclock2 clk p1_2 p1b_2 p1eb_2 p2_2 p2b_2 pr_2 pl_2 plb_2 pe_2 vdd 0 hf_clock_gen

* the slice as in comparator_offset, switched to the second T/H when loaded = 1
bin1p in1p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x1))/(2*{th_gain})
bin1n in1n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x1))/(2*{th_gain})
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xth1 in1p in1n th1p th1n p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
cth1p th1p 0 1.62p
cth1n th1n 0 1.62p
rsel1p th1n sel_p {1 + 1e9*loaded}
rsel1n th1p sel_n {1 + 1e9*loaded}
rsel2p th2n sel_p {1 + 1e9*(1 - loaded)}
rsel2n th2p sel_n {1 + 1e9*(1 - loaded)}
xslice sel_p sel_n open0 t1 t2 t3 t4 t31 t30 t29 t28 pr pl plb q1 q2 q3 q4 qb1 qb2 qb3 qb4 vbp vbpc vdd 0 hf_slice4

* encoder register inputs and their wires
cq1 q1 0 20f  $ wire estimate
cq2 q2 0 20f  $ wire estimate
cq3 q3 0 20f  $ wire estimate
cq4 q4 0 20f  $ wire estimate
cqb1 qb1 0 20f  $ wire estimate
cqb2 qb2 0 20f  $ wire estimate
cqb3 qb3 0 20f  $ wire estimate
cqb4 qb4 0 20f  $ wire estimate

* the same T/H loaded by the other 27 preamps, for the check of the capacitor estimate
bin2p in2p_s 0 v = {vcmi} + (v(t1) - v(t31) + v(x1))/(2*{th_gain})
bin2n in2n_s 0 v = {vcmi} - (v(t1) - v(t31) + v(x1))/(2*{th_gain})
rin2p in2p_s in2p 50
rin2n in2n_s in2n 50
xth2 in2p in2n th2p th2n p1_2 p1b_2 p1eb_2 p2_2 p2b_2 vcmb2 vbn vdd 0 hf_track_hold
xload_pre5 th2n th2p t5 t27 load5p load5n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre6 th2n th2p t6 t26 load6p load6n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre7 th2n th2p t7 t25 load7p load7n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre8 th2n th2p t8 t24 load8p load8n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre9 th2n th2p t9 t23 load9p load9n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre10 th2n th2p t10 t22 load10p load10n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre11 th2n th2p t11 t21 load11p load11n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre12 th2n th2p t12 t20 load12p load12n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre13 th2n th2p t13 t19 load13p load13n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre14 th2n th2p t14 t18 load14p load14n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre15 th2n th2p t15 t17 load15p load15n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre16 th2n th2p t16 t16 load16p load16n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre17 th2n th2p t17 t15 load17p load17n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre18 th2n th2p t18 t14 load18p load18n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre19 th2n th2p t19 t13 load19p load19n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre20 th2n th2p t20 t12 load20p load20n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre21 th2n th2p t21 t11 load21p load21n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre22 th2n th2p t22 t10 load22p load22n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre23 th2n th2p t23 t9 load23p load23n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre24 th2n th2p t24 t8 load24p load24n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre25 th2n th2p t25 t7 load25p load25n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre26 th2n th2p t26 t6 load26p load26n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre27 th2n th2p t27 t5 load27p load27n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre28 th2n th2p t28 t4 load28p load28n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre29 th2n th2p t29 t3 load29p load29n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre30 th2n th2p t30 t2 load30p load30n pr_2 vbp vbpc vdd 0 hf_preamp
xload_pre31 th2n th2p t31 t1 load31p load31n pr_2 vbp vbpc vdd 0 hf_preamp

* successive approximation as in comparator_offset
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
* sampled node have no firm dc state; without it the first time step failed at ss
.option rshunt=1e12


* settled start: the hold frame starts in track, with the loop's capacitor and sampled node near
* their running levels; each vcmb start is corrected below from a first cycle at this corner and sample
.param vcmb_start1 = 1.02
.param vcmb_start2 = 1.02
.ic v(xclock.h)=0 v(xclock2.h)=0 v(vcmb)={vcmb_start1} v(vcmb2)={vcmb_start2}
.ic v(xloop.sense)={(vrefp + vrefn)/2} v(xloop2.sense)={(vrefp + vrefn)/2}

.csparam vhalf = {vdd/2}
.csparam start = {start}
.csparam steps = {steps}
.csparam ttrack = {duty*5n - 0.1n}
.csparam tstop = {(start + steps)*5n + 2.1n}
.save v(x1) v(q1) v(plb) v(th1p) v(th1n) v(th2p) v(th2n) v(t1) v(t31) v(t16) v(vcmb) v(vcmb2)

.control

* first cycle from the track state: each held common mode's drop from its vcmb at this corner
* sets the vcmb that puts it on T16, and every run below starts from there
tran 10p 5n 0 50p
let cm1 = (v(th1p) + v(th1n))/2 - v(t16)
let cm2 = (v(th2p) + v(th2n))/2 - v(t16)
meas tran vtrack1 find v(vcmb) at=$&ttrack
meas tran vtrack2 find v(vcmb2) at=$&ttrack
foreach k 1 2
  meas tran held avg cm$k from=4.4n to=4.9n
  let vstart = vtrack$k - held
  alterparam vcmb_start$k = $&vstart
end

* the same sample searched on each T/H; the offset is the selected T/H's output at the last
* latch clock edge, less T1 - T31
set drift_worst = 0
set level_worst = 0
foreach choice 0 1
  alterparam loaded = $choice
  reset
  tran 10p $&tstop 0 50p
  let tedge = (start + steps)*5n
  meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge
  if $choice = 1
    let din = v(th2n) - v(th2p) - v(t1) + v(t31)
  else
    let din = v(th1n) - v(th1p) - v(t1) + v(t31)
  end
  meas tran dedge find din at=tplb
  set edge_$choice = $&dedge

  * held common mode just before each latch clock edge of the search
  if $choice = 1
    let held_cm = (v(th2p) + v(th2n))/2 - v(t16)
  else
    let held_cm = (v(th1p) + v(th1n))/2 - v(t16)
  end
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
let offset_mv = $edge_0*1e3
let loaded_mv = $edge_1*1e3
let th_load_gap_mv = abs(loaded_mv - offset_mv)
echo "offset_mv = $&offset_mv"
echo "loaded_mv = $&loaded_mv"
echo "th_load_gap_mv = $&th_load_gap_mv"
echo "held_cm_drift_mv = $drift_worst"
echo "held_cm_level_mv = $level_worst"
.endc
.end
