Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures
name the bench and corner that showed them. All are from schematic runs.

Clock generator gaps and edges
------------------------------

The first clock generator sensed each phase at its driven output to order the
switches. At tt the gap from the early switch's edge to the input switches'
edge came out at 270 ps and the next gap at 225 ps (``clock_timing``), against
30 to 80 ps, because every decision waited for a large driver to swing its
load. The non-overlap logic now works on small internal nodes, and every phase
has a driver of two stages, so the gaps are the gate delays of the logic
alone. The edges at the estimated loads stayed near 75 to 115 ps with drivers
four times larger, because the predrivers of the latch clock and the
preamp reset limit them. That figure is listed as open.

Test points read as indices
---------------------------

The first converter decks read the output bits with ``round()``, which
ngspice's control language does not have, and compared with ``>``, which it
reads as an output redirect. Every read failed, the code vector kept its
initial values (0, 1, 2, ...), and the ramp looked monotonic. The decks now use
``floor(x + 0.5)`` and ``gt``, and the codes are checked against the
converter's range by ``hagstone.records.read_codes``.

Converter run time
------------------

A 30 ns run of the whole converter took 4 minutes of CPU with the default
sparse solver, about 54 ms for each of 2,200 time points. The steps bunch
around the sampling edge, the latch clock and the start of track, where 31
latches and the T/H switches move together, so the time points are set by the
circuit and not by the print step. KLU cut the time by 1.6 times and is set for
every run in the configuration. Gear integration with a looser truncation
tolerance took 40 % more points and was dropped.

Held common mode lifted by the early switch
-------------------------------------------

With single-ended 150 um early switches and a static track-phase loop, VCMB
dipped 160 mV every cycle and the held outputs sat about 200 mV above their
track level at tt. With the final switches and an ideal VCMB the held common
mode still rose by 107 mV at tt and 210 mV at ff, because the switch's channel
charge lifts both hold nodes as it opens, and a static replica never sees it.
The early switch is now one pfet across the two hold nodes plus two small
pfets to VCMB, and the loop senses the held outputs through a 10 kohm averager
that is sampled only late in hold, while PR is low. The held common mode is
within 11 mV of T16 at every corner (``track_hold_settling.held_cm_mv``).

Common-mode loop stuck at ss
----------------------------

The first loop used pfet_01v8 level shifters and mirror devices, which have
about 1 V of threshold at ss -40 C. VCMB stuck at 0.87 V, the outputs sat near
0.1 V and the T/H gain fell to 0.5. The shifters, mirror and pair are lvt
devices now, with L = 2 um on the mirror and 1 um on the pair, because 0.3 to
0.5 V of drain mismatch in a short mirror left 10 mV of static error.

T/H gain
--------

A 160/0.15 follower had gm/gds of about 14 and the T/H gain came out at 0.80.
The follower is 160/0.25 and the early switch's junction on the hold node was
halved, which gives 0.85 at tt and 0.87 at ss. At ff the gain is still 0.82,
which is listed as open. A charge-balanced input nfet (96/0.6) swung the hold
common-mode jump from +84 to -193 mV at ss and was dropped.

Preamp loads starved at ss
--------------------------

The first preamp mirrored its sinks from a 4 um pfet into 16 um ones. The
4 um device carries about 13 % less current per um, so at ss the sinks took
the whole branch current and the gain swung from 8.5 (ss) to 1.5 (ff). Every
ratio in the preamp is now built from equal units. With plain diodes the DC
gain was only 1.85, because the input pairs' output conductance adds to the
load, so a cross-coupled lvt pair at 0.3 of the diodes' gm and 50 uA tails
were added. A 4/2.5 cross-coupled pair added 51 fF a node and was cut to
2/1.25.

Preamp time constant
--------------------

The fixed 40 um^2 input devices put about 170 fF on each preamp output
against 0.33 to 0.42 mS of input gm, so the output time constant was 1.1 to
2.1 ns against the 0.3 ns target, and a gain of 2.5 at 0.3 ns would need about
four times the tail current. Folding the pair drains and, later, taking the
kick dummies off the outputs (see below) brought it to 0.74 to 1.49 ns over
corners and duties (``preamp_gain``). The row is out of reach with these input
devices and the power row as it stands.

Offset bisection not at steady state
------------------------------------

With two cycles per bisection step from the operating point, one sample read
5.64 mV by bisection and 4.41 mV by a one-transient staircase, which the
``offset_method`` bench caught. Holding the previous decision at 0 or at 1
moved the result by only 0.16 mV, so it is not decision memory. Ten cycles per
step bring the gap to 0.11 to 0.16 mV. The slow node behind it has not been
found; it appears only with mismatch.

Converter start-up in the benches
---------------------------------

The first typical ramp gave all 32 codes but 7 backsteps, every one in the
first 20 samples. The CM loop senses only in hold, so its sense node floats in
the operating point, and the loop (5 MHz unity-gain frequency) takes about
100 ns to settle. The converter benches now hold the input for 200 ns before
the ramp or the recorded sine starts.

Ladder tap error at ff
----------------------

The worst ladder tap error at the latch clock edge was 0.083 held LSB at tt
and 0.135 at ff against 0.1 (``converter_ramp.tap_error_lsb``). It is about
the same at every latch edge, in the start-up wait and on the ramp alike, so it
is not a start-up effect. At ff the taps stood up to 2.7 mV off between the
preamps' release and the latch edge, and the edge itself added about 5 mV. A
1 pF bypass from every tap to VREFN gave 0.089 at ff, and 2 pF (a 31 um MIM
square a tap, outside the drawn slice) gives 0.064 at ff, 0.019 at tt and
0.006 at ss with no extra ladder current (``converter_ramp`` with
``signoff sim``, schematic). The bypass returns to VREFN, which the thresholds
are referred to. Note that the deck reads the taps at the 100 ps point nearest
the PL crossing, which at ff falls 33 ps before it, and at the crossing itself
the error was 0.235 before the bypass and 0.071 after (a 130 ns window with a
DC input).

