.subckt hf_adc vinp vinn vrefp vrefn clk rst_n d4 d3 d2 d1 d0 vdd vss

xbias vbn vbp vbpc vdd vss hf_bias
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd vss hf_clock_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xloop vcmb t16 outp outn pr vbn vbp vdd vss hf_cm_loop
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd vss hf_track_hold

* comparator k fires when the input is above (k-16) LSB; the T/H inverts, so outn drives inp
xcmp1 outn outp t1 t31 pr pl plb q1 qb1 vbp vbpc vdd vss hf_comparator
xcmp2 outn outp t2 t30 pr pl plb q2 qb2 vbp vbpc vdd vss hf_comparator
xcmp3 outn outp t3 t29 pr pl plb q3 qb3 vbp vbpc vdd vss hf_comparator
xcmp4 outn outp t4 t28 pr pl plb q4 qb4 vbp vbpc vdd vss hf_comparator
xcmp5 outn outp t5 t27 pr pl plb q5 qb5 vbp vbpc vdd vss hf_comparator
xcmp6 outn outp t6 t26 pr pl plb q6 qb6 vbp vbpc vdd vss hf_comparator
xcmp7 outn outp t7 t25 pr pl plb q7 qb7 vbp vbpc vdd vss hf_comparator
xcmp8 outn outp t8 t24 pr pl plb q8 qb8 vbp vbpc vdd vss hf_comparator
xcmp9 outn outp t9 t23 pr pl plb q9 qb9 vbp vbpc vdd vss hf_comparator
xcmp10 outn outp t10 t22 pr pl plb q10 qb10 vbp vbpc vdd vss hf_comparator
xcmp11 outn outp t11 t21 pr pl plb q11 qb11 vbp vbpc vdd vss hf_comparator
xcmp12 outn outp t12 t20 pr pl plb q12 qb12 vbp vbpc vdd vss hf_comparator
xcmp13 outn outp t13 t19 pr pl plb q13 qb13 vbp vbpc vdd vss hf_comparator
xcmp14 outn outp t14 t18 pr pl plb q14 qb14 vbp vbpc vdd vss hf_comparator
xcmp15 outn outp t15 t17 pr pl plb q15 qb15 vbp vbpc vdd vss hf_comparator
xcmp16 outn outp t16 t16 pr pl plb q16 qb16 vbp vbpc vdd vss hf_comparator
xcmp17 outn outp t17 t15 pr pl plb q17 qb17 vbp vbpc vdd vss hf_comparator
xcmp18 outn outp t18 t14 pr pl plb q18 qb18 vbp vbpc vdd vss hf_comparator
xcmp19 outn outp t19 t13 pr pl plb q19 qb19 vbp vbpc vdd vss hf_comparator
xcmp20 outn outp t20 t12 pr pl plb q20 qb20 vbp vbpc vdd vss hf_comparator
xcmp21 outn outp t21 t11 pr pl plb q21 qb21 vbp vbpc vdd vss hf_comparator
xcmp22 outn outp t22 t10 pr pl plb q22 qb22 vbp vbpc vdd vss hf_comparator
xcmp23 outn outp t23 t9 pr pl plb q23 qb23 vbp vbpc vdd vss hf_comparator
xcmp24 outn outp t24 t8 pr pl plb q24 qb24 vbp vbpc vdd vss hf_comparator
xcmp25 outn outp t25 t7 pr pl plb q25 qb25 vbp vbpc vdd vss hf_comparator
xcmp26 outn outp t26 t6 pr pl plb q26 qb26 vbp vbpc vdd vss hf_comparator
xcmp27 outn outp t27 t5 pr pl plb q27 qb27 vbp vbpc vdd vss hf_comparator
xcmp28 outn outp t28 t4 pr pl plb q28 qb28 vbp vbpc vdd vss hf_comparator
xcmp29 outn outp t29 t3 pr pl plb q29 qb29 vbp vbpc vdd vss hf_comparator
xcmp30 outn outp t30 t2 pr pl plb q30 qb30 vbp vbpc vdd vss hf_comparator
xcmp31 outn outp t31 t1 pr pl plb q31 qb31 vbp vbpc vdd vss hf_comparator

* encoder, co-simulated in Icarus from the compiled rtl/encoder.sv
atobits [pe rst_n q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1] [bitclk bitrst bit31 bit30 bit29 bit28 bit27 bit26 bit25 bit24 bit23 bit22 bit21 bit20 bit19 bit18 bit17 bit16 bit15 bit14 bit13 bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1] hf_adc_tobits
aencoder [bitclk bitrst bit31 bit30 bit29 bit28 bit27 bit26 bit25 bit24 bit23 bit22 bit21 bit20 bit19 bit18 bit17 bit16 bit15 bit14 bit13 bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1] [code4 code3 code2 code1 code0] hf_adc_encoder
atovolts [code4 code3 code2 code1 code0] [d4 d3 d2 d1 d0] hf_adc_tovolts
.model hf_adc_tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model hf_adc_encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=100p
.model hf_adc_tovolts dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends
