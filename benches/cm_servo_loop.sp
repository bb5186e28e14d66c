common-mode loop gain of the track-and-hold, opened at the averager inputs

* supply and references
vsup vdd 0 {vdd}
vloop vdd_loop 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* input at its common mode, 50 ohm a side
vcm cm 0 {vcmi}
rsp cm vinp 50
rsn cm vinn 50

* phases held in track with the common-mode sample switch closed, the averaged state of the sampled loop
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vpr pr 0 0

xbias vbn vbp vbpc vdd 0 hf_bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold
xcm vcmb t16 sensep sensen pr vbn vbp vdd_loop 0 hf_cm_loop

* loop break: closed at dc, driven at ac
lbreakp outp sensep 1e3
lbreakn outn sensen 1e3
cinjp inj sensep 1
cinjn inj sensen 1
vinj inj 0 dc 0 ac 1

* preamp load
xpre1 outn outp t1 t31 pa1 pb1 pr vbp vbpc vdd 0 hf_preamp
xpre2 outn outp t2 t30 pa2 pb2 pr vbp vbpc vdd 0 hf_preamp
xpre3 outn outp t3 t29 pa3 pb3 pr vbp vbpc vdd 0 hf_preamp
xpre4 outn outp t4 t28 pa4 pb4 pr vbp vbpc vdd 0 hf_preamp
xpre5 outn outp t5 t27 pa5 pb5 pr vbp vbpc vdd 0 hf_preamp
xpre6 outn outp t6 t26 pa6 pb6 pr vbp vbpc vdd 0 hf_preamp
xpre7 outn outp t7 t25 pa7 pb7 pr vbp vbpc vdd 0 hf_preamp
xpre8 outn outp t8 t24 pa8 pb8 pr vbp vbpc vdd 0 hf_preamp
xpre9 outn outp t9 t23 pa9 pb9 pr vbp vbpc vdd 0 hf_preamp
xpre10 outn outp t10 t22 pa10 pb10 pr vbp vbpc vdd 0 hf_preamp
xpre11 outn outp t11 t21 pa11 pb11 pr vbp vbpc vdd 0 hf_preamp
xpre12 outn outp t12 t20 pa12 pb12 pr vbp vbpc vdd 0 hf_preamp
xpre13 outn outp t13 t19 pa13 pb13 pr vbp vbpc vdd 0 hf_preamp
xpre14 outn outp t14 t18 pa14 pb14 pr vbp vbpc vdd 0 hf_preamp
xpre15 outn outp t15 t17 pa15 pb15 pr vbp vbpc vdd 0 hf_preamp
xpre16 outn outp t16 t16 pa16 pb16 pr vbp vbpc vdd 0 hf_preamp
xpre17 outn outp t17 t15 pa17 pb17 pr vbp vbpc vdd 0 hf_preamp
xpre18 outn outp t18 t14 pa18 pb18 pr vbp vbpc vdd 0 hf_preamp
xpre19 outn outp t19 t13 pa19 pb19 pr vbp vbpc vdd 0 hf_preamp
xpre20 outn outp t20 t12 pa20 pb20 pr vbp vbpc vdd 0 hf_preamp
xpre21 outn outp t21 t11 pa21 pb21 pr vbp vbpc vdd 0 hf_preamp
xpre22 outn outp t22 t10 pa22 pb22 pr vbp vbpc vdd 0 hf_preamp
xpre23 outn outp t23 t9 pa23 pb23 pr vbp vbpc vdd 0 hf_preamp
xpre24 outn outp t24 t8 pa24 pb24 pr vbp vbpc vdd 0 hf_preamp
xpre25 outn outp t25 t7 pa25 pb25 pr vbp vbpc vdd 0 hf_preamp
xpre26 outn outp t26 t6 pa26 pb26 pr vbp vbpc vdd 0 hf_preamp
xpre27 outn outp t27 t5 pa27 pb27 pr vbp vbpc vdd 0 hf_preamp
xpre28 outn outp t28 t4 pa28 pb28 pr vbp vbpc vdd 0 hf_preamp
xpre29 outn outp t29 t3 pa29 pb29 pr vbp vbpc vdd 0 hf_preamp
xpre30 outn outp t30 t2 pa30 pb30 pr vbp vbpc vdd 0 hf_preamp
xpre31 outn outp t31 t1 pa31 pb31 pr vbp vbpc vdd 0 hf_preamp

.save v(outp) v(outn) v(inj) v(vcmb) v(t16) i(vloop)
.control
op
let cm_error_mv = ((v(outp) + v(outn))/2 - v(t16))*1e3
let loop_ua = -i(vloop)*1e6
echo "static_cm_error_mv = $&cm_error_mv"
echo "loop_ua = $&loop_ua"
ac dec 40 1k 10g
let loop = -(v(outp) + v(outn))/(2*v(inj))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = 20*log10(loop_mag[0])
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let phase_margin_deg = 180 + phase_at_ugf - 360*floor(loop_phase[0]/360 + 0.5)
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
