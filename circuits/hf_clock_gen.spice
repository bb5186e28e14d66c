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

.subckt hf_clock_gen_oai3 a b c d y vdd vss wn=3 wp=4
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c mid vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
xpd mid d vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd mid2 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hf_clock_gen_nor2 a b y vdd vss wn=1 wp=4
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* output rises one rc delay after the input falls and drops at once when it rises
.subckt hf_clock_gen_rc a y vdd vss l=52 w=8
xp top a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr top node sky130_fd_pr__res_generic_po w=0.5 l={l}
xn node a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc node vss sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
xs0 node s0 vdd vss hf_clock_gen_inv wn=0.5 wp=1
xs1 s0 y vdd vss hf_clock_gen_inv wn=1 wp=2
.ends

.subckt hf_clock_gen clk p1 p1b p1eb p2 p2b pr pl plb pe vdd vss

* input buffer
xin0 clk cb vdd vss hf_clock_gen_inv wn=4 wp=8
xin1 cb c vdd vss hf_clock_gen_inv wn=4 wp=8

* hold frame
* h is set by the falling clk edge and held by its own loop until the decision delay
* has run, so the hold length does not depend on the clk high time
xh0 c keep h vdd vss hf_clock_gen_nand2 wn=8 wp=8
xh1 h endb keep vdd vss hf_clock_gen_nand2 wn=2 wp=2
xholdb h hb vdd vss hf_clock_gen_inv wn=8 wp=16
xholdbuf hb hbuf vdd vss hf_clock_gen_inv wn=8 wp=16

* delays from the sampling edge
xrpr hb prd vdd vss hf_clock_gen_rc l=66 w=7.55  $ at least 0.1 ns after t/h settling at every corner (th_preamp_release_margin)
xrpl hb pld vdd vss hf_clock_gen_rc l=104 w=9.05  $ sets the latch edge at ss only (clock_timing)

* decision delay, latch clock edge to the end of hold
xd1 plb2 d1 vdd vss hf_clock_gen_inv wn=1 wp=2
xd2 d1 d2 vdd vss hf_clock_gen_inv wn=1 wp=2
xd3 d2 d3 vdd vss hf_clock_gen_inv wn=1 wp=2
* the stages are loaded by gates and not by mim capacitors, so that the delay follows the
* devices alone; with mim loads it fell to 0.91 ns at ss with low capacitors
xcd1n vss d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same delay as the 3.5 x 3.5 mim load at ss, plb to p2 about 1.04 ns there (clock_timing)
xcd1p vdd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd2n vss d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd2p vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd3n vss d3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd3p vdd d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd4 d3 dend vdd vss hf_clock_gen_inv wn=1 wp=2
xend hbuf dend endb vdd vss hf_clock_gen_nand2 wn=2 wp=2

* non-overlap logic: e (p1eb), a (p1), b (p2)
xe0 h b eo vdd vss hf_clock_gen_nor2 wn=3 wp=12
xe1 eo e vdd vss hf_clock_gen_inv wn=6 wp=12
xa0 e b a vdd vss hf_clock_gen_nor2 wn=6 wp=24
xb0 a hb b vdd vss hf_clock_gen_nor2 wn=8 wp=32

* phase drivers
xe2 e e1 vdd vss hf_clock_gen_inv wn=7 wp=14  $ weaker than its load asks, to hold the p1e to p1 gap under 80 ps at ss
xe3 e1 p1eb vdd vss hf_clock_gen_inv wn=40 wp=80  $ 0.4 pF of early-switch gates
xa1 a a1 vdd vss hf_clock_gen_inv wn=16 wp=32
xa2 a1 p1 vdd vss hf_clock_gen_inv wn=24 wp=48
xa3 a1 a2 vdd vss hf_clock_gen_inv wn=30 wp=60
xa4 a2 p1b vdd vss hf_clock_gen_inv wn=146 wp=292  $ 1.5 pF of input pfet gates
xb1 b b1 vdd vss hf_clock_gen_inv wn=6 wp=12
xb2 b1 p2 vdd vss hf_clock_gen_inv wn=16 wp=32
xb3 b1 b2 vdd vss hf_clock_gen_inv wn=6 wp=12
xb4 b2 p2b vdd vss hf_clock_gen_inv wn=24 wp=48

* latch clock
* plb falls at the later of the rising clk edge and the end of the delay from sampling, and
* rises when hold ends. Resetting the latches at the start of track gives the preamps the
* whole track phase to recover from the common-mode kick of the latch inputs, so no dummy
* channel has to load their outputs during the window. At ss the delay decides from 50 %
* clk duty up, and at tt and ff the clk edge decides.
xl0 c pld hbuf hbuf plbn vdd vss hf_clock_gen_oai3 wn=12 wp=10  $ with hbuf on the top input the operating point failed at ss and left the preamp benches' static copies latched
xl3 plbn plo vdd vss hf_clock_gen_inv wn=6 wp=12
xl4 plo plb1 vdd vss hf_clock_gen_inv wn=10 wp=20
xl5 plb1 plb2 vdd vss hf_clock_gen_inv wn=36 wp=72
xl6 plb2 plb vdd vss hf_clock_gen_inv wn=100 wp=240  $ 0.6 pF of latch tails and resets
xl1 plb2 pli vdd vss hf_clock_gen_inv wn=10 wp=20
xl2 pli pl vdd vss hf_clock_gen_inv wn=32 wp=64  $ the latches run on plb; pl only leaves the cell

* preamp reset: low from the release delay until the end of hold
xr0 hbuf prd prn vdd vss hf_clock_gen_nand2 wn=12 wp=12
xr1 prn rb vdd vss hf_clock_gen_inv wn=28 wp=56
xr2 rb pr vdd vss hf_clock_gen_inv wn=80 wp=200  $ 0.6 pF of lvt output shorts on pr (clock_timing edges)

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
