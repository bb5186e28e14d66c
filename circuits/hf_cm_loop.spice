.subckt hf_cm_loop vcmb vtarget outp outn pr vbn vbp vdd vss

* held output common mode
xavgp outp mid sky130_fd_pr__res_generic_po w=0.5 l=104  $ 10 kohm, 22 uA across the pair at full scale
xavgn outn mid sky130_fd_pr__res_generic_po w=0.5 l=104
cmid mid vss 10f  $ wire estimate

* sampled late in hold only, because the switches lift both hold nodes as they open
xprb_p prb pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb_n prb pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense mid prb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, 1 ns through the averager

* level shifters, 5 uA each
xshift_src_s shift_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_s vss sense shift_s shift_s sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt for headroom, 16 um^2 for 2.7 mV of mismatch
xshift_src_t shift_t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_t vss vtarget shift_t shift_t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* error amplifier, 18 uA tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xin_s vcmb shift_s tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt keeps the tail above 0.25 V at ff
xin_t mirror shift_t tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt so vcmb can reach 1.4 V at ss, long L for the 0.3 V of drain mismatch
xload_o vcmb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dominant pole
xcload vcmb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, unity gain near 8 MHz (cm_servo_loop)
cwire vcmb vss 100f  $ wire estimate
.ends