Bias current over mismatch
--------------------------

Over eight mismatch draws at tt the first bias reference ran from 8.8 to
13.4 uA, about 13 % sigma, and the follower sinks followed it. The beta
multiplier's devices were 2 um^2 each against about 57 mV across its resistor,
and its current moves by twice the loop's offset over that voltage. The core
now runs in moderate inversion with about 90 mV across a 646 um^2 resistor,
18 and 72 um^2 nfets (L = 3 um) and 60 um^2 pfets (L = 5 um). The loads are
no longer mirrored from the core's own devices, because those are long and a
4 um unit at L = 0.5 um carries a different current per um. Two output
references made of the loads' own units (four 4/0.5 pfets for the tails and
sixteen 4/0.5 nfets for the sinks) keep every ratio of the first cut. Over 30
samples at tt the reference sigma is 2.1 % of 11.3 uA (``bias_startup``,
schematic). The price is a wider spread over corners (7.6 uA at ss and
16.1 uA at ff, against 8.4 and 14.8 uA before), because the core sits closer
to strong inversion, where the current goes as 1/(mu R^2).

Bias and loop start-up
----------------------

With the first matched core (120 um^2 pfets, four output copies on the core's
gate node) the converter's start-up bench had not settled after 500 ns at tt.
The beta multiplier settles through its own positive feedback, about three
times slower than its gate node alone, and that node carried 6 pF. The cascode
line started at VDD through its decoupling and was discharged by one 11 uA
unit, and the sink line's 11 pF of follower gates was charged by 45 uA. Only
the two core pfets load the core node now, the sink reference takes 180 uA,
the cascode line's decoupling goes to VSS so its diode charges it, and the
start-up device also pulls the tail line down. The common-mode loop's
capacitor is 1 pF in place of 2 pF, which doubles its slew rate and leaves a
phase margin of 77 degrees (``cm_servo_loop``, tt).

Converter deck run time
-----------------------

ngspice lowers trtol to 1 for the whole circuit as soon as an XSPICE device
is present, and the encoder's bridges and d_cosim are such devices. They hold
no analog charge, so ``set xtrtol=7`` restores the default truncation
tolerance. Over a settled window of the ramp at ss (310 ns, 22 samples, reltol
2e-3 in both) the CPU time fell from 1055 s to 487 s, the held differential
values agreed within 0.38 mV and the codes were identical. The held common
mode differed by up to 7.5 mV, because that window still included the loop's
start-up. Both converter decks set it.

Block bench step limits
-----------------------

The comparator benches ran ``tran 10p`` with no maximum step, which ngspice
takes as a 10 ps limit, so every quiet stretch of a cycle was walked at 10 ps.
With a 50 ps limit one offset sample moved from 3.359 to 3.330 mV and its CPU
time fell from 131 s to 74 s, and the decision bench at ss moved from 1.3098
to 1.3085 ns with the P2 margin unchanged and 4591 time points in place of
10979. The offset search ends after eight halvings (a 0.125 mV step), which
moved one sample by 0.04 mV against twelve. The T/H spectrum bench takes a
100 ps limit in place of 50 ps (49.8 against 50.1 dB at ss, CPU 548 s against
735 s), and the converter's start-up bench ends at 600 ns, 230 ns after the
slowest corner has settled.

Clock phases timed by the CLK level
-----------------------------------

The first generator opened hold on the falling CLK edge and ended it by a
delay from the rising edge, so the track phase shrank with the CLK high time
(0.94 ns at ss and 45 % duty) and the preamp window with the low time. The
hold window now runs from the sampling edge to a delay after the latch clock,
PR is released by a poly and MIM RC delay from the sampling edge, and the
latches fire at the later of the rising CLK edge and a second RC delay from
sampling. An RC delay moves about +32/-25 % over the corners here, much like a
gate chain, so a latch clock timed only from sampling would have given up the
tt and ff window to fit the ss frame. Every clock row holds at 45, 50 and
55 % duty at tt, ss and ff (``clock_timing``, schematic).

The hold node was a 4/4 NAND driving about 90 um of gate, which rose in
342 ps at ss and delayed P1E by about 0.17 ns. It is an 8/8 NAND with a
buffered copy for the latch and PR logic. The latch and reset phases rose in
up to 111 ps at ss on their real loads, limited by their predrivers, and were
fixed by tapered drivers and an OAI3 gate that folds the firing condition into
one stage. The clock bench is loaded by the converter's own blocks now, in
place of fixed capacitors.

Preamp release kick on the T/H output
-------------------------------------

Releasing the preamps kicks the T/H output by up to 7.7 mV on the 0.3 V
over-range steps, against a band of 6.4 mV, for about 0.35 ns. A settling
time that counts the kick always ends about 0.36 ns after PR, so the margin
between the T/H's settling and PR's release is taken from the settling
reached before PR falls (``track_hold_settling.pr_margin_ns``). The locked
settling row still counts the kick.

Drawn slice
-----------

