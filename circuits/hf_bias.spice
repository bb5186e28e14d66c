.subckt hf_bias vbn vbp vbpc vdd vss

* beta multiplier core, 10 uA a branch
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA/um at L=0.5, gm/ID 15.7 (nfet_01v8_tt); the vbn reference
xn2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ K = 4
xrs ns vss sky130_fd_pr__res_generic_po w=1 l=118  $ sets gm of xn1 near 1/Rs, 10 uA at tt
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.5 uA/um at L=0.5 (pfet_01v8_tt); the vbp reference
xp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: pulls vbp low until the core conducts, then sense falls and xst turns off
xpu sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, well under 1 uA
xsn sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA once biased, overpowers xpu
xst vbp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wide-swing cascode gate: a fifth of the width, so the tail source keeps about one overdrive
xpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 ad=0.29 as=0.29 pd=2.18 ps=2.18
xnc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling and bias line wires
xdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3 pF against kickback from the follower sinks
xdp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwn vbn vss 100f  $ wire estimate
cwp vbp vss 200f  $ wire estimate, 62 tails
cwc vbpc vss 200f  $ wire estimate, 62 cascodes
.ends
