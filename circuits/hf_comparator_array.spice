.subckt hf_comparator_array vdd vss vbp vbpc pr pl plb outp outn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31
* supplies first: ngspice 45 turned a supply port named like the vdd parameter at the end of
* this long list into the parameter's value, which left every comparator unpowered

* comparator k fires above (k-16) LSB; the T/H inverts, so outn drives inp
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
.ends
