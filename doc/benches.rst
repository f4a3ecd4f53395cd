Benches
=======

Every bench is a plain ngspice deck under benches/ that signoff runs at each corner. The decks share one
fixture (benches/fixture.sp) that feeds the macro as the chip would: four supply branches at the corner's
supply, so each branch's current can be read, en from a kit inverter, iref from a kit pMOS mirror on its own
bench supply, the LO from a 50 ohm source, and the output through ideal 10 pF coupling into a 100 ohm
differential resistor (with 1 Mohm from each side to ground, which gives the operating point a DC path).
The baseband comes from a floating 100 ohm source in every bench but burst, whose source is AC-coupled with
1 nF a side. Waveforms are written on a 1 ps grid and turned into figures by the scripts in benches/post/
(see the note Tones and figures). The transient's internal step is held to 2 ps. Against a 1 ps step the mixer's gain at
slow_hot moved by 0.02 dB, at a third of the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - mixer
     - Steady state from the operating point, 10 ns of settling, two 20 ns windows. The figure is refused when
       the two windows' gains differ by more than 0.05 dB.
     - gain_db, lo_ft_dbc, power_mw, and for the review's findings the power of each branch, rin_bb_ohm,
       lo_cm_gate_mv, lo_diff_gate_mv and cm_gain_pair
   * - lodrive
     - The mixer run at +3 and at -6 dBm of LO.
     - gain_delta_db (low-LO gain less high-LO gain)
   * - compression
     - The mixer run at eight baseband levels from -15 to +6 dBm available.
     - op1db_dbm, and lo_cm_drain_mv and pair_vdg_min_mv for review finding R3
   * - sleep
     - en low with LO and baseband applied, 30 ns transient, currents averaged from 10 to 30 ns.
     - idd_ua (vdd and the iref source together)
   * - burst
     - Operating point asleep, en rising at 20 ns, run to 340 ns, then the same bench in steady state with en
       high as the settled reference.
     - gain_db (last window), t_wake_ns
   * - lo_in_loop
     - AC loop gain of the LO input stage, broken between lo_i and the feedback resistor's far end.
     - phase_margin_deg
   * - lo_in_start
     - Supply ramp on the LO input stage loaded by the chain, LO applied.
     - t_start_ns

CPU time
--------

The CPU time of each run, from the run folders of the ``signoff run`` made by .ci/run on commit 764f45d (wall time of
each ngspice process, which runs on one core). The whole run took 124 CPU minutes and 17 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time a run
   * - mixer
     - 5 corners and 20 mismatch samples at tt
     - 57 to 62 s
   * - lodrive
     - slow_cold (two transients)
     - 115 s
   * - compression
     - 5 corners (eight transients each)
     - 493 to 531 s
   * - sleep
     - fast_hot
     - 61 s
   * - burst
     - 5 corners (340 ns and the 50 ns reference)
     - 452 to 467 s
   * - lo_in_loop
     - 5 corners
     - 1 s
   * - lo_in_start
     - 5 corners
     - 176 to 189 s
