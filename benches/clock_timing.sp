clock generator timing at 200 MHz
vsup vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clkin clk 50
xclk clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen

* gate loads of the T/H switches and of 31 comparators
cp1 p1 0 100f
cp1b p1b 0 1p
cp1e p1eb 0 400f
cp2 p2 0 100f
cp2b p2b 0 300f
cpr pr 0 150f
cpl pl 0 50f
cplb plb 0 650f
cpe pe 0 20f

.csparam vhalf={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.save v(clk) v(p1) v(p1b) v(p1eb) v(p2) v(p2b) v(pr) v(pl) v(plb) v(pe) i(vsup)
.control
tran 2p 20n
* third cycle: sampling edge near 12.5 ns
meas tran tsample when v(clk)=$&vhalf fall=3
meas tran tsample4 when v(clk)=$&vhalf fall=4
meas tran tp1e when v(p1eb)=$&vhalf rise=3
meas tran tp1e4 when v(p1eb)=$&vhalf rise=4
meas tran tp1 when v(p1)=$&vhalf fall=3
meas tran tp2 when v(p2)=$&vhalf rise=3
meas tran tpr when v(pr)=$&vhalf fall=3
meas tran tpl when v(pl)=$&vhalf rise=1 td=$&tsample
meas tran tp2f when v(p2)=$&vhalf fall=1 td=$&tpl
meas tran tp1r when v(p1)=$&vhalf rise=1 td=$&tpl
meas tran tp1ef when v(p1eb)=$&vhalf fall=1 td=$&tpl
meas tran tplf when v(pl)=$&vhalf fall=1 td=$&tsample
meas tran tpe when v(pe)=$&vhalf rise=3
let gap_p1e_p1_ps = (tp1 - tp1e)*1e12
let gap_p1_p2_ps = (tp2 - tp1)*1e12
let pl_to_p2_ns = (tp2f - tpl)*1e9
let track_ns = (tp1e4 - tp1r)*1e9
let pr_release_ns = (tpr - tsample)*1e9
let pr_to_pl_ns = (tpl - tpr)*1e9
let pl_fall_after_p1e_ps = (tplf - tp1e)*1e12
let p1e_delay_ps = (tp1e - tsample)*1e12
let p2_before_p1_ps = (tp1r - tp2f)*1e12
let p2_before_p1e_ps = (tp1ef - tp2f)*1e12
echo "gap_p1e_p1_ps = $&gap_p1e_p1_ps"
echo "gap_p1_p2_ps = $&gap_p1_p2_ps"
echo "pl_to_p2_ns = $&pl_to_p2_ns"
echo "track_ns = $&track_ns"
echo "pr_release_ns = $&pr_release_ns"
echo "pr_to_pl_ns = $&pr_to_pl_ns"
echo "pl_fall_after_p1e_ps = $&pl_fall_after_p1e_ps"
echo "p1e_delay_ps = $&p1e_delay_ps"
echo "p2_before_p1_ps = $&p2_before_p1_ps"
echo "p2_before_p1e_ps = $&p2_before_p1e_ps"

* worst 10-90 edge over the phases
let edge_max = 0
foreach node p1 p1b p1eb p2 p2b pr pl plb
  meas tran tr1 when v($node)=$&vlo rise=3
  meas tran tr2 when v($node)=$&vhi rise=3
  meas tran tf1 when v($node)=$&vhi fall=3
  meas tran tf2 when v($node)=$&vlo fall=3
  let rise = tr2 - tr1
  let fall = tf2 - tf1
  echo "edge $node $&rise $&fall"
  if rise > edge_max
    let edge_max = rise
  end
  if fall > edge_max
    let edge_max = fall
  end
end
let edge_max_ps = edge_max*1e12
echo "edge_max_ps = $&edge_max_ps"
meas tran iavg avg i(vsup) from=10n to=20n
let ivdd_ma = -iavg*1e3
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
