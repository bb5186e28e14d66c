clock generator timing at 200 MHz, phases loaded by the converter's blocks
.include $ROOT/circuits/hf_comparator.spice

vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* clock from 50 ohm, six cycles high for 45 %, then 50 %, then 55 % of the period
vclk clkin 0 pwl(
+ 0n 0 0.05n {vdd} 2.25n {vdd} 2.3n 0
+ 5n 0 5.05n {vdd} 7.25n {vdd} 7.3n 0
+ 10n 0 10.05n {vdd} 12.25n {vdd} 12.3n 0
+ 15n 0 15.05n {vdd} 17.25n {vdd} 17.3n 0
+ 20n 0 20.05n {vdd} 22.25n {vdd} 22.3n 0
+ 25n 0 25.05n {vdd} 27.25n {vdd} 27.3n 0
+ 30n 0 30.05n {vdd} 32.5n {vdd} 32.55n 0
+ 35n 0 35.05n {vdd} 37.5n {vdd} 37.55n 0
+ 40n 0 40.05n {vdd} 42.5n {vdd} 42.55n 0
+ 45n 0 45.05n {vdd} 47.5n {vdd} 47.55n 0
+ 50n 0 50.05n {vdd} 52.5n {vdd} 52.55n 0
+ 55n 0 55.05n {vdd} 57.5n {vdd} 57.55n 0
+ 60n 0 60.05n {vdd} 62.75n {vdd} 62.8n 0
+ 65n 0 65.05n {vdd} 67.75n {vdd} 67.8n 0
+ 70n 0 70.05n {vdd} 72.75n {vdd} 72.8n 0
+ 75n 0 75.05n {vdd} 77.75n {vdd} 77.8n 0
+ 80n 0 80.05n {vdd} 82.75n {vdd} 82.8n 0
+ 85n 0 85.05n {vdd} 87.75n {vdd} 87.8n 0)
rclk clkin clk 50
xclk clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cpe pe 0 20f  $ wire estimate, encoder clock input

* loads as in the converter, on their own supply
xbias vbn vbp vbpc vdd_load 0 hf_bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xcm vcmb t16 outp outn pr vbn vbp vdd_load 0 hf_cm_loop
vinp_src inp_s 0 {vcmi + 0.1}
vinn_src inn_s 0 {vcmi - 0.1}
rinp inp_s vinp 50
rinn inn_s vinn 50
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd_load 0 hf_track_hold

* 31 comparators, preamp shorts on pr and latch tails and resets on plb
xcmp1 outn outp t1 t31 pr pl plb q1 qb1 vbp vbpc vdd_load 0 hf_comparator
xcmp2 outn outp t2 t30 pr pl plb q2 qb2 vbp vbpc vdd_load 0 hf_comparator
xcmp3 outn outp t3 t29 pr pl plb q3 qb3 vbp vbpc vdd_load 0 hf_comparator
xcmp4 outn outp t4 t28 pr pl plb q4 qb4 vbp vbpc vdd_load 0 hf_comparator
xcmp5 outn outp t5 t27 pr pl plb q5 qb5 vbp vbpc vdd_load 0 hf_comparator
xcmp6 outn outp t6 t26 pr pl plb q6 qb6 vbp vbpc vdd_load 0 hf_comparator
xcmp7 outn outp t7 t25 pr pl plb q7 qb7 vbp vbpc vdd_load 0 hf_comparator
xcmp8 outn outp t8 t24 pr pl plb q8 qb8 vbp vbpc vdd_load 0 hf_comparator
xcmp9 outn outp t9 t23 pr pl plb q9 qb9 vbp vbpc vdd_load 0 hf_comparator
xcmp10 outn outp t10 t22 pr pl plb q10 qb10 vbp vbpc vdd_load 0 hf_comparator
xcmp11 outn outp t11 t21 pr pl plb q11 qb11 vbp vbpc vdd_load 0 hf_comparator
xcmp12 outn outp t12 t20 pr pl plb q12 qb12 vbp vbpc vdd_load 0 hf_comparator
xcmp13 outn outp t13 t19 pr pl plb q13 qb13 vbp vbpc vdd_load 0 hf_comparator
xcmp14 outn outp t14 t18 pr pl plb q14 qb14 vbp vbpc vdd_load 0 hf_comparator
xcmp15 outn outp t15 t17 pr pl plb q15 qb15 vbp vbpc vdd_load 0 hf_comparator
xcmp16 outn outp t16 t16 pr pl plb q16 qb16 vbp vbpc vdd_load 0 hf_comparator
xcmp17 outn outp t17 t15 pr pl plb q17 qb17 vbp vbpc vdd_load 0 hf_comparator
xcmp18 outn outp t18 t14 pr pl plb q18 qb18 vbp vbpc vdd_load 0 hf_comparator
xcmp19 outn outp t19 t13 pr pl plb q19 qb19 vbp vbpc vdd_load 0 hf_comparator
xcmp20 outn outp t20 t12 pr pl plb q20 qb20 vbp vbpc vdd_load 0 hf_comparator
xcmp21 outn outp t21 t11 pr pl plb q21 qb21 vbp vbpc vdd_load 0 hf_comparator
xcmp22 outn outp t22 t10 pr pl plb q22 qb22 vbp vbpc vdd_load 0 hf_comparator
xcmp23 outn outp t23 t9 pr pl plb q23 qb23 vbp vbpc vdd_load 0 hf_comparator
xcmp24 outn outp t24 t8 pr pl plb q24 qb24 vbp vbpc vdd_load 0 hf_comparator
xcmp25 outn outp t25 t7 pr pl plb q25 qb25 vbp vbpc vdd_load 0 hf_comparator
xcmp26 outn outp t26 t6 pr pl plb q26 qb26 vbp vbpc vdd_load 0 hf_comparator
xcmp27 outn outp t27 t5 pr pl plb q27 qb27 vbp vbpc vdd_load 0 hf_comparator
xcmp28 outn outp t28 t4 pr pl plb q28 qb28 vbp vbpc vdd_load 0 hf_comparator
xcmp29 outn outp t29 t3 pr pl plb q29 qb29 vbp vbpc vdd_load 0 hf_comparator
xcmp30 outn outp t30 t2 pr pl plb q30 qb30 vbp vbpc vdd_load 0 hf_comparator
xcmp31 outn outp t31 t1 pr pl plb q31 qb31 vbp vbpc vdd_load 0 hf_comparator