The first drawing used one routing channel per comparator and gave one
preamp output about 6 fF more than the other, mostly from input and clock
coupling, which put the extracted offset between 16 and 30 mV. Each
comparator is now drawn as mirror-image halves with every differential pair
swapped, and each pair's two tracks change places at the comparator's centre,
which brings every pair within 0.5 fF. Ground shields between the tracks
doubled the latch nodes' capacitance (2.04 ns at tt) and were dropped. A
shared track that ended inside the last comparator coupled 3.1 fF more PLB
onto one of its outputs, so every shared track now spans the whole slice.
Routing the latch through the main channel put 16 to 28 fF on the StrongARM
and SR nodes (1.42 ns at ss). A separate latch nmos row under a short local
channel, the latch at each comparator's centre, straps that reach only their
own stubs and the NOR pfets as series stacks brought the extracted decision
time to 1.21 ns at ss.

netgen compared the drawn lengths of the ladder segments with the schematic,
so the slice's schematic lists the drawn bodies (1.79 um inside, 1.23 um at
the heads) and its comment gives the tap regions and heads that make up the
rest of hf_ladder's values.

Preamp common mode kicked by the latch reset
--------------------------------------------

When the StrongARM resets, its input devices' channels vanish and pull the
preamp outputs' common mode down by 0.10 V (ss) to 0.36 V (ff), and only about
20 uA of spare preamp current is left to restore it, so the latch edge saw
0.47 V in place of 0.58 V at tt. Two pfet_01v8_lvt dummies in the latch, three
quarters of an input device each, form a matching channel as the latch enters
reset, driven by a local buffer so that they do not load PLB. A full-size copy
cost about 0.2 of gain at the latch edge at ss. The common mode at the latch
edge is now within 22 to 51 mV of its static value (``preamp_gain``, first cut
of the repair, with the first clock generator).

Preamp output short
-------------------

The 2/0.15 short left about 20 mV across comparator 31's outputs in track at
ff. A 12/0.15 nfet_01v8_lvt short leaves 3.8 mV, at about six times the load
on PR.

End thresholds remember the T/H's settling
------------------------------------------

The preamp's output time constant is 1.2 to 2.0 ns, and the unsettled part of
each hold's step reaches the latch edge, which moves comparators 1 and 31 by
up to 0.16 held LSB at ff and 0.13 at ss (0.13 mV with an ideal input step).
PR now releases at least 0.1 ns after the T/H has settled at every corner, and
``preamp_gain.threshold_error_lsb`` shows what remains.

Comparator benches and the T/H's gain
-------------------------------------

Setting the overdrive at the T/H input with the nominal gain of 0.85 moved the
held value at comparators 1 and 31 by up to 13 mV at ff, where the gain is
0.822, and the decision bench failed there. The bench now finds each
comparator's threshold before it applies the overdrive. A 3 pF capacitor
standing for the other preamps on the benches' own T/H moved the offset of
comparator 1 by 2.1 to 2.75 mV against 30 real preamps, and 1.8 pF brings it
within 0.14 to 0.33 mV on two samples. The rest comes from the load preamps'
own mismatch, which a capacitor cannot stand for.

Comparator array in ngspice
---------------------------

With the supplies at the end of its 102 ports, ngspice 45 expanded every
device of ``hf_comparator_array`` onto a node named ``{vdd}``, the value of
the deck's vdd parameter, so all 31 comparators were unpowered while the deck
ran without an error. The converter's supply bench showed it (19.0 mW at tt,
preamp tails at 0 A). The array takes its supplies and biases first, which
ngspice expands correctly.

Converter power
---------------

With the repairs in, the converter drew 30.5 mW at tt in ``converter_supply``
against 28 mW, with thirteen follower fingers. The kick-cancellation dummies
cost 1.1 mW. Twelve follower fingers (about 3.5 mA a side at tt and 2.7 mA at
ss) and preamp tails of 40 uA in place of 50 uA (three sink units a side
instead of four, so the diode loads keep their 10 uA) bring it to 28.3 mW in
that bench.

PR edge after the comparator repairs
------------------------------------

The 12/0.15 lvt output shorts of the repaired preamps put about 0.6 pF on PR,
and its rising edge slowed to 80 ps at tt and 92 ps at ss against 60 ps (the
clean-clone run of the converter configuration). The PR driver's last two
stages are now 28/56 and 80/200, which gives 53 ps at tt and 59 ps at ss at
45, 50 and 55 % duty (``clock_timing`` with ``signoff sim``), and the PR
margin at ff is 0.159 ns (``track_hold_settling``, ff).

Latch kick dummies in the preamp window
---------------------------------------

The kick-cancellation dummies held a channel on each preamp output through the
whole window, about 28 % of the output capacitance at ss, so gm·t/C held the
clocked gain at the latch edge to 1.29 at ss. The latches now reset when hold
ends, so their kick lands while PR is high and the preamps recover during
track, and the dummies and their drivers are gone. With the sinks as 4/4
devices of the same area the clocked gain is 2.5 to 2.9 at tt and 2.8 to 2.9
at ff at 45 and 55 % duty, and 1.78 to 1.80 at ss (``preamp_gain``,
schematic). With the dummies gone under the old latch timing the edge common
mode moved 0.161 V at ff, which is why the reset moved as well.

Clocked preamp figures during the loop's start-up
-------------------------------------------------

