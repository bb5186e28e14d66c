.subckt hf_bias vbn vbp vbpc vdd vss

* beta multiplier core, 11 uA a branch
* the current goes as 1/(mu R^2) and moves by 2 Vos/VR for an offset Vos in the loop, so every
* core device is sized for matching: long-L, large-area devices and about 90 mV across rs, a compromise
* with the current's spread over corners, which grows as the core moves into strong inversion
xn1 nc nc vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 18 um^2 in moderate inversion, 0.9 mV of pair sigma with xn2 against about 90 mV across rs
xn2 pc nc ns vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ K = 4, one device so its draw is its own
xrs ns vss sky130_fd_pr__res_generic_po w=2 l=323  $ 646 um^2 for 0.5 % of R sigma, which counts twice in the current
xp1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 60 um^2 at about 0.35 V of overdrive, so the mirror ratio errs by 0.6 %; L sets both that error and the speed of pc
xp2 nc pc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* start-up: pulls pc low until the core conducts, then sense falls and xst turns off
xpu sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, well under 1 uA
xsn sense nc vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ one core unit once biased, overpowers xpu
xst pc sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_line vbp sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ also pulls the tail line down, which the 5 pF of tail gates and its decoupling hold at vdd after the supply ramp

* pfet reference for the preamp tails and the loop shifters, four times the core current
* only xp1 and xp2 load pc, because the core settles through its own positive feedback, about three
* times slower than pc alone
xn3a vbp nc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two core units each
xn3b vbp nc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpref_a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ units like the preamp tails, which a wider device would overfeed by 13 %; four for 2 mV of Vt sigma
xpref_b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref_c vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref_d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet reference for the follower sinks and the loop tail, 90 uA from two core units through long pfets
* the 4/0.5 copies of vbp added 3 % of sigma to the sinks and ran 2 % high at ff from their drain voltage
xn4 pn nc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpn_a pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um^2 units, two on the diode side and eight copies, 1.9 % of sigma from nc to the sinks
xpn_b pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4a vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4b vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4c vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4d vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4e vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4f vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4g vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4h vbn pn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnref_a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um units like the first single reference, so every load keeps its ratio; eight draws
xnref_b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref_c vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref_d vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref_e vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref_f vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref_g vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref_h vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wide-swing cascode gate: a fifth of the width, so the tail source keeps about one overdrive
xpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnc vbpc nc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two core units, to discharge the decoupling within the start-up

* decoupling and bias line wires
xdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3 pF against kickback from the follower sinks
xdp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc vbpc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ to vss, so the diode charges it at power-up instead of the core unit discharging it
cwn vbn vss 100f  $ wire estimate
cwp vbp vss 200f  $ wire estimate, 62 tails
cwc vbpc vss 200f  $ wire estimate, 62 cascodes
.ends