.csparam vhalf={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.save v(xclk.pld) v(clk) v(p1) v(p1b) v(p1eb) v(p2) v(p2b) v(pr) v(pl) v(plb) v(pe) i(vsup)
.control
* the last edge measured is the p1eb rise after the final clk fall, at 88.2 ns at ss
tran 5p 90n 0 10p

* fifth cycle of each duty, after four of its own, sampling near 22.3, 52.5 and 82.8 ns
let segment = 0
foreach duty 45 50 55
  let cycle = 6*segment + 5
  meas tran tsample when v(clk)=$&vhalf fall=$&cycle
  let tnext = tsample + 4.5e-9
  meas tran tp1e when v(p1eb)=$&vhalf rise=1 from=$&tsample
  meas tran tp1e4 when v(p1eb)=$&vhalf rise=1 from=$&tnext
  meas tran tp1 when v(p1)=$&vhalf fall=1 from=$&tsample
  meas tran tp2 when v(p2)=$&vhalf rise=1 from=$&tsample
  meas tran tpr when v(pr)=$&vhalf fall=1 from=$&tsample
  meas tran tplbf when v(plb)=$&vhalf fall=1 from=$&tsample
  meas tran tplbr when v(plb)=$&vhalf rise=1 from=$&tplbf
  meas tran tplr when v(pl)=$&vhalf rise=1 from=$&tsample
  meas tran tp2f when v(p2)=$&vhalf fall=1 from=$&tplbf
  meas tran tp1r when v(p1)=$&vhalf rise=1 from=$&tplbf
  meas tran tp1ef when v(p1eb)=$&vhalf fall=1 from=$&tplbf
  meas tran tpe when v(pe)=$&vhalf rise=1 from=$&tnext
  let gap_p1e_p1_ps = (tp1 - tp1e)*1e12
  let gap_p1_p2_ps = (tp2 - tp1)*1e12
  let plb_to_p2_ns = (tp2f - tplbf)*1e9
  let track_ns = (tp1e4 - tp1r)*1e9
  let pr_release_ns = (tpr - tsample)*1e9
  let pr_to_plb_ns = (tplbf - tpr)*1e9
  let plb_from_clk_ns = (tplbf - tsample)*1e9
  let plb_lead_ps = (tplr - tplbf)*1e12
  let plb_to_capture_ns = (tpe - tplbf)*1e9
  let reset_after_p2_ps = (tplbr - tp2f)*1e12
  let p1e_delay_ps = (tp1e - tsample)*1e12
  let p2_before_p1_ps = (tp1r - tp2f)*1e12
  let p2_before_p1e_ps = (tp1ef - tp2f)*1e12
  echo "gap_p1e_p1_ps_$duty = $&gap_p1e_p1_ps"
  echo "gap_p1_p2_ps_$duty = $&gap_p1_p2_ps"
  echo "plb_to_p2_ns_$duty = $&plb_to_p2_ns"
  echo "track_ns_$duty = $&track_ns"
  echo "pr_release_ns_$duty = $&pr_release_ns"
  echo "pr_to_plb_ns_$duty = $&pr_to_plb_ns"
  echo "plb_from_clk_ns_$duty = $&plb_from_clk_ns"
  echo "plb_lead_ps_$duty = $&plb_lead_ps"
  echo "plb_to_capture_ns_$duty = $&plb_to_capture_ns"
  echo "reset_after_p2_ps_$duty = $&reset_after_p2_ps"
  echo "p1e_delay_ps_$duty = $&p1e_delay_ps"

  * the latch fires on the later of the rising clk edge and the end of this delay
  meas tran tpld when v(xclk.pld)=$&vhalf rise=1 from=$&tsample
  let latch_delay_ns = (tpld - tsample)*1e9
  echo "latch_delay_ns_$duty = $&latch_delay_ns"
  echo "p2_before_p1_ps_$duty = $&p2_before_p1_ps"
  echo "p2_before_p1e_ps_$duty = $&p2_before_p1e_ps"

  * worst 10-90 edge over the phases in the same cycle
  let edge_max = 0
  foreach node p1 p1b p1eb p2 p2b pr pl plb
    meas tran tr1 when v($node)=$&vlo rise=1 from=$&tsample
    meas tran tr2 when v($node)=$&vhi rise=1 from=$&tr1
    meas tran tf1 when v($node)=$&vhi fall=1 from=$&tsample
    meas tran tf2 when v($node)=$&vlo fall=1 from=$&tf1
    let rise = tr2 - tr1
    let fall = tf2 - tf1
    echo "edge $duty $node $&rise $&fall"
    if rise > edge_max
      let edge_max = rise
    end
    if fall > edge_max
      let edge_max = fall
    end
  end
  let edge_max_ps = edge_max*1e12
  echo "edge_max_ps_$duty = $&edge_max_ps"
  let tavg = tsample + 5e-9
  meas tran iavg avg i(vsup) from=$&tsample to=$&tavg
  let ivdd_ma = -iavg*1e3
  echo "ivdd_ma_$duty = $&ivdd_ma"

  let segment = segment + 1
end
.endc
.end
