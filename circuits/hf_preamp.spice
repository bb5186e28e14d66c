.subckt hf_preamp inp inn refp refn outp outn pr vbp vbpc vdd vss

* tails, 40 uA each
* every current ratio in this cell is built from 4 um pfet and 4/4 nfet units, because a 4 um pfet_01v8
* carries about 13 % less per um than a 16 um one (simulated op, tt) and the diode loads would starve
xtail_a_src tail_a_c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA/um at L=0.5 (pfet_01v8_tt), four 10 uA units matching the bias reference device; four and not five for the power row
xtail_a_cas tail_a vbpc tail_a_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same units, wide-swing cascode
xtail_b_src tail_b_c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_b_cas tail_b vbpc tail_b_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair a, inp against refp
* drawn as eight 10 um fingers with shared drains, which halves the output junction and
* raises the gain at the latch edge by about 0.2 at ss (preamp_gain.clocked_gain_k1)
xpair_a1 outn inp tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=11.6 as=23.2 pd=82.3 ps=160.58  $ 40 um^2 for 1.7 mV of Vt sigma; 0.31 uA/um, gm/ID 15 (simulated op, tt)
xpair_a2 outp refp tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=11.6 as=23.2 pd=82.3 ps=160.58

* pair b, refn against inn
xpair_b1 outn refn tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=11.6 as=23.2 pd=82.3 ps=160.58
xpair_b2 outp inn tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=11.6 as=23.2 pd=82.3 ps=160.58

* sink reference, one 10 uA unit
xref_src ref_c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_cas vbn vbpc ref_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the 16 um^2 of the former 8/2 unit for matching, with half its junction and overlap on the outputs; gain at the latch edge 1.97 to 2.13 at ss (preamp_gain, settled common mode)

* sinks, three units a side taking 30 of the 40 uA
* separate devices, so their mismatch averages as in a four-finger layout
xsink_p1 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p2 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n1 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n2 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n3 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads, 10 uA shared with the cross-coupled pair
xload_p outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the outputs at 0.55 to 0.61 V for the low-side pair's margin; gm/ID 13 at 2.5 uA/um (nfet_01v8_lvt_tt)
xload_n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
xcross_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W/L 0.4 of the diode's, gm 0.27 to 0.34 of the diode's at every corner (simulated op); short enough to add only 12 fF
xcross_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output short while pr is high
xshort outp pr outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ end thresholds within 0.031 held LSB at ss and ff; at 12 um the charge that PR's fall puts on the outputs left their common mode 51 mV low at the latch edge (tt, 55 %)

.ends