``preamp_gain`` reads its clocked copies 70 to 90 ns after the operating
point, while the loop's output is still coming down from a rail, so its
clocked figures move with every change of the T/H and the bias. On the
preamp repairs alone the held common mode was still 0.35 to 0.40 V at ss at
that time, the bench gave a clocked gain of 1.78 to 1.80 at ss and end
thresholds of 0.073 to 0.077 held LSB, and started at cycle 70 (about 400 ns)
it gave 2.15 and 2.13 and 0.019 to 0.020 at 45 and 55 % duty. With the T/H,
bias and ladder repairs merged, the same bench at cycle 6 gives 2.12 to 2.14 at
ss, but 0.058 and 0.061 held LSB at tt at 45 and 55 % duty and an edge common
mode of 0.051 V at tt at 55 % (the clean-clone run). A run from cycle 70 takes
about 10 minutes at ss, nine runs a check, and was not adopted. An initial
condition on the loop's sampled node at T16 made every comparator of the bench
decide one way. VCMB started near its settled level (1.185 - 1.1 (VDD - 1.8) V)
gave figures within a few percent of the plain start on the merged circuits,
so neither was kept.

Decision delay with low capacitors
----------------------------------

With MIM loads on the decision delay, PLB to P2 fell to 0.91 ns at
ss_low_passives. Gate loads of 3/1 nfet and pfet pairs give 1.04 ns at both ss
and ss_low_passives (``clock_timing``), because they follow the transistors
and not the capacitor corner.

Planted offset read through one pair
------------------------------------

The planted 10 mV source of ``offset_method`` sat in series with only one of
comparator 1's two input pairs, so it was weighted by that pair's share of the
gm, and on one sample the two pairs read 10.72 and 9.29 mV. The readback then
missed by 0.72 mV although the search was right. The source is now two 5 mV
halves, one in series with each pair, which read back within 0.25 mV on both
samples.

Comparator benches on the drawn slice
-------------------------------------

``comparator_offset``, ``comparator_decision`` and ``offset_real_th`` now
simulate the extracted ``hf_slice4``. Each slice sits on its own T/H, with
1.62 pF on each T/H output for the other 27 preamps, and its segments lie
beside the ladder's own across its taps. With ideal copies of the phases for
the second and third T/H (B or E sources), the transient stopped in its first
picoseconds once the slices were in, so each T/H now has a clock generator of
its own. The operating point of the three-slice deck also failed at ss (gmin
stepping, then source stepping, then a first step at 0.1 ps), because the
latches and the loop's sampled node have no firm DC state, and a 1e12 ohm
shunt on every node (``rshunt``) lets it converge.

Decision time of the drawn slice
--------------------------------

On the extracted slice the decision bench gave 0.81 ns at tt and 1.40 ns at ss
against 1.2 ns, where the schematic comparators gave 0.50 and 0.68 ns, and P2
fell 0.37 ns before the slowest SR output at ss. Each preamp output carried
72 fF of wiring against the 5 fF estimate, most of it the 96 um output tracks
over the substrate, the other tracks' stubs that cross them, and the straps of
the ten-finger input devices. An empty track on each side of the output pair
and one more between its two nets took this to 67 fF and the decision at ss to
1.31 ns. Drawing the output short as two halves beside the loads took 0.6 fF
more. With the kick dummies gone as well the outputs carry 58.5 fF, and the
decision is 0.77, 1.24 and 0.59 ns at tt, ss and ff, with P2 falling 0.20 ns
before the slowest SR output at ss (``comparator_decision`` with
``signoff sim``, extracted). Scaling the extracted capacitors of that run showed that the latch's own
wiring was the larger share. Each StrongARM output carried 13.4 fF, each SR
node 11 fF and each latch drain 10 fF, and cut to a tenth they gave 0.86,
1.04 and 1.13 ns at ss, where the preamp outputs cut to a tenth gave 1.14 ns.
The capacitance between the two StrongARM outputs costs about twice as much
as their other capacitance, because the two nodes move apart during
regeneration. The StrongARM outputs had run 32 um across the latch, because
the cross-coupled devices sat at the outer end of each half, and every stub
from the far row crossed the partner's track. The cross-coupled devices now
sit next to each comparator's centre, with the NOR gates beside them and the
buffers, the tail and the drain resets outside them. The drains and outputs
stay in their own half on one shared track, each net of a latch pair has its
own track span, and the tail joins its halves in metal 2 above the latch
pmos. The StrongARM outputs now carry about 8 fF and the SR nodes about
9.6 fF, and the slice is 424 x 49.8 um. With the 8 um output short as well,
the decision takes 0.70, 1.00 and 0.53 ns at tt, ss and ff, and P2 falls
0.034 ns after the slowest SR output at ss (``comparator_decision`` with
``signoff sim``, extracted). One channel order with the clock line
between the decision and SR pairs gained 0.013 ns at ss but moved
comparator 1's offset without mismatch from -0.7 to -4.5 mV, for no
capacitance imbalance that could be found, and was not kept.

A slow mismatch sample of the supply bench
------------------------------------------

Mismatch sample 28 of ``converter_supply`` takes about 10 minutes where the
other 29 take about one. Newton's method fails on the operating point of
most samples, because the SR latches and the clock generator's hold loop
have no firm DC state, and ngspice falls back to gmin stepping. On sample 28
that stepping takes 44,730 iterations (561 of its 611 seconds) and ends
with the hold loop at mid-rail. An initial condition that puts the loop in
track ends it in about 240 iterations, but it was not kept, because the
bench averages the power from 15 to 30 ns while the CM loop is still
settling, so the power follows the start state (samples 16 and 28 moved by
0.20 and 0.13 mW). Measuring the power after the loop settles would remove
that dependence and was not tried. The bench's time-out is 30 minutes.

Offset search during the loop's start-up
----------------------------------------

