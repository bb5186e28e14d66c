.subckt hf_track_hold vinp vinn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd vss

* input gates, bodies on the input side
xtgp_n vinp p1 platep vinp sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 35 to 50 ohm for the pair over 0.65 to 1.15 V at ss (switch_ron); kept at 24 um, because a wider nfet on p1 pushed the p1e to p1 gap past 80 ps at ss
xtgp_p vinp p1b platep vinp sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58  $ carries the top of the range, where the nfet is off at ss; the plate side adds nothing to the hold node, so the track time constant is bought here
xtgn_n vinn p1 platen vinn sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtgn_p vinn p1b platen vinn sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58

* hold capacitors, bottom plate on the input side
xchp holdp platep sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, kT/C 0.1 mV rms
xchn holdn platen sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cplatep platep vss 15f  $ wire estimate, bottom plate and routing
cplaten platen vss 15f  $ wire estimate, bottom plate and routing

* early switch, one device across the pair for the signal and two small ones for the common mode
xp1ed holdp p1eb holdn vcmb sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 ad=21.75 as=21.75 pd=150.58 ps=150.58  $ about 80 ohm across, so 40 ohm a side in the track time constant (switch_ron)
xp1ep vcmb p1eb holdp vcmb sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 400 ohm, common-mode reset only
xp1en vcmb p1eb holdn vcmb sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
choldp holdp vss 10f  $ wire estimate
choldn holdn vss 10f  $ wire estimate

* plate short in hold, one well on each plate to keep the pair symmetric
xp2na platep p2 platen platep sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ plates meet within 0.2 ns at ss
xp2nb platen p2 platep platen sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2pa platep p2b platen platep sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2pb platen p2b platep platen sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* followers, body on source
xsfp vdd holdp outp outp sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ L above minimum for gm/gds (14 at 0.15 um, nfet_01v8_lvt_tt); Cgd and the switch junctions set the gain
xsfn vdd holdn outn outn sky130_fd_pr__nfet_01v8_lvt w=160 l=0.25 ad=46.4 as=46.4 pd=320.58 ps=320.58

* sinks, 2.5 uA/um from vbn
xsinkp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=93 l=0.5 m=12 ad=26.97 as=26.97 pd=186.58 ps=186.58  $ about 3.4 mA at tt and 2.5 mA at ss -40 C (track_hold_settling.follower_ma), set by the power row
xsinkn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=93 l=0.5 m=12 ad=26.97 as=26.97 pd=186.58 ps=186.58

* output lines along the comparator column
coutp outp vss 200f  $ wire estimate
coutn outn vss 200f  $ wire estimate

.ends
