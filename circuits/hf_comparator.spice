.subckt hf_comparator inp inn refp refn pr pl plb q qb vbp vbpc vdd vss
xpreamp inp inn refp refn pre_p pre_n pr vbp vbpc vdd vss hf_preamp
xlatch pre_p pre_n pl plb dec_p dec_n vdd vss hf_latch
xsr dec_p dec_n q qb vdd vss hf_sr_latch
cwire_p pre_p vss 5f  $ wire estimate
cwire_n pre_n vss 5f  $ wire estimate
.ends

* the array composition comes with its cell, because the converter decks read only this file and hf_adc
.include $ROOT/circuits/hf_comparator_array.spice
