Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan.
They worked concrete cases through it by hand and reported only faults that they could show. A second reading
of the plan, also by hand, added four cases (S1 to S4). Every case below changed the plan or the benches, and no
limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_hot with en low, the iref diode kept sinking 50 uA from the reference generator, five times the
       power-down limit, while a bench that read only vdd would have passed at about 2 uA.
     - blocking
     - A series switch opens the iref diode in sleep. The mirror's gate line, charged from zero after sleep, is
       counted in the wake budget.
     - sleep bench (idd_ua counts vdd and the iref source) at fast_hot; burst bench (wakeup) at every corner
   * - R2
     - With the bandwidth capacitor across the baseband pair, the LO common-mode charge that each switch edge
       injects left only through the 50 ohm shunts, giving 140 to 240 mV of LO common mode at the buffer gates and
       -18 to -15 dBc of feedthrough under mismatch.
     - major
     - The bandwidth capacitance goes from each baseband node to vss (6 ohm or less at 5.8 GHz). The common mode
       at the buffer gates is budgeted at 100 mV.
     - mixer bench prints lo_cm_gate_mv at every corner; lo_ft_mismatch row
   * - R3
     - Lowering the tail impedance raises the pair's common-mode gain gm R_L / (1 + 2 gm Z_tail), so at
       slow_cold the drains carried 185 mV of LO common mode and the pair left saturation on each LO crest.
     - major
     - The tail's drain capacitance is held to 0.45 pF, the common-mode gain to 1.2, and rfp and rfn to 0.55 V or
       more at slow_cold.
     - compression bench prints lo_cm_drain_mv and pair_vdg_min_mv; mixer bench prints cm_gain_pair
   * - R4
     - At slow_cold the gate networks relaxed with up to 10 ns after the LO started, so after a 10 ns settle the
       bench read gain and feedthrough on a transient (Ron_p / Ron_n near 3.2).
     - major
     - Gate networks and the LO input stage's feedback node settle with 2 ns or less. The mixer bench refuses a
       figure when its two 20 ns windows differ by more than 0.05 dB.
     - mixer bench two-window check at every corner; the note Settling of the mixer bench (slow_cold, 10 ns against 100 ns of
       settling, three mismatch seeds)
   * - R5
     - The switches recharge the mixer nodes across the baseband port every half LO period, a load of
       1 / (2 f_LO Cnode). With 100 ohm of shunts the input fell to 77 ohm and the port lost 1.2 dB.
     - major
     - The shunts are chosen so that shunts and commutation load together make 100 ohm. The n/p overlap is held
       to 3 ps.
     - mixer bench prints rin_bb_ohm (within 10 % of 100 ohm at tt)
   * - R6
     - The switch widths that the mixer-node pole needs (0.54 pF of gate) did not fit the LO chain's power line,
       and the total reached 18 to 21 mW against 20 mW.
     - major
     - The chain's power is written from the gate charge. The mixer-node pole is allowed 12 ps.
     - mixer bench prints the power of each supply branch; power row at tt
   * - R7
     - The gain budget left out about 1.5 dB (RF coupling and slow_hot), so the stretch claim did not hold.
     - minor
     - The budget holds every line, -8.2 dB worst case extracted against -12 dB.
     - gain row at every corner; the datasheet's budget table beside the measured figures
   * - S1
     - With an AC-coupled baseband driver (1 nF a side), a sleep that pulls vcm to vss discharges the coupling
       capacitors. At wake they recharge through the vcm divider with about 0.9 us, and at slow_cold the pMOS
       pair hardly conducts 150 ns after en.
     - major
     - A high-value keep-alive divider holds vcm near mid-supply in sleep, within the power-down budget, while
       the switch gates stay parked.
     - burst bench, whose baseband source is AC-coupled with 1 nF a side and whose operating point is taken
       asleep; sleep bench counts the keep-alive current at fast_hot
   * - S2
     - t_wake_ns compared every window with the last one, which need not be settled. A slow bias drift with
       500 ns gave 83 ns and passed.
     - major
     - The burst bench also runs the same circuit in steady state from the operating point with en high. t_wake
       is taken against that settled gain, and the bench refuses a figure when its last window differs from it by
       more than 0.1 dB.
     - burst bench at every corner; tests of the t_wake code with a slow tail that must be refused
   * - S3
     - The model's wake node would fall as slowly as it rises, while the transistors stop the LO within a few gate
       delays when en falls, so the model's burst spectra would be wrong on the falling edge.
     - major
     - The model gets a separate turn-off time fitted from a transistor run with en falling, and its falling
       envelope is compared with that run.
     - not built yet; listed in signoff/pending with the model
   * - S4
     - The model agreement row has only an upper limit. A signed error (model less transistors) of -6 dB would
       pass.
     - major
     - gain_error_db is the absolute difference between model and transistor gain in dB, tested with the model
       both too high and too low.
     - not built yet; listed in signoff/pending with the model
