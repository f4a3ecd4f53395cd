Wake sequencer flow
===================

The wake sequencer cutring_ctrl (rtl/cutring_ctrl.sv, eight flops on the 40 MHz reference) goes through the
kit's stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ihp-sg13g2) from one script,
flow/run.sh, which ``make flow`` calls. The script empties build/flow and runs the flow's own Makefile on
flow/config.mk with build/flow as its work area, so nothing is written into the flow's installation. The bench
ctrl_flow (benches/ctrl_flow.py) runs the same script and then times the routed block in OpenSTA.

Flow settings
-------------

The settings below are the ones that change the result. The rest are the platform's defaults.

- The RTL is read by Yosys's built-in slang front end (``SYNTH_HDL_FRONTEND = slang``).
- ``CORNERS = slow fast``, so that the flow repairs setup and hold at both corners. ``SLOW_LIB_FILES`` and
  ``FAST_LIB_FILES`` point at the PDK's own standard-cell Liberty (1.08 V at 125 C and 1.32 V at -40 C), which
  is a later revision than the platform's copy. The flow then repairs against the tables that the bench reads.
- ``HOLD_SLACK_MARGIN = 0.1`` ns. The flow sees the 5 % derates of the SDC, and the margin covers the
  difference between the flow's parasitic estimates and the extracted SPEF.
- The die is 145 x 145 um and the core is snapped to 104.64 x 102.06 um from (20.16, 22.68), because IHP's
  power ring wants a core of 100 um or more and 20 um between the core and the die edge. The 25 cells take
  572 um2, or 5 % of the core.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100`` um, because the Liberty fanout limit of 8 holds on the
  clock tree too.
- Routing tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl) and a global-route
  layer adjustment of 0.3 (flow/fastroute.tcl). The platform's tracks miss the cells' pin grid.
- ``FILL_CELLS`` lists the fill cells alone, because the decap cells break rule M1.b.
- ``NUM_CORES`` is 2 unless the caller sets it.

Constraints
-----------

flow/constraint.sdc is read by the flow and, unchanged, by the bench.

.. list-table::
   :header-rows: 1

   * - item
     - constraint
   * - clk
     - 25 ns (40 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - derates
     - 0.95 early and 1.05 late on every cell and net delay
   * - inputs
     - driven by sg13g2_buf_4
   * - en, ready
     - 20 fF load, output delay 5 ns (max) and 0 ns (min) on clk
   * - tx_on, rst_n
     - zero input delay on clk, max delay 12.5 ns without clock latency, no hold check

tx_on and rst_n are asynchronous, and each lands on its own two-flop synchroniser, so only the wire into the
first flop is bounded. The zero input delay is there only to give them a launch clock. Without it, OpenSTA's
check_setup lists request_sync[0]/D as an unconstrained endpoint even though the max delay times it. Because of
the 12.5 ns bound, the path from rst_n to the reset synchroniser sets the worst setup slack, and the worst
clocked path (ready against its 5 ns output budget) has about 19 ns.

Timing bench
------------

ctrl_flow runs flow/run.sh and then starts OpenSTA (``sta``) once for each corner, with only that corner's Liberty
loaded from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``. Each session reads the routed netlist
(6_final.v), the committed SDC and the flow's SPEF (6_final.spef, OpenRCX with the platform's rule set),
propagates the clock and sets the 5 % derates again. It reports every endpoint at max and at min delay. The bench
prints the worse of the two corners as ``setup_slack_ns`` and ``hold_slack_ns``, each corner's own slacks, and
``route_violations``, the router's final count from 5_2_route.log.

The bench fails in these cases:

- check_setup reports anything, or a driver has no parasitics from the SPEF
- a corner's report has no path, a slack that is not a number (INF, unconstrained), or a slack that does not
  follow from its required and arrival times, which catches a setup report read as hold and the reverse
- en or ready has no path in either report
- the route log has no final count or stops before detailed routing completes, or the DRC report
  (5_route_drc.rpt) is missing, cannot be read, or lists a different number of violations
- the flow or OpenSTA exits non-zero or runs past its time limit

tests/test_ctrl_flow.py checks the report reading on hand-typed reports in tests/cases/.

Results
-------

The run was ``signoff sim signoff/cutring.toml ctrl_flow --corner tt`` on a clean clone of commit 4db3913, with
the default ``NUM_CORES`` of 2. The bench has no SPICE corner, and tt is only the row's label.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worse
   * - setup slack (ns)
     - 12.117
     - 12.344
     - 12.117
   * - hold slack (ns)
     - 0.373
     - 0.127
     - 0.127
   * - route violations
     -
     -
     - 0

The worst hold path ends at count[0] at the fast corner. The router left 3 violations after its first
iteration and none after the second. Its DRC report is empty, and check_antennas found no violation.

The block has 25 cells (8 sg13g2_dfrbpq_1, 6 logic cells and a tie cell, 3 clock buffers, 4 port buffers and
3 hold delay cells) and 731 fill cells, with 608 um of signal wire. The flow's steps took 29 s together. The
whole bench took 96 s of wall time and 82 s of CPU time, with other jobs loading the machine to a load average
of about 5 on 8 cores. An earlier run on a quieter machine, with a 140 um die (commit 2910de8), took 32 s.

Not done
--------

- No KLayout DRC or LVS of the routed block. The flow's ``make drc`` was not run, and its ``make lvs`` fails as
  installed.
- The SPEF comes from the platform's one OpenRCX rule set, and both corners read it. No minimum or maximum RC
  extraction was made.
- The routed netlist was not simulated.
- The port delays refer to the ideal clock edge, not to the mean clock arrival at the registers. The logic has
  no configuration of kind block, so signoff's timing checks (clock tree, port budgets, exceptions) are not run
  on it.
