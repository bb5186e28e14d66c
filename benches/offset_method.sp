checks of the offset measurement at comparator 1

.param thr1 = -0.408
.param x = 0
.param plant = 0
.param base = 0
.param step = 0
.param tstep = 100p

vsup vdd 0 {vdd}

* references
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 2
rrefn vrefn_s vrefn 2
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder

* bias
xbias vbn vbp vbpc vdd 0 hf_bias

* clock, 200 MHz, sampling on the falling edge at 2.5 ns
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_s clk 50
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen
cp1 p1 0 250f
cp1b p1b 0 250f
cp1e p1eb 0 150f
cp2 p2 0 100f
cp2b p2b 0 100f
cpr pr 0 400f
cpl pl 0 1.2p
cplb plb 0 1.2p
cpe pe 0 20f

* the bisection's held input thr1 + x, or a staircase thr1 + base + n step,
* each hold from the track state; vplant adds a known offset in series
.include $ROOT/circuits/hf_comparator.spice
vbisp bp 0 pwl(0 0.45 50p {0.45 + (thr1 + x)/2} 4n {0.45 + (thr1 + x)/2} 4.05n 0.45 5n 0.45) r=0 td={2.5n + tstep}
vbisn bn 0 pwl(0 0.45 50p {0.45 - (thr1 + x)/2} 4n {0.45 - (thr1 + x)/2} 4.05n 0.45 5n 0.45) r=0 td={2.5n + tstep}
vstairp sp bp pwl(
+ 0n 0 0.05n {(base + 0*step)/2} 4n {(base + 0*step)/2} 4.05n 0
+ 5n 0 5.05n {(base + 1*step)/2} 9n {(base + 1*step)/2} 9.05n 0
+ 10n 0 10.05n {(base + 2*step)/2} 14n {(base + 2*step)/2} 14.05n 0
+ 15n 0 15.05n {(base + 3*step)/2} 19n {(base + 3*step)/2} 19.05n 0
+ 20n 0 20.05n {(base + 4*step)/2} 24n {(base + 4*step)/2} 24.05n 0
+ 25n 0 25.05n {(base + 5*step)/2} 29n {(base + 5*step)/2} 29.05n 0
+ 30n 0 30.05n {(base + 6*step)/2} 34n {(base + 6*step)/2} 34.05n 0
+ 35n 0 35.05n {(base + 7*step)/2} 39n {(base + 7*step)/2} 39.05n 0
+ 40n 0 40.05n {(base + 8*step)/2} 44n {(base + 8*step)/2} 44.05n 0
+ 45n 0 45.05n {(base + 9*step)/2} 49n {(base + 9*step)/2} 49.05n 0
+ 50n 0 50.05n {(base + 10*step)/2} 54n {(base + 10*step)/2} 54.05n 0
+ 55n 0 55.05n {(base + 11*step)/2} 59n {(base + 11*step)/2} 59.05n 0
+ 60n 0 60.05n {(base + 12*step)/2} 64n {(base + 12*step)/2} 64.05n 0
+ 65n 0 65.05n {(base + 13*step)/2} 69n {(base + 13*step)/2} 69.05n 0
+ 70n 0 70.05n {(base + 14*step)/2} 74n {(base + 14*step)/2} 74.05n 0
+ 75n 0 75.05n {(base + 15*step)/2} 79n {(base + 15*step)/2} 79.05n 0
+ 80n 0 80.05n {(base + 16*step)/2} 84n {(base + 16*step)/2} 84.05n 0
+ 85n 0 85.05n {(base + 17*step)/2} 89n {(base + 17*step)/2} 89.05n 0
+ 90n 0 90.05n {(base + 18*step)/2} 94n {(base + 18*step)/2} 94.05n 0
+ 95n 0 95.05n {(base + 19*step)/2} 99n {(base + 19*step)/2} 99.05n 0
+ 100n 0 100.05n {(base + 20*step)/2} 104n {(base + 20*step)/2} 104.05n 0
+ 105n 0 105.05n {(base + 21*step)/2} 109n {(base + 21*step)/2} 109.05n 0
+ 110n 0 110.05n {(base + 22*step)/2} 114n {(base + 22*step)/2} 114.05n 0
+ 115n 0 115.05n {(base + 23*step)/2} 119n {(base + 23*step)/2} 119.05n 0
+ 120n 0 120.05n {(base + 24*step)/2} 124n {(base + 24*step)/2} 124.05n 0
+ 125n 0 125.05n {(base + 25*step)/2} 129n {(base + 25*step)/2} 129.05n 0
+ 130n 0 130.05n {(base + 26*step)/2} 134n {(base + 26*step)/2} 134.05n 0
+ 135n 0 135.05n {(base + 27*step)/2} 139n {(base + 27*step)/2} 139.05n 0
+ 140n 0 140.05n {(base + 28*step)/2} 144n {(base + 28*step)/2} 144.05n 0
+ 145n 0 145.05n {(base + 29*step)/2} 149n {(base + 29*step)/2} 149.05n 0
+ 150n 0 150.05n {(base + 30*step)/2} 154n {(base + 30*step)/2} 154.05n 0
+ 155n 0 155.05n {(base + 31*step)/2} 159n {(base + 31*step)/2} 159.05n 0
+ 160n 0 160.05n {(base + 32*step)/2} 164n {(base + 32*step)/2} 164.05n 0
+ 165n 0 165.05n {(base + 33*step)/2} 169n {(base + 33*step)/2} 169.05n 0
+ 170n 0 170.05n {(base + 34*step)/2} 174n {(base + 34*step)/2} 174.05n 0
+ 175n 0 175.05n {(base + 35*step)/2} 179n {(base + 35*step)/2} 179.05n 0
+ 180n 0 180.05n {(base + 36*step)/2} 184n {(base + 36*step)/2} 184.05n 0
+ 185n 0 185.05n {(base + 37*step)/2} 189n {(base + 37*step)/2} 189.05n 0
+ 190n 0 190.05n {(base + 38*step)/2} 194n {(base + 38*step)/2} 194.05n 0
+ 195n 0 195.05n {(base + 39*step)/2} 199n {(base + 39*step)/2} 199.05n 0
+ 200n 0 200.05n {(base + 40*step)/2} 204n {(base + 40*step)/2} 204.05n 0
+ 205n 0
+ ) td={2.5n + tstep}
vstairn sn bn pwl(
+ 0n 0 0.05n {-(base + 0*step)/2} 4n {-(base + 0*step)/2} 4.05n 0
+ 5n 0 5.05n {-(base + 1*step)/2} 9n {-(base + 1*step)/2} 9.05n 0
+ 10n 0 10.05n {-(base + 2*step)/2} 14n {-(base + 2*step)/2} 14.05n 0
+ 15n 0 15.05n {-(base + 3*step)/2} 19n {-(base + 3*step)/2} 19.05n 0
+ 20n 0 20.05n {-(base + 4*step)/2} 24n {-(base + 4*step)/2} 24.05n 0
+ 25n 0 25.05n {-(base + 5*step)/2} 29n {-(base + 5*step)/2} 29.05n 0
+ 30n 0 30.05n {-(base + 6*step)/2} 34n {-(base + 6*step)/2} 34.05n 0
+ 35n 0 35.05n {-(base + 7*step)/2} 39n {-(base + 7*step)/2} 39.05n 0
+ 40n 0 40.05n {-(base + 8*step)/2} 44n {-(base + 8*step)/2} 44.05n 0
+ 45n 0 45.05n {-(base + 9*step)/2} 49n {-(base + 9*step)/2} 49.05n 0
+ 50n 0 50.05n {-(base + 10*step)/2} 54n {-(base + 10*step)/2} 54.05n 0
+ 55n 0 55.05n {-(base + 11*step)/2} 59n {-(base + 11*step)/2} 59.05n 0
+ 60n 0 60.05n {-(base + 12*step)/2} 64n {-(base + 12*step)/2} 64.05n 0
+ 65n 0 65.05n {-(base + 13*step)/2} 69n {-(base + 13*step)/2} 69.05n 0
+ 70n 0 70.05n {-(base + 14*step)/2} 74n {-(base + 14*step)/2} 74.05n 0
+ 75n 0 75.05n {-(base + 15*step)/2} 79n {-(base + 15*step)/2} 79.05n 0
+ 80n 0 80.05n {-(base + 16*step)/2} 84n {-(base + 16*step)/2} 84.05n 0
+ 85n 0 85.05n {-(base + 17*step)/2} 89n {-(base + 17*step)/2} 89.05n 0
+ 90n 0 90.05n {-(base + 18*step)/2} 94n {-(base + 18*step)/2} 94.05n 0
+ 95n 0 95.05n {-(base + 19*step)/2} 99n {-(base + 19*step)/2} 99.05n 0
+ 100n 0 100.05n {-(base + 20*step)/2} 104n {-(base + 20*step)/2} 104.05n 0
+ 105n 0 105.05n {-(base + 21*step)/2} 109n {-(base + 21*step)/2} 109.05n 0
+ 110n 0 110.05n {-(base + 22*step)/2} 114n {-(base + 22*step)/2} 114.05n 0
+ 115n 0 115.05n {-(base + 23*step)/2} 119n {-(base + 23*step)/2} 119.05n 0
+ 120n 0 120.05n {-(base + 24*step)/2} 124n {-(base + 24*step)/2} 124.05n 0
+ 125n 0 125.05n {-(base + 25*step)/2} 129n {-(base + 25*step)/2} 129.05n 0
+ 130n 0 130.05n {-(base + 26*step)/2} 134n {-(base + 26*step)/2} 134.05n 0
+ 135n 0 135.05n {-(base + 27*step)/2} 139n {-(base + 27*step)/2} 139.05n 0
+ 140n 0 140.05n {-(base + 28*step)/2} 144n {-(base + 28*step)/2} 144.05n 0
+ 145n 0 145.05n {-(base + 29*step)/2} 149n {-(base + 29*step)/2} 149.05n 0
+ 150n 0 150.05n {-(base + 30*step)/2} 154n {-(base + 30*step)/2} 154.05n 0
+ 155n 0 155.05n {-(base + 31*step)/2} 159n {-(base + 31*step)/2} 159.05n 0
+ 160n 0 160.05n {-(base + 32*step)/2} 164n {-(base + 32*step)/2} 164.05n 0
+ 165n 0 165.05n {-(base + 33*step)/2} 169n {-(base + 33*step)/2} 169.05n 0
+ 170n 0 170.05n {-(base + 34*step)/2} 174n {-(base + 34*step)/2} 174.05n 0
+ 175n 0 175.05n {-(base + 35*step)/2} 179n {-(base + 35*step)/2} 179.05n 0
+ 180n 0 180.05n {-(base + 36*step)/2} 184n {-(base + 36*step)/2} 184.05n 0
+ 185n 0 185.05n {-(base + 37*step)/2} 189n {-(base + 37*step)/2} 189.05n 0
+ 190n 0 190.05n {-(base + 38*step)/2} 194n {-(base + 38*step)/2} 194.05n 0
+ 195n 0 195.05n {-(base + 39*step)/2} 199n {-(base + 39*step)/2} 199.05n 0
+ 200n 0 200.05n {-(base + 40*step)/2} 204n {-(base + 40*step)/2} 204.05n 0
+ 205n 0
+ ) td={2.5n + tstep}
vplant plantp sp dc {plant}
rinp plantp inp 50
rinn sn inn 50
xcmp inp inn t1 t31 pr pl plb q qb vbp vbpc vdd 0 hf_comparator

