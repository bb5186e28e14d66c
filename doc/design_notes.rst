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
