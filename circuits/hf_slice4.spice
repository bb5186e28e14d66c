.subckt hf_slice4 inp inn tap0 tap1 tap2 tap3 tap4 refn1 refn2 refn3 refn4 pr pl plb q1 q2 q3 q4 qb1 qb2 qb3 qb4 vbp vbpc vdd vss

* ladder segments t14 to t18, under comparators 15 to 18
* l is the drawn body only: with the unmarked poly under each tap tab (0.4 um) and the contact heads
* at tap0 and tap4, each segment is hf_ladder's 10.6 ohm, which the model cannot see
xseg1 tap0 tap1 sky130_fd_pr__res_generic_po w=10 l=1.23  $ head side, the 2.3 ohm head taken from it
xseg2 tap1 tap2 sky130_fd_pr__res_generic_po w=10 l=1.79
xseg3 tap2 tap3 sky130_fd_pr__res_generic_po w=10 l=1.79
xseg4 tap3 tap4 sky130_fd_pr__res_generic_po w=10 l=1.23  $ head side
xseg_dummy_lo tap0 tap0 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg_dummy_hi tap4 tap4 sky130_fd_pr__res_generic_po w=10 l=2.19

* comparator 15
xpreamp1 inp inn tap1 refn1 pre_p1 pre_n1 pr vbp vbpc vdd vss hf_preamp
xlatch1 pre_p1 pre_n1 pl plb dec_p1 dec_n1 vdd vss hf_latch
xsr1 dec_p1 dec_n1 q1 qb1 vdd vss hf_sr_latch

* comparator 16
xpreamp2 inp inn tap2 refn2 pre_p2 pre_n2 pr vbp vbpc vdd vss hf_preamp
xlatch2 pre_p2 pre_n2 pl plb dec_p2 dec_n2 vdd vss hf_latch
xsr2 dec_p2 dec_n2 q2 qb2 vdd vss hf_sr_latch

* comparator 17
xpreamp3 inp inn tap3 refn3 pre_p3 pre_n3 pr vbp vbpc vdd vss hf_preamp
xlatch3 pre_p3 pre_n3 pl plb dec_p3 dec_n3 vdd vss hf_latch
xsr3 dec_p3 dec_n3 q3 qb3 vdd vss hf_sr_latch

* comparator 18
xpreamp4 inp inn tap4 refn4 pre_p4 pre_n4 pr vbp vbpc vdd vss hf_preamp
xlatch4 pre_p4 pre_n4 pl plb dec_p4 dec_n4 vdd vss hf_latch
xsr4 dec_p4 dec_n4 q4 qb4 vdd vss hf_sr_latch

* dummies at the ends of each pair group and of each row, every terminal on its rail
xpair_dummy1a vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy1b vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy2a vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy2b vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy3a vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy3b vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy4a vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy4b vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy1c vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy1d vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy2c vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy2d vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy3c vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy3d vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy4c vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_dummy4d vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrow_dummy_p1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrow_dummy_p2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrow_dummy_n1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrow_dummy_n2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
