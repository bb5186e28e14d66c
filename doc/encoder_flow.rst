Encoder flow
============

The encoder (``rtl/encoder.sv``) is placed and routed on sky130_fd_sc_hd by the
stock OpenROAD-flow-scripts for the sky130hd platform. ``flow/encoder.sh`` runs
the flow with ``flow/config.mk`` and ``flow/encoder.sdc`` in a work folder under
the run folder (``build/flow`` for ``make flow``), and then reads its figures from
the final database. Synthesis reads the SystemVerilog through the slang
frontend of Yosys.

The clock ``clk`` has a period of 5 ns, and every cell and net delay is derated
by 5 % early and late. The flow repairs timing at two Liberty corners, which
bracket the macro's 1.71 to 1.89 V and -40 to 85 C:

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Corner
     - Liberty
     - Parasitics
   * - slow
     - ``sky130_fd_sc_hd__ss_n40C_1v60.lib``
     - ``rules.openrcx.sky130A.max.calibre``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - ``rules.openrcx.sky130A.min.calibre``

Both are cold views, because they gave the smaller slack. The final layout,
timed once by hand in the same way with ``ss_100C_1v60`` and ``ff_100C_1v95``
in their place, had 0.571 ns of setup slack at the slow corner and 0.341 ns of
hold slack at the fast one. The Liberty files are taken from
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The tree is built before
timing repair, and the constraints are read again once it exists, so that the
port delays count from the mean clock arrival at the registers.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Port
     - Max (ns)
     - Min (ns)
     - Basis
   * - ``thermometer[30:0]``
     - 3.7
     - 2.5
     - valid 1.2 ns after the latch clock, which leads ``clk`` by 2.5 ns
   * - ``code[4:0]``
     - 2.0
     - 0.0
     - output delay left to the integrator's register
   * - ``rst_n``
     - 2.5
     - none
     - asynchronous, so a maximum delay replaces recovery and removal checks

After the flow, each corner is timed in an OpenROAD session of its own, with
only that corner's Liberty loaded, the routed wires extracted with its rules and
the constraints read again. The DRC count is taken from the detailed router's
metrics and report, antennas from ``check_antennas`` on the final database, and
an unrouted net is a signal net with two or more pins and no wire.

Results
-------

The figures below are from a run of ``signoff sim signoff/hagstone_flash.toml
encoder_flow --corner tt --out build/encflow``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 0.463 ns
     - 1.070 ns
   * - Worst hold slack
     - 1.077 ns
     - 0.329 ns
   * - Slew and capacitance violations
     - 0
     - 0

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Clock period (``encoder_flow.period_ns``)
     - 5 ns
   * - Derate (``encoder_flow.derate_pct``)
     - 5 %
   * - Worst slack (``encoder_flow.slack_ns``)
     - 0.329 ns
   * - Violations (``encoder_flow.violations``)
     - 0 (DRC 0, antenna 0, unrouted 0)
   * - Standard cells, taps and fill excluded
     - 181
   * - Cell area
     - 2132 um^2
   * - Die area
     - 4213 um^2
   * - Power at tt_025C_1v80, input activity 0.1
     - 0.754 mW

The setup slack at the slow corner is set by the thermometer inputs, which leave
1.3 ns for the input buffer and the register's setup. The hold slack at the fast
corner is set by the output path from the ``code`` registers to the pins.
Under ``signoff sim`` the command sees one core, and the flow took 77 s. With
``make flow`` on eight cores shared with other work, it took 87 and 96 s,
because global placement alone took up to 37 s with eight threads against 1 s
with one.