.csparam vhalf = {vdd/2}
.save v(t1) v(t31) v(q) v(pl)

.control
op
let thr = v(t1) - v(t31)
set thr1 = $&thr

* bisection as in comparator_offset, without and with 10 mV planted
foreach planted 0 1
  let amount = $planted*0.01
  set amount = $&amount
  set lo = -0.04
  set hi = 0.04
  foreach halving 1 2 3 4 5 6 7 8 9 10 11 12
    let mid = ($lo + $hi)/2
    set mid = $&mid
    alterparam thr1 = $thr1
    alterparam x = $mid
    alterparam plant = $amount
    alterparam base = 0
    alterparam step = 0
    reset
    tran 5p 52.5n
    meas tran qread find v(q) at=52.4n
    if qread > vhalf
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let result = ($lo + $hi)/2
  set bisect_$planted = $&result
end

* staircase over +-30 mV in 1.5 mV steps, then from 1.5 mV below the crossing
* in 87.5 uV steps, so that the fine crossing comes after the first 15 cycles;
* the first decision of 1 marks the threshold
alterparam thr1 = $thr1
alterparam x = 0
alterparam plant = 0
set start = -0.03
set stride = 0.0015
foreach pass 1 2
  alterparam base = $start
  alterparam step = $stride
  reset
  tran 5p 210n
  let first = -1
  let cycle = 0
  while cycle < 41
    let edge = cycle + 2
    meas tran tpl when v(pl)=$&vhalf rise=$&edge
    let tread = tpl + 2n
    meas tran qread find v(q) at=$&tread
    if qread > vhalf
      if first < 0
        let first = cycle
      end
    end
    let cycle = cycle + 1
  end
  if first < 1
    echo "staircase found no crossing inside its range"
    let first = 0
  end
  let below = $start + (first - 1)*$stride
  let above = $start + first*$stride
  set below = $&below
  set above = $&above
  let next = below - 0.0015
  set start = $&next
  let next = 0.0035/(41 - 1)
  set stride = $&next
end
let staircase_mv = ($below + $above)/2*1e3
let bisect_mv = $bisect_0*1e3
let planted_mv = $bisect_1*1e3
let method_gap_mv = abs(bisect_mv - staircase_mv)
let planted_error_mv = abs(bisect_mv - planted_mv - 10)
echo "bisect_mv = $&bisect_mv"
echo "staircase_mv = $&staircase_mv"
echo "method_gap_mv = $&method_gap_mv"
echo "planted_error_mv = $&planted_error_mv"
.endc
.end