``comparator_offset`` started its search at cycle 6 (30 ns), while the T/H's
held common mode was still falling by about 25 mV a cycle: VCMB comes down
from 1.52 V in the operating point and settles near 1.115 V after about
60 ns. The comparator's threshold moves with that common mode, so a coarse
step decided early could be wrong, and the later, smaller steps could not
undo it. On one extracted sample the comparator said "above" at -9.2 mV and
"below" at -9.1 mV three cycles apart, and the search ended 3 mV from the
settled threshold. The first step was also half of the ``first`` parameter,
so the search reached only 16 mV either way. The search then moved to
cycle 10 with 16 mV as its first step, and the offset of cycles 10 and 12
agreed within 0.015 mV on 12 samples. ``offset_method``, ``offset_real_th``
and ``preamp_gain`` started at cycle 10 as well, until the settled start
below replaced the wait. The offset sigma barely moved
(5.98 mV extracted, 4.01 mV on the schematic slice, 30 samples each), but
``end_thresholds`` at tt and 55 % duty fell from 0.061 to 0.043 held LSB.

Offset sigma of the drawn slice
-------------------------------

With the search started after the loop settles, the offset sigma is 5.98 mV
on the extracted slice and 4.01 mV on the schematic slice over the same 30
seeds (the two netlists draw differently). To find where it comes from,
samples 1 to 12 of the extracted bench were run with the mismatch of every
device but one group removed (the kit's ``mult`` parameter scales only the
mismatch term, so the draws stay in order). The input pairs alone gave
3.73 mV, the latch alone 2.34 mV and everything else 0.89 mV, against
3.4 mV for four 40 um^2 lvt devices and 5.4 mV at the latch's input over a
gain of 2.4. Cutting the latch's and the SR latch's drawn wiring to a tenth
moved no sample by more than 0.75 mV, and in the earlier bench the preamp
outputs' wiring cut to a tenth moved six samples by 0.05 to 1.8 mV, so the
extracted wiring is not the cause. The gap between the schematic and extracted figures is larger than two
sets of 30 draws usually give, and is not explained.

Regular-Vt input pairs would halve the pair term (5.86 against
10.89 mV um), but with the gate at 0.68 V a pfet_01v8 needs about 1 V of
source to gate, which leaves the tail cascode of the high pair 0.04 V and
13 of its 20 uA, and 12 samples gave 7.5 mV. A latch input pair of twice the
area (L of 1 um, set in the extracted netlist only) took 12 samples from
6.37 to 5.61 mV. Halving the pair term needs four times the pair area, which
adds to the 2 pF that each T/H output drives already, while the T/H settles
with 0.07 ns to spare at ss.

On the slice with the rewired latch and the 8 um output short the row gives
4.68 mV over the same 30 seeds (``comparator_offset`` with ``signoff sim``,
extracted), which meets it. The new netlist lists its devices in another
order, so each seed draws differently, and most of the change from 5.98 mV is
that redraw rather than the design. The row holds on these seeds with little
margin, and the Pelgrom estimate of about 4.2 mV is the better guide.

Preamp outputs pulled down by PR's fall
---------------------------------------

With the searches settled, ``preamp_edge_cm_k1`` still read 51 mV at tt and
55 % duty, so the shift is the preamp's own. When PR falls, the output short
puts its channel charge and its overlap on both outputs, about 90 mV of
common mode at tt, and the outputs recover with the preamp's time constant
(about 1.1 ns at tt), which the 55 % window does not give. A short of 8 um in
place of 12 um gives 0.036 V at tt and 55 % and at most 0.043 held LSB of end
threshold at every corner and duty, and the clocked gain at ss fell from
2.12 to 2.08 (``preamp_gain``, all nine runs, schematic).

Block bench run time
--------------------

The per-duty clock timing bench was cut from 30 to 25 ns, with every figure
unchanged at tt and at ss at 45, 50 and 55 % duty, which saved 17 % of its
CPU. Looser settings were tried on the other block benches and not kept. On
``clock_timing`` a 20 ps step limit moved PLB to P2 by 4.3 ps, and 40 ps
broke the edge figure. On ``track_hold_sfdr`` the 100 ps limit barely binds,
because the clock edges set the time points, and reltol 2e-3 cut the CPU by
a quarter but moved the SFDR at tt by 1.8 dB. On ``track_hold_settling`` a
40 ps limit moved the held common mode by 0.5 mV. Doubling the CM loop's
tail to 36 uA brought the start-up at ss from 370 to 270 ns, which would
shorten every converter bench's wait, but took the loop's current at ff to
72 uA against its 50 uA row, so it was not kept.

Clock duties in one run
-----------------------

The clock timing bench covers the three CLK high times in one transient a
corner, in place of one run for each duty. CLK is a piecewise-linear source
with 50 ps edges behind the same 50 ohm, high for 45 % of the 5 ns period for
six cycles, then 50 % for six, then 55 % for six. The figures of each duty are
read in its fifth cycle, after four of its own, so that the hold loop and the
RC delays have reached that duty's steady cycle, and the sixth cycle gives the
next sampling edge for the track time. The last measured edge is the P1E rise
at 88.2 ns at ss, and the transient ends at 90 ns. Every figure is printed with
the duty in percent appended (``track_ns_45``), and each clock row keeps its
name for 50 % and has ``_duty45`` and ``_duty55`` copies with the same limits
and corners.

