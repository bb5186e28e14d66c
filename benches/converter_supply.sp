whole converter supply power over a few cycles, for the mismatch samples
.include $ROOT/circuits/hf_comparator.spice
.include $ROOT/circuits/hf_adc.spice

.param tsample=5n
.param fin=95.3125meg
.param amplitude={0.5*pow(10, -0.5/20)}
.param tfrom=15n
.param tstop=30n

vsup vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}

vclk clkin 0 pulse({vdd} 0 2.5n 50p 50p 2.45n {tsample})
rclk clkin clk 50
vrst rstin 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstin rst_n 50

* the converter_sndr tone, 50 ohm a side
vinp inpsrc 0 sin({vcmi} {amplitude/2} {fin} 0 0 0)
vinn innsrc 0 sin({vcmi} {-amplitude/2} {fin} 0 0 0)
rinp inpsrc inp 50
rinn innsrc inn 50

xadc inp inn refp refn clk rst_n d4 d3 d2 d1 d0 vdd 0 hf_adc

* The loop's sampled node has no dc path in the operating point, and the hold frame has no
* firm dc state. Both start at their running levels instead: the frame in track, and VCMB at
* its typical track level (the settled start of converter_ramp gives 1.008 V at tt), so the
* followers and preamp tails draw their running currents from the first cycle.
.ic v(xadc.xclock.h)=0 v(xadc.vcmb)=1.01 v(xadc.xloop.sense)={(vrefp + vrefn)/2}

.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam vsupply={vdd}
.csparam vtop={vrefp}
.csparam vbottom={vrefn}
.save i(vsup) i(vrefp) i(vrefn) @m.xadc.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
.option reltol=2e-3
.control
set xtrtol=7
tran 100p $&tstop
meas tran isupply avg i(vsup) from=$&tfrom to=$&tstop
meas tran irefp avg i(vrefp) from=$&tfrom to=$&tstop
meas tran irefn avg i(vrefn) from=$&tfrom to=$&tstop
let power_mw = -(isupply*$&vsupply + irefp*$&vtop + irefn*$&vbottom)*1e3
let iref = @m.xadc.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let iref_ua = iref[length(iref)-1]*1e6
echo "power_mw = $&power_mw"
echo "iref_ua = $&iref_ua"
.endc
.end
