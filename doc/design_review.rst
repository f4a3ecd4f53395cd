Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan.
They worked concrete cases through it by hand and reported only faults that they could show. A second reading
of the plan, also by hand, added four cases (S1 to S4). After the first circuit, a reading of the design as
built added four more (A1 to A4), two of them confirmed with mixer runs at slow_hot. A reading of the signed-off
design against what the silicon will have added B1 to B5, each confirmed with kit runs on the drawn core, and a
reading of the honest view added C1 and C6. Their other cases (B6, B7 and C2 to C5) concern work that is not done
yet and are not in this table. The gain-margin work changed the switch gate biases,
the LO chain and the baseband shunts, and tried a common-mode feedforward in the core. That plan was given with
the specification to one reviewer who had no part in it, who ran cases on copies of the macro's netlist and
added three more (D1 to D3). Every case below changed the plan, the circuit or the benches, or is listed as
open with its reason, and no limit of the specification was eased for any of them.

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
     - The model's wake node has a turn-off time of its own, fitted from the whole macro put to sleep with
       the tone running, and its falling envelope is compared with that run LO period by LO period.
     - model bench at every corner: tau_on_ns, tau_off_ns and fall_envelope_error (0.05 to 0.29 of the
       settled level in the sign-off run of commit ec9433c, printed, no limit); tests of the fit with known rising and falling time constants
   * - S4
     - The model agreement row has only an upper limit. A signed error (model less transistors) of -6 dB would
       pass.
     - major
     - gain_error_db is the absolute difference between model and transistor gain in dB, tested with the model
       both too high and too low.
     - model_gain at every corner (0.09 dB worst, slow_hot, sign-off run of commit ec9433c); test_modelfit with the model 0.8 dB high and
       0.8 dB low
   * - A1
     - With extraction-sized loads added to the schematic at slow_hot, the gain fell from -10.88 to -13.53 dB,
       because the LO drive was bandwidth-limited (lo_x 0.08 to 0.98 V, drv_n 0.30 to 0.97 V).
     - blocking
     - Plate and wire estimates went on every net that the drawing adds until the core was drawn. The last
       two chain stages, the drivers and the switches grew (see Design failures, Margin for extraction).
       The -10 dB aim on the schematic was missed by 0.3 dB after three attempts. The extracted core
       carries the margin that the specification asks for.
     - mixer bench at every corner on the extracted core: gain_db, the drivers' swing, the least peak
       overdrive of each pair, bb_ft_dbc and the gain steps
   * - A2
     - About 2.3 fF of coupling from one LO net to one mixer node alone crosses -20 dBc of feedthrough,
       while nothing cancels the LO common mode at the buffer gates.
     - major
     - The core is drawn mirror-symmetric about the RF axis for drv_n, drv_p, gn and gp, with grounded
       shields beside the LO feed. The difference between the two halves' coupling from each LO net is read
       from the extracted core and held below 0.5 fF.
     - ``make coupling`` (benches/post/coupling.py on the extraction); the one-sided sweep in the note
       Coupling; lo_ft and lo_ft_mismatch on the extracted core
   * - A3
     - The bench's iref mirror left saturation at the slow corners and gave 45 uA, so the slow rows were
       read on a starved buffer, and no document gave the compliance that the iref pin needs.
     - minor
     - The bench mirror is 80/2 um with about 0.2 V of saturation voltage. The pin voltage is given in the
       README's ports table as the compliance the macro needs.
     - mixer bench prints iref_ua and iref_v at every corner
   * - A4
     - Every LO stage is a resistive-feedback inverter, but stability and start-up were shown for the input
       stage only.
     - minor
     - The loop bench breaks each of the six stages in turn, phase_margin_deg is the least of them, and
       start-up counts every stage output. The chain's feedback was changed to meet 60 deg (Design
       failures, Chain stages under 60 deg of phase margin).
     - lo_in_loop and lo_in_start at every corner
   * - B1
     - The signed-off view read 3 dB more gain than signoff's own extraction. Each set of Magic's fingers was
       merged into one ng-finger device, which the kit's model gives one finger's outer gate fringe
       (cfrw / ng). At slow_hot the core bench read -8.96 dB merged and -12.01 dB finger by finger, and the
       mixer bench -8.64 against -11.72 dB.
     - blocking
     - Every finger set is written as m copies of one finger (layout/fold.py), which reads the finger netlist
       to 0.0004 dB. The same extraction with pre_layout=1 is recorded as the pessimistic bound at slow_hot
       (make bound, doc/views.rst). The core's gain at slow_hot now misses -12 dB by 0.27 dB on the
       honest view (-12.27 dB, sign-off run of commit 0704735), and is listed as pending until the gain margin is won back.
     - view bench (view_gain at tt and slow_hot, folded against finger netlist) in every sign-off run; core
       and mixer benches on the folded view; make bound
   * - B2
     - The core's supply routing broke the process specification's current densities. The drivers' ground
       ran through one via a level over about 230 um of 0.5 to 1 um wire (about 80 ohm) for 3.2 mA, and the
       rfp load reached its pin through 41 ohm. With those resistances in the extracted core, tt read
       -8.43 dB and -23.7 dBc, and slow_hot -13.99 dB and -20.1 dBc.
     - blocking
     - Each branch (tail, each load, the drivers' sources) has a Metal4 pin strap right over it, joined by
       full via arrays, and the drivers' sources leave along full-length stripes. The supply bench solves the
       drawn supply nets as resistor networks with each branch's simulated current and holds every wire,
       via and contact to section 2.15 of the SG13G2 Process Specification.
     - supply bench (supply_ratio at fast_hot, supply_ir at every corner); planted fault
       tail_strap_one_via caught by supply_ratio; make routed (mixer with the reduced supply mesh at tt and
       slow_hot, doc/views.rst)
   * - B3
     - The macro had no supply decoupling. The supply current has about 3.1 mA peak at 5.8 GHz, about
       0.11 V across each nH of bond wire (estimate).
     - major
     - 13.9 pF of pMOS capacitors from vddlo to vss are drawn above the drivers in the core, and the LO chain
       carries its own share as kit devices in its schematic.
     - package bench (1 nH and 0.1 ohm on vdd and on vss) at tt and slow_hot: package_gain_delta and
       package_lo_ft
   * - B4
     - The bench's load floats for common mode, so lo_ft saw only the differential LO. rfp and rfn carried 43
       to 67 mV of LO in common mode, at or above the USB, which a balun of 0.5 dB and 5 deg of imbalance
       turns into about -14 dBc of feedthrough.
     - major
     - The mixer bench prints the common mode against the differential USB at the pins (lo_cm_out_dbc) and the
       LO after such a balun (lo_balun_dbc), and a row of the project's own holds lo_cm_out_dbc to -10 dBc at
       every corner. Three attempts to cancel it are in Design failures (LO common mode at the RF output).
       None reached -10 dBc without a fault of its own (D1), so the row is open in signoff/pending with its
       best figure.
     - lo_cm_out row of signoff/cutring.toml (pending); mixer bench prints lo_balun_dbc at every corner
   * - B5
     - Harmonic spurs were not in the datasheet. 3LO - BB belongs to any square-wave mixer, and 2LO - BB comes
       from duty error and on-resistance imbalance.
     - minor
     - The mixer bench prints 2LO - BB, 2LO + BB, 3LO - BB and 3LO + BB against the USB, and the datasheet
       gives them at every corner.
     - mixer bench at every corner; datasheet table of drive, common mode and spurs
   * - C1
     - On the honest view the gain at slow_hot hung on the LO chain's speed, with no margin: -11.98 dB on the
       mixer bench and -12.27 dB on the core bench, and -16.95 and -17.21 dB with pre_layout=1. lo_x swung
       0.20 to 0.88 V there.
     - blocking
     - The chain's first three stages are larger and the offset reference leaves less offset at tt, so the
       chain holds its swing at slow_hot within the power at tt (Design failures, LO chain too slow at
       slow_hot). Rows of the project's own hold -10 dB on the signed view (mixer, core and package benches)
       and -12 dB on the bound at slow_hot.
     - gain_margin rows of signoff/cutring.toml and signoff/cutring_core.toml, package_gain_margin;
       bound_gain and bound_core_gain of signoff/cutring_bound.toml
   * - C6
     - The switches' gate biases spent the slow_hot swing on a dead zone. For 19 % of each LO period neither
       pair conducted, with 0.19 and 0.21 V of peak overdrive.
     - blocking
     - The replicas that make vbn and vbp are one switch wide and run above threshold density, with low
       resistor ends, so vbn - vbp reaches the switches' thresholds and runs into the rails at ss (Design
       failures, Gate biases spent the slow_hot swing on a dead zone).
     - mixer bench prints dead_zone_pct, overlap_pct and each pair's peak overdrive at every corner;
       gain_margin rows; stress block bench at fast_cold and fast_hot
   * - D1
     - The common-mode feedforward tried for B4 (an rppd and a cap_cmim from each mixer node to its own
       output) closes a positive differential loop through the crossed pair, damped only while the switches
       conduct. With en high and the LO absent the macro oscillated at slow_cold: 0.51 V peak to peak at
       about 150 MHz into the 100 ohm load, and 1.23 V at 0.5 GHz with the output open.
     - blocking
     - The feedforward was not taken (Design failures, LO common mode at the RF output, attempt 3).
     - none needed in the design as built; the attempt and its runs are recorded
   * - D2
     - The gp clamp's own oxide was over its limit. Its gate was on vdd while gp swings down to -0.49 V at
       fast_cold, so 1.80 V stood across it in steady state (1.75 V at fast_hot). The stress bench did not
       read the clamp. The lower vbp of C6 deepened it from about 1.67 V.
     - major
     - The clamp's gate is held 0.24 V under vdd by a tail-mirror sink and an rppd once awake, with a MIM that
       keeps it still at wake, and the clamp is 20 um wide so the switches' own stress at wake stays under
       the limit. The stress bench reads the clamp.
     - stress block bench at fast_cold and fast_hot (not part of CI)
   * - D3
     - The n/p overlap exceeds the plan's 3 ps at the fast corners, about 4 to 5 ps an edge, because the
       biases of C6 widen vbn - vbp there. The port read 88 ohm at fast_cold with the feedforward.
     - minor
     - Kept. The overlap buys gain at every corner, and with the 77 ohm shunts the port reads 93 to 109 ohm
       over the corners. The plan's 3 ps is given up for the measured port.
     - mixer bench prints overlap_pct and rin_bb_ohm at every corner
