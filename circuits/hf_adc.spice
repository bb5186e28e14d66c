.subckt hf_adc vinp vinn vrefp vrefn clk rst_n d4 d3 d2 d1 d0 vdd vss

xbias vbn vbp vbpc vdd vss hf_bias
xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd vss hf_clock_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hf_ladder
xloop vcmb t16 outp outn pr vbn vbp vdd vss hf_cm_loop
xth vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd vss hf_track_hold

* comparator k fires when the input is above (k-16) LSB; the array takes the T/H outputs in this order and swaps them, because the T/H inverts
xcomparators vdd vss vbp vbpc pr pl plb outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 hf_comparator_array

* encoder register inputs and their wires
cq1 q1 vss 20f  $ wire estimate
cqb1 qb1 vss 20f  $ wire estimate
cq2 q2 vss 20f  $ wire estimate
cqb2 qb2 vss 20f  $ wire estimate
cq3 q3 vss 20f  $ wire estimate
cqb3 qb3 vss 20f  $ wire estimate
cq4 q4 vss 20f  $ wire estimate
cqb4 qb4 vss 20f  $ wire estimate
cq5 q5 vss 20f  $ wire estimate
cqb5 qb5 vss 20f  $ wire estimate
cq6 q6 vss 20f  $ wire estimate
cqb6 qb6 vss 20f  $ wire estimate
cq7 q7 vss 20f  $ wire estimate
cqb7 qb7 vss 20f  $ wire estimate
cq8 q8 vss 20f  $ wire estimate
cqb8 qb8 vss 20f  $ wire estimate
cq9 q9 vss 20f  $ wire estimate
cqb9 qb9 vss 20f  $ wire estimate
cq10 q10 vss 20f  $ wire estimate
cqb10 qb10 vss 20f  $ wire estimate
cq11 q11 vss 20f  $ wire estimate
cqb11 qb11 vss 20f  $ wire estimate
cq12 q12 vss 20f  $ wire estimate
cqb12 qb12 vss 20f  $ wire estimate
cq13 q13 vss 20f  $ wire estimate
cqb13 qb13 vss 20f  $ wire estimate
cq14 q14 vss 20f  $ wire estimate
cqb14 qb14 vss 20f  $ wire estimate
cq15 q15 vss 20f  $ wire estimate
cqb15 qb15 vss 20f  $ wire estimate
cq16 q16 vss 20f  $ wire estimate
cqb16 qb16 vss 20f  $ wire estimate
cq17 q17 vss 20f  $ wire estimate
cqb17 qb17 vss 20f  $ wire estimate
cq18 q18 vss 20f  $ wire estimate
cqb18 qb18 vss 20f  $ wire estimate
cq19 q19 vss 20f  $ wire estimate
cqb19 qb19 vss 20f  $ wire estimate
cq20 q20 vss 20f  $ wire estimate
cqb20 qb20 vss 20f  $ wire estimate
cq21 q21 vss 20f  $ wire estimate
cqb21 qb21 vss 20f  $ wire estimate
cq22 q22 vss 20f  $ wire estimate
cqb22 qb22 vss 20f  $ wire estimate
cq23 q23 vss 20f  $ wire estimate
cqb23 qb23 vss 20f  $ wire estimate
cq24 q24 vss 20f  $ wire estimate
cqb24 qb24 vss 20f  $ wire estimate
cq25 q25 vss 20f  $ wire estimate
cqb25 qb25 vss 20f  $ wire estimate
cq26 q26 vss 20f  $ wire estimate
cqb26 qb26 vss 20f  $ wire estimate
cq27 q27 vss 20f  $ wire estimate
cqb27 qb27 vss 20f  $ wire estimate
cq28 q28 vss 20f  $ wire estimate
cqb28 qb28 vss 20f  $ wire estimate
cq29 q29 vss 20f  $ wire estimate
cqb29 qb29 vss 20f  $ wire estimate
cq30 q30 vss 20f  $ wire estimate
cqb30 qb30 vss 20f  $ wire estimate
cq31 q31 vss 20f  $ wire estimate
cqb31 qb31 vss 20f  $ wire estimate

* encoder, co-simulated in Icarus from the compiled rtl/encoder.sv
atobits [pe rst_n q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1] [bitclk bitrst bit31 bit30 bit29 bit28 bit27 bit26 bit25 bit24 bit23 bit22 bit21 bit20 bit19 bit18 bit17 bit16 bit15 bit14 bit13 bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1] hf_adc_tobits
aencoder [bitclk bitrst bit31 bit30 bit29 bit28 bit27 bit26 bit25 bit24 bit23 bit22 bit21 bit20 bit19 bit18 bit17 bit16 bit15 bit14 bit13 bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1] [code4 code3 code2 code1 code0] hf_adc_encoder
atovolts [code4 code3 code2 code1 code0] [d4 d3 d2 d1 d0] hf_adc_tovolts
.model hf_adc_tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model hf_adc_encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=100p
.model hf_adc_tovolts dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends
