.subckt hf_comparator inp inn refp refn pr pl plb q qb vbp vbpc vdd vss
xpreamp inp inn refp refn pre_p pre_n pr vbp vbpc vdd vss hf_preamp
xlatch pre_p pre_n pl plb dec_p dec_n vdd vss hf_latch
xsr dec_p dec_n q qb vdd vss hf_sr_latch
.ends
