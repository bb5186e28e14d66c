.subckt hf_ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* end segments take what the 30 inner ones leave of the 0.5 V, so the
* thresholds land on (k-16) LSB at the converter input for a T/H gain of 0.85 (track_hold_settling.th_gain, tt)
* the kit's model has no contact resistance, so the string is drawn as one strip (layout/hf_slice4.py):
* the taps are side tabs that carry no ladder current, an inner segment is its body plus the unmarked
* poly under one tab, and each end enters through a four-row licon head of about 2.3 ohm taken from its end segment
xend0 vrefn t1 sky130_fd_pr__res_generic_po w=10 l=8.38  $ 40.4 ohm, 51 mV at 1.25 mA; drawn as the head plus 7.9 um of poly
xseg1 t1 t2 sky130_fd_pr__res_generic_po w=10 l=2.19  $ 10.6 ohm, 15.625 mV x 0.85; 22 um^2 for 0.05 LSB matching, tap region included
xseg2 t2 t3 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg3 t3 t4 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg4 t4 t5 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg5 t5 t6 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg6 t6 t7 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg7 t7 t8 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg8 t8 t9 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg9 t9 t10 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg10 t10 t11 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg11 t11 t12 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg12 t12 t13 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg13 t13 t14 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg14 t14 t15 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg15 t15 t16 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg16 t16 t17 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg17 t17 t18 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg18 t18 t19 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg19 t19 t20 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg20 t20 t21 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg21 t21 t22 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg22 t22 t23 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg23 t23 t24 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg24 t24 t25 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg25 t25 t26 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg26 t26 t27 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg27 t27 t28 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg28 t28 t29 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg29 t29 t30 sky130_fd_pr__res_generic_po w=10 l=2.19
xseg30 t30 t31 sky130_fd_pr__res_generic_po w=10 l=2.19
xend31 t31 vrefp sky130_fd_pr__res_generic_po w=10 l=8.38

* dummies
xdummy0 vrefn vrefn sky130_fd_pr__res_generic_po w=10 l=2.19
xdummy1 vrefp vrefp sky130_fd_pr__res_generic_po w=10 l=2.19

* tap bypass, outside the drawn slice
* at ff the taps stood up to 2.7 mV off between the preamps' release and the latch edge, and the edge added
* about 5 mV (0.133 held LSB on an over-range input). 2 pF a tap brings this to 0.060 without more ladder current
* the bypass returns to vrefn, which the thresholds are referred to, to keep ground bounce out of them
xbypass1 t1 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2 pF, 31 um square
xbypass2 t2 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass3 t3 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass4 t4 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass5 t5 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass6 t6 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass7 t7 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass8 t8 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass9 t9 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass10 t10 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass11 t11 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass12 t12 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass13 t13 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass14 t14 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass15 t15 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass16 t16 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass17 t17 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass18 t18 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass19 t19 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass20 t20 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass21 t21 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass22 t22 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass23 t23 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass24 t24 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass25 t25 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass26 t26 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass27 t27 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass28 t28 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass29 t29 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass30 t30 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbypass31 t31 vrefn sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* tap wires, two preamp gates and 60 um of metal each
cwire1 t1 0 15f
cwire2 t2 0 15f
cwire3 t3 0 15f
cwire4 t4 0 15f
cwire5 t5 0 15f
cwire6 t6 0 15f
cwire7 t7 0 15f
cwire8 t8 0 15f
cwire9 t9 0 15f
cwire10 t10 0 15f
cwire11 t11 0 15f
cwire12 t12 0 15f
cwire13 t13 0 15f
cwire14 t14 0 15f
cwire15 t15 0 15f
cwire16 t16 0 15f
cwire17 t17 0 15f
cwire18 t18 0 15f
cwire19 t19 0 15f
cwire20 t20 0 15f
cwire21 t21 0 15f
cwire22 t22 0 15f
cwire23 t23 0 15f
cwire24 t24 0 15f
cwire25 t25 0 15f
cwire26 t26 0 15f
cwire27 t27 0 15f
cwire28 t28 0 15f
cwire29 t29 0 15f
cwire30 t30 0 15f
cwire31 t31 0 15f
.ends
