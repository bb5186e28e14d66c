.subckt hf_clock_gen_inv a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hf_clock_gen_nand2 a b y vdd vss wn=2 wp=2
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hf_clock_gen_nor2 a b y vdd vss wn=1 wp=4
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hf_clock_gen clk p1 p1b p1eb p2 p2b pr pl plb pe vdd vss

* input buffer
xin0 clk cb vdd vss hf_clock_gen_inv wn=2 wp=4
xin1 cb c vdd vss hf_clock_gen_inv wn=4 wp=8

* hold extension: cd is clk delayed by the latch decision window
xd1 c d1 vdd vss hf_clock_gen_inv wn=1 wp=2
xd2 d1 d2 vdd vss hf_clock_gen_inv wn=1 wp=2
xd3 d2 d3 vdd vss hf_clock_gen_inv wn=1 wp=2
xd4 d3 cd vdd vss hf_clock_gen_inv wn=1 wp=2
xcd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 35 fF a stage, about 140 ps (inverter_delay_tt)
xcd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcd3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcd4 cd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* hold window, high from the sampling edge until cd rises
xhold c cd h vdd vss hf_clock_gen_nand2 wn=4 wp=4
xholdb h hb vdd vss hf_clock_gen_inv wn=4 wp=8

* non-overlap logic: e (p1eb), a (p1), b (p2); the drivers below all have two stages
* of equal fanout, so the gaps at the outputs are the gate delays of this ring
xe0 h b eo vdd vss hf_clock_gen_nor2 wn=3 wp=12
xe1 eo e vdd vss hf_clock_gen_inv wn=4 wp=8
xa0 e b a vdd vss hf_clock_gen_nor2 wn=4 wp=16
xb0 a hb b vdd vss hf_clock_gen_nor2 wn=4 wp=16

* phase drivers, sized for edges near 60 ps into their loads (inverter_delay_tt)
xe2 e e1 vdd vss hf_clock_gen_inv wn=10 wp=20
xe3 e1 p1eb vdd vss hf_clock_gen_inv wn=40 wp=80  $ 0.4 pF of early-switch gates
xa1 a a1 vdd vss hf_clock_gen_inv wn=8 wp=16
xa2 a1 p1 vdd vss hf_clock_gen_inv wn=16 wp=32
xa3 a1 a2 vdd vss hf_clock_gen_inv wn=24 wp=48
xa4 a2 p1b vdd vss hf_clock_gen_inv wn=100 wp=200  $ 1 pF of input pfet gates
xb1 b b1 vdd vss hf_clock_gen_inv wn=4 wp=8
xb2 b1 p2 vdd vss hf_clock_gen_inv wn=16 wp=32
xb3 b1 b2 vdd vss hf_clock_gen_inv wn=6 wp=12
xb4 b2 p2b vdd vss hf_clock_gen_inv wn=24 wp=48

* latch clock: rises with clk, falls after the next sampling edge
xl0 c d2 plo vdd vss hf_clock_gen_nor2 wn=4 wp=16
xl1 plo pli vdd vss hf_clock_gen_inv wn=4 wp=8
xl2 pli plo2 vdd vss hf_clock_gen_inv wn=4 wp=8
xl3 plo2 pl vdd vss hf_clock_gen_inv wn=12 wp=24  $ the latches run on plb; pl only leaves the cell
xl4 pli plb1 vdd vss hf_clock_gen_inv wn=6 wp=12
xl5 plb1 plb2 vdd vss hf_clock_gen_inv wn=20 wp=40
xl6 plb2 plb vdd vss hf_clock_gen_inv wn=80 wp=160  $ 0.6 pF of latch tails and resets

* preamp reset equals the delayed clock: track plus the settling window after sampling
xr0 cd rb vdd vss hf_clock_gen_inv wn=6 wp=12
xr1 rb pr vdd vss hf_clock_gen_inv wn=24 wp=48

* encoder clock
xpe c pe vdd vss hf_clock_gen_inv wn=2 wp=4

* clock wires
cw1 p1 vss 30f  $ wire estimate
cw2 p1b vss 30f  $ wire estimate
cw3 p1eb vss 30f  $ wire estimate
cw4 pl vss 150f  $ wire estimate, across 31 slices
cw5 plb vss 150f  $ wire estimate, across 31 slices
cw6 pr vss 150f  $ wire estimate, across 31 slices
.ends
