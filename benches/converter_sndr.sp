whole converter, coherent sine near Nyquist
.include $ROOT/circuits/hf_comparator.spice
.include $ROOT/circuits/hf_adc.spice

.param tsample=5n
.param fin=95.3125meg
.param amplitude={0.5*pow(10, -0.5/20)}
.param twarm=420n
.param npoints=128
.param latency=3

* supplies and references
vsup vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}

* 200 MHz clock, sampled on its falling edges at 2.5 ns + k * 5 ns
vclk clkin 0 pulse({vdd} 0 2.5n 50p 50p 2.45n {tsample})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rstin rst_n 50

* -0.5 dBFS at 95.3125 MHz (61 cycles in 128 samples), 50 ohm a side; the record
* starts after the converter's start-up time (row converter_startup_time) with margin
vinp inpsrc 0 sin({vcmi} {amplitude/2} {fin} 0 0 0)
vinn innsrc 0 sin({vcmi} {-amplitude/2} {fin} 0 0 0)
rinp inpsrc inp 50
rinn innsrc inn 50

xadc inp inn refp refn clk rst_n d4 d3 d2 d1 d0 vdd 0 hf_adc

.csparam tsample={tsample}
.csparam tfirst={twarm+latency*tsample}
.csparam tlast={twarm+(latency+npoints)*tsample}
.csparam tpower={twarm}
.csparam npoints={npoints}
.csparam vsupply={vdd}
.csparam vtop={vrefp}
.csparam vbottom={vrefn}
.save v(d4) v(d3) v(d2) v(d1) v(d0) i(vsup) i(vrefp) i(vrefn)
* ngspice drops trtol to 1 for the whole circuit once an XSPICE device is present. The
* encoder's bridges and d_cosim hold no analog charge, so xtrtol=7 restores the default
* (2.2 times less CPU at ss, held values within 0.4 mV and codes unchanged). reltol 2e-3
* is about 1 mV on the held nodes against a 27 mV held LSB.
.option reltol=2e-3
.control
set xtrtol=7
tran 100p $&tlast

* supply plus the power into the ladder, over the recorded cycles
meas tran isupply avg i(vsup) from=$&tpower to=$&tlast
meas tran irefp avg i(vrefp) from=$&tpower to=$&tlast
meas tran irefn avg i(vrefn) from=$&tpower to=$&tlast
let power_mw = -(isupply*$&vsupply + irefp*$&vtop + irefn*$&vbottom)*1e3
echo "power_mw = $&power_mw"

* codes read at the CLK rise, midway between two updates of the output register
linearize v(d4) v(d3) v(d2) v(d1) v(d0)
let codes = vector($&npoints)
let k = 0
while k < $&npoints
  let index = floor(($&tfirst + k*$&tsample)/100p + 0.5)
  let codes[k] = 16*(v(d4)[index] gt 0.9) + 8*(v(d3)[index] gt 0.9) + 4*(v(d2)[index] gt 0.9) + 2*(v(d1)[index] gt 0.9) + (v(d0)[index] gt 0.9)
  let k = k + 1
end
setplot new
let code = tran2.codes
wrdata codes.txt code
.endc
.end