The table compares the per-duty bench (fourth cycle, ``--at duty=``) with the
combined one, both with ``signoff sim`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 10 10 10 10 10 10

   * - Figure
     - Duty, %
     - tt, per duty
     - tt, one run
     - ss, per duty
     - ss, one run
     - ff, per duty
     - ff, one run
   * - P1E to P1 gap, ps
     - 45
     - 62.73
     - 62.97
     - 73.75
     - 73.69
     - 57.12
     - 57.47
   * - P1E to P1 gap, ps
     - 50
     - 62.71
     - 63.61
     - 73.74
     - 73.52
     - 57.11
     - 58.30
   * - P1E to P1 gap, ps
     - 55
     - 62.70
     - 63.59
     - 73.75
     - 73.51
     - 57.11
     - 58.24
   * - P1 to P2 gap, ps
     - 45
     - 49.38
     - 49.36
     - 65.95
     - 65.95
     - 38.38
     - 38.35
   * - P1 to P2 gap, ps
     - 50
     - 49.38
     - 49.32
     - 65.95
     - 65.95
     - 38.38
     - 38.34
   * - P1 to P2 gap, ps
     - 55
     - 49.38
     - 49.32
     - 65.94
     - 65.94
     - 38.38
     - 38.34
   * - PLB fall to P2 fall, ns
     - 45
     - 0.8292
     - 0.8292
     - 1.0375
     - 1.0375
     - 0.7088
     - 0.7088
   * - PLB fall to P2 fall, ns
     - 50
     - 0.8292
     - 0.8292
     - 1.0380
     - 1.0380
     - 0.7088
     - 0.7088
   * - PLB fall to P2 fall, ns
     - 55
     - 0.8292
     - 0.8292
     - 1.0380
     - 1.0380
     - 0.7088
     - 0.7088
   * - Track phase, ns
     - 45
     - 1.3149
     - 1.3147
     - 1.0490
     - 1.0490
     - 1.4580
     - 1.4577
   * - Track phase, ns
     - 50
     - 1.5649
     - 1.5643
     - 1.0658
     - 1.0660
     - 1.7081
     - 1.7072
   * - Track phase, ns
     - 55
     - 1.8149
     - 1.8143
     - 1.0632
     - 1.0633
     - 1.9581
     - 1.9573
   * - PR release to PLB fall, ns
     - 45
     - 1.6789
     - 1.6789
     - 1.2447
     - 1.2448
     - 1.9327
     - 1.9327
   * - PR release to PLB fall, ns
     - 50
     - 1.4290
     - 1.4290
     - 1.2273
     - 1.2276
     - 1.6827
     - 1.6827
   * - PR release to PLB fall, ns
     - 55
     - 1.1791
     - 1.1791
     - 1.2300
     - 1.2303
     - 1.4327
     - 1.4327
   * - Worst phase edge, ps
     - 45
     - 51.49
     - 51.25
     - 55.58
     - 55.58
     - 53.26
     - 52.97
   * - Worst phase edge, ps
     - 50
     - 51.50
     - 50.72
     - 55.06
     - 55.05
     - 53.29
     - 52.40
   * - Worst phase edge, ps
     - 55
     - 51.52
     - 50.74
     - 54.94
     - 54.94
     - 53.34
     - 52.47

Over the fifteen timing figures that the bench prints, the largest
difference is 1.25 ps (``p2_before_p1e_ps`` at ff and 50 %), every figure
timed in ns moved by less than 1 ps, and the supply current moved by at most
5 uA of 3.1 mA. The differences are largest in the figures that start from
the P1E edge, in the 50 and 55 % cycles, which come 30 and 60 ns later than a
per-duty run's measured cycle. One combined run took 121.8 s of CPU at tt,
119.7 s at ss and 118.8 s at ff, against 134.3 s, 137.2 s and 123.6 s for the
three per-duty runs together (user and system time of ``signoff sim``, with
one other simulation beside each run). ``make crossings`` runs the same bench,
so each crossing corner now gives the clock figures at all three duties, for
about 2 minutes of CPU in place of 45 s.

Preamp bench start and duties
-----------------------------

``preamp_gain`` ran once for each CLK duty, from an operating point with VCMB
at a rail, and read its clocked copies from cycle 18 on, while the loop was
still settling. It now starts in track with VCMB and the loop's sampled node
near their running levels, as the comparator benches do, and runs the three
duties in one transient. CLK is high for 45 % of the period up to the
latch edge of cycle 32, 50 % up to cycle 48 and 55 % after that. The first
search starts at cycle 20 from a 16 mV step, and each later duty waits six
cycles and searches again for ten cycles from a 4 mV step about the
threshold found before it. The static gain, margin and time constant come
from copies that see no clock, so they are printed once. The time constant
is read in the 45 % part of the run, and in the separate runs it moved by
1.6 % with the duty through the shared bias lines.

Two things in the bench kept the held common mode moving. All six T/Hs of the
bench sat on VCMB, whose loop drives one T/H in the converter, and the wells
and gates of their early switches lifted VCMB by 0.4 V in every hold at tt
and slowed the loop about threefold. The other five T/Hs now take a copy of
VCMB, as they already took copies of the phases. From the settled start the
held common mode still rises about 4 mV at tt over the first six cycles and
comes back within 0.5 mV of its running level by cycle 20, which is why the
first search starts there. Started at cycle 10, it moved 2.7 mV over the
first search at tt (``held_cm_drift_mv_45``) against the 1 mV row.

The table compares the separate runs of the former bench with the combined
run (``preamp_gain`` with ``signoff sim``, schematic), comparator 1, at 45,
50 and 55 % duty.

.. list-table::
   :header-rows: 1

   * - Figure
     - Former, tt
     - Combined, tt
     - Former, ss
     - Combined, ss
   * - Clocked gain
     - 2.82 / 2.65 / 2.42
     - 2.90 / 2.72 / 2.48
     - 2.10 / 2.08 / 2.08
     - 2.14 / 2.12 / 2.12
   * - Edge common mode shift, mV
     - 20.5 / 27.0 / 35.6
     - 20.1 / 26.3 / 34.7
     - 25.9 / 26.3 / 26.3
     - 25.4 / 25.8 / 25.8
   * - End thresholds, held LSB
     - 0.040 / 0.041 / 0.043
     - 0.005 / 0.002 / 0.001
     - 0.027 / 0.026 / 0.031
     - 0.008 / 0.007 / 0.008

At ff the combined run gives a clocked gain of 2.82, 2.80 and 2.73, an edge
common mode shift of 13, 17 and 24 mV and end thresholds of 0.015, 0.001 and
0.019 held LSB at 45, 50 and 55 % duty. The former bench was not run at ff.
The held common mode moved by at most 0.6 mV over any search at tt, ss and
ff and stayed within 6.4 mV of T16 (the loop's own offset at ss). The
clocked gain rose by 2 to 3 % and the end thresholds fell from 0.026 to
0.043 held LSB to below 0.01 at tt and ss. The settled start, the copy of
VCMB and the combined run all changed at once, and their shares were not
separated. With the first search at cycle 40 in place of 20 (ss, 197 s of
CPU), the clocked gain and edge common mode moved by less than 0.1 % and the
end thresholds by less than 0.0004 held LSB at every duty, so the figures no
longer depend on the wait.

One combined run took 129 s of CPU at tt and 142 s at ss, against 164 s and
143 s for the three former runs, on a machine shared with other
simulations. The later first search costs most of what the shorter later
searches save.

Benches that start settled
--------------------------

Every bench with the common-mode loop began at an operating point in which
the loop's sampled node has no dc path and the hold frame has no firm state,
so VCMB started near a rail and slewed for 60 to 130 ns. A bench that
searched or recorded before then measured the start-up. At ff, 1.89 V and
-40 C the decision bench's held common mode was 807 mV in the first cycle and
still 527 mV in cycle 20, both pairs of every preamp sat steered, the clocked
gain was about 0.05 when the search began, and the searches found thresholds
15 mV off, so the alternating 8 mV input fell on one side of them. The PR
margin of 0.07 ns there was not the cause.

These benches now start settled. CLK starts high, an initial condition puts
the clock generator's hold loop in track, and VCMB and the loop's sampled node
start near their running levels, the sampled node at T16. The early switches'
gates move VCMB by about 110 mV between track and hold, so the initial
condition is its track level, which runs from 0.88 V at ff to 1.17 V at ss.
The block benches take it from a first 5 ns cycle. The held common mode's
drop from VCMB in that cycle gives the VCMB that puts it on T16, and the run
starts again from there after ``alterparam`` and ``reset``, which keep the
mismatch sample. The converter decks cannot do this, because d_cosim does not
start again once it has run (after a reset the encoder reported 0 of its 33
inputs), so they take VCMB from the track levels of the three sign-off
corners, linear in temperature between them, and apply it with a reset before
the only run.

From this start the first held common mode is within about 10 mV of its
running level. The loop's own offset, up to about 10 mV with mismatch, and
the running shift of the sink bias line (2 to 8 mV) then settle with the
loop's time constant of about three cycles. A first run of three cycles, and
an initial condition on the sink bias line as well, were tried in scratch
decks at tt, ss, ff and ff at -40 C, and both were worse, because a forced
bias line recovers by itself after the release (the first cycle 24 to 28 mV
off at ff). The searches therefore start at cycle 12 in the offset benches,
14 in the decision bench and 20 in ``preamp_gain``, the T/H settling steps at
the 13th sampling edge, and the converter and spectrum records after 13 to 18
cycles of still input.

Every bench that searches or records prints the held common mode's change
over its measured cycles and its distance from T16, with rows of at most
1 mV and 20 mV at the corners, samples and point of the row that each guards,
so a bench that starts too early fails. In the converter the held common mode
moves with the code by up to 18 mV, through the preamps' kick on the T/H
outputs, so the ramp, SNDR and spectrum benches judge the four cycles before
their input moves. The decision bench at ff and -40 C is a row of its own,
``decision_errors_ff_cold``.

Each settled bench was compared once with a much later start or with the
former long wait (``signoff sim``; the comparator benches on the extracted
slice, the rest on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Settled start
     - Long wait
   * - Offset, samples 1 and 2, mV
     - tt (cycle 10 against 40)
     - 5.1885, 4.0749
     - 5.1884, 4.0747
   * - Offset, samples 1 and 2, mV
     - ss (cycle 12 against 40)
     - 2.3112, 9.2335
     - 2.2963, 9.0396
   * - Offset, samples 1 and 2, mV
     - ff, -40 C (cycle 12 against 40)
     - 3.1500, 4.1492
     - 3.1504, 4.1535
   * - Decision time, ns, P2 margin, ns, wrong decisions
     - ss (cycle 14 against 30)
     - 1.0044, 0.0348, 0
     - 1.0042, 0.0351, 0
   * - Decision time, ns, P2 margin, ns, wrong decisions
     - ff, -40 C (cycle 14 against 30)
     - 0.5076, 0.138, 0
     - 0.5076, 0.138, 0
   * - T/H settling, ns, PR margin, ns, held common mode, mV
     - ss (edges 13 to 16 against 17 to 20 from the operating point)
     - 0.9304, 0.4977, 9.30
     - 0.9303, 0.4976, 9.28
   * - T/H settling, ns, PR margin, ns, held common mode, mV
     - ff, -40 C (as above)
     - 0.5887, 0.0684, 1.44
     - 0.5887, 0.0684, 1.47
   * - T/H SFDR, dB
     - ss (tone from 75 ns against 420 ns)
     - 50.90
     - 51.07
   * - T/H SFDR, dB
     - ff, -40 C (as above)
     - 66.93
     - 66.38
   * - Ramp codes, tap error, LSB
     - ss (90 ns against 420 ns)
     - 32 codes, 0.0090
     - 32 codes, 0.0091
   * - SNDR, dB
     - ss (90 ns against 420 ns)
     - 31.32
     - 31.16

The spectrum's held samples agree within 0.24 mV at ff and -40 C, and within
0.60 mV in 95 % of the samples at ss (0.81 mV at most). The cause of the
larger differences at ss was not looked into. The SFDR moved by 0.16 dB at ss
and by 0.55 dB at ff and -40 C, where it is 66 dB and set by very small
harmonics. The ramp's codes are identical sample for sample. Its held values agree
within 0.36 mV in 95 % of the 144 samples (median 0.045 mV), and three
samples at the ends of the ramp differ by up to 0.81 mV, within the deck's
relative tolerance of 2e-3 (about 0.9 mV at 0.45 V). Sample 2 of the offset at
ss moved by 0.19 mV, one and a half times the search's last step of
0.125 mV, while the held common mode changed by 0.4 to 0.9 mV over the
search at both starts, so a late decision changed rather than the start. The long SNDR run
held its input on the middle threshold before the tone, the settled one half
an LSB above it, and the 0.16 dB between them includes that difference.

One loop for each T/H
---------------------

The decision bench put three T/Hs on one loop and ``offset_real_th`` two,
where the converter's loop drives one. The loop then carried three times the
early switches and settled about three times slower, and from the settled
start the decision bench's held common mode still fell by 2.5 mV from cycle
10 to cycle 17 at tt (2.3 mV of change over the measured cycles). Each T/H of
these benches now has a loop of its own on its own clock generator's PR, and
the change over the measured cycles from cycle 14 is 0.49 mV at tt and
0.35 mV at ss (``comparator_decision``, extracted).

Supply bench operating point
----------------------------

With the hold frame in track and VCMB at its typical track level as initial
conditions, the operating point of every mismatch sample of
``converter_supply`` converges without gmin stepping. Sample 28, which took
611 s, takes about 30 s, and the 30 samples took 715 s in all. The power over
the 30 samples is 25.05 to 27.12 mW (24.93 to 27.21 mW before) and the bias
reference sigma 2.12 % (``signoff sim``, schematic, tt).

Model offsets in one transient
------------------------------

The model's block run was first written as one transient holding every
comparator of an array, each group of four on a T/H, loop and clock generator
of its own, with the references forced so that the whole group searches at
once. At tt with the kit's mismatch off, the 8-group deck needed 2.6 GB and
reached 20 ns of its 105 ns in about 2.5 minutes after a parse of about two
minutes, so the three arrays would have taken far more than the plan's 10
minutes a run. The cost grows faster than the device count on two counts.
ngspice's parse of the kit's devices grows about as the square of their
number (1, 2 and 4 extracted slices parsed in 2.9, 7.7 and 26.5 s, and 8, 16
and 32 schematic comparators in 2.4, 5.4 and 26.7 s, with about 0.8 MB of
memory a device), and the independent groups' latch decisions and T/H steps
fall at different times, so every group pays for every other group's time
points.

The bench now runs one transient for each group of seven or eight comparators
on one T/H (four transients an array). The references of each comparator are
forced from the ladder's taps and moved by its own successive approximation,
so the group searches at once while the T/H holds the group's mean threshold.
This moves a comparator's input pair by up to 3.5 held LSB (about 48 mV) from
the level at which it decides in the converter. With the mismatch off, the
eight comparators of each schematic group reached the same offset within the
search's 0.125 mV, so the offset barely follows that level. A run of two
arrays with the mismatch on and one with it off takes about 6.5 minutes at
tt, ss and ff, and each transient draws from a seed of its own
(1000 times the sample, plus 10 times the array, plus the group), because
transients built alike from one seed would draw alike.

The drawn slice's four comparators show a systematic offset of -1.2 and
+1.3 mV on alternate comparators at tt with the mismatch off, against 0.04 to
0.09 mV for the schematic comparators, which points to the slice's layout.
The model's random sigma (3.4 to 3.9 mV over the corners) is lower than the
offset row's 4.67 mV, because 27 of its 31 comparators are schematic ones.
With 4.67 mV in its place the model gave 0.79 LSB of DNL and 0.45 LSB of INL
at the 95th percentile (tt, sample 1), within their rows. The model's SNDR at
tt is 31.70 dB against 31.18 dB from the transistor converter.

The seeded arrays' held common mode sits up to 24.6 mV from T16 (ss, sample
1), beyond the 20 mV held by the other benches' rows, because each T/H's loop
carries its own mismatch, and it changes by up to 1.14 mV over the search
(ss). No row holds this bench's settledness.

Model run time-out on a slower machine
--------------------------------------

A clean-clone ``.ci/run`` on commit 670af97 failed: every sample run of
``model_linearity`` stopped at its 10-minute time-out, so the dnl, inl and
model_instances rows had no value. The code was the same as in the previous
clean-clone run, where a sample run took 6.6 minutes; on this machine one of
its group transients took 72 s alone and about 2 minutes beside seven other
runs, and the other benches took 1.6 to 2.4 times their recorded CPU. The
time-out sat at the plan's 10 minutes a run, 1.5 times the run, while every
other bench's sits at 2.3 times or more of its run on this machine. Fix: the
run's work stays fixed by count (12 transients of 95 ns with 8 search steps
and one ac run a sample run), and its time-out is 30 minutes, so that it only
catches a hung run.
