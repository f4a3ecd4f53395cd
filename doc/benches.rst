Benches
=======

Every bench but lo_in_loop, model, ctrl_sim and ctrl_flow is a plain ngspice deck under benches/ that signoff runs at each
corner. The decks share one fixture (benches/fixture.sp) that feeds the macro as the chip would: four supply
branches at the corner's supply, so each branch's current can be read, en from a kit inverter (driven by a step,
or by the wake sequencer in the burst bench), iref from a kit pMOS mirror on its own bench supply, the LO from
a 50 ohm source, and the output through ideal 10 pF coupling into a 100 ohm
differential resistor (with 1 Mohm from each side to ground, which gives the operating point a DC path).
The mirror's devices are 80/2 um (W/L = 40), which puts their saturation voltage at 0.16 to 0.21 V over the
corners, so the output stays saturated at the pin voltages the macro sets.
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
       lo_cm_gate_mv, lo_diff_gate_mv, cm_gain_pair, bb_ft_dbc, the drivers' levels and swing, each switch
       pair's least peak overdrive, iref_ua and iref_v, the gain steps step_port_db, step_switches_db,
       step_coupling_db and step_buffer_db, and lo_cm_out_dbc, lo_balun_dbc and the output spurs
       spur_2lo_minus_bb_dbc, spur_2lo_plus_bb_dbc, spur_3lo_minus_bb_dbc and spur_3lo_plus_bb_dbc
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
     - Operating point asleep, the wake sequencer cutring_ctrl in Icarus (d_cosim) raising en at 125 ns, run
       to 345 ns, then the same bench without the sequencer in steady state with en high as the settled
       reference (see the note Wake sequencer).
     - gain_db (last window), t_wake_ns, ready_after_en_ns, wake_margin_ns
   * - package
     - The mixer run with 1 nH and 0.1 ohm on each of the macro's two supply pins, then again with the package
       set to zero (doc/design.rst, Supply decoupling).
     - package_gain_delta_db, lo_ft_dbc, supply_ripple_mv, gain_db and gain_ideal_db, lo_ft_ideal_dbc, and the
       supply current at 5.8 and 11.6 GHz on the ideal supply (idd_lo_ma, idd_2lo_ma)
   * - lo_in_loop
     - AC loop gain of each of the six self-biased LO stages in turn, with lo_x loaded by cutring_core
       (see below).
     - phase_margin_deg (least of the six), and for each stage phase_margin_STAGE_deg, unity_gain_STAGE_mhz,
       dc_loop_gain_STAGE and tau_fb_STAGE_ns
   * - lo_in_start
     - Supply ramp on the LO input stage and the chain, lo_x loaded by cutring_core, LO applied.
     - t_start_ns, the latest settling time of lo_i, amp1, amp2, drv1, drv2 and lo_x, and
       t_settle_NODE_ns for each
   * - model
     - Runs of the blocks at the corner (ports, core at three levels, the whole macro woken and put to sleep),
       the Verilog-A model fitted from them and then run in the macro's fixture (doc/model.rst).
     - gain_error_db, gain_model_db, gain_transistor_db, fall_envelope_error, rise_envelope_error and every
       fitted parameter
   * - lo_in_loop at 1.32 V
     - The loop bench at slow_cold with the supply at 1.32 V, the crossing where chain stage 1 had its least
       margin (row lo_in_stability_cold_high_supply, doc/crossed_corners.rst).
     - phase_margin_deg
   * - ctrl_sim
     - The sequencer's testbench and reset test in Icarus, then the sequencer in ngspice through d_cosim
       driving en of the fitted model, once for each corner's card, once with no corners (see the note Wake
       sequencer).
     - failures, unknown_outputs, model_wake_margin_ns (ready's rise less the time the model's output is
       within 1 dB of settled, least over the cards)
   * - ctrl_flow
     - The sequencer through the stock OpenROAD flow and OpenSTA at its slow and fast Liberty, once with no
       corners (doc/sequencer_flow.rst).
     - setup_slack_ns, hold_slack_ns, route_violations
   * - mixer (signoff/cutring_schematic.toml)
     - The mixer bench with every block, the core too, from its schematic, for the datasheet's schematic view.
     - gain_db, lo_ft_dbc, power_mw
   * - core (signoff/cutring_core.toml)
     - The extracted core with the bias, baseband and LO path schematics around it as its stimulus, the LO
       through the LO path from 50 ohm, steady state as in the mixer bench.
     - gain_db, lo_ft_dbc, lsb_dbc
   * - mixer and core (signoff/cutring_bound.toml)
     - The mixer and core benches at slow_hot on the folded extraction with pre_layout=1 on every MOS of the
       core (make bound-netlist), the pessimistic bound of doc/views.rst.
     - as the mixer and core benches, held by bound_gain and bound_core_gain

Switch drive figures
--------------------

The mixer bench reads the drive at the switches on inner nets of the core (``xdut.xcore.drv_n``, ``drv_p``,
``gn`` and ``gp``). Each switch's threshold is the kit model's ``vth`` of a replica at the operating point,
one nMOS and one pMOS of the switches' size in the bench, with source and drain at a copy of vcm and the gate at a copy of vbn
or vbp. The extraction renumbers the core's own devices, so they cannot be read by name. The figures are
defined in the note Tones and figures.

dead_zone_pct is the share of the second window in which no switch has a positive overdrive against its own
threshold, and overlap_pct the share in which an nMOS and a pMOS switch both have one. A pair counts as
conducting while either of its switches does, each switch's overdrive taken against the baseband node that
it joins (benches/post/figures.py, conduction_fractions).

The mixer bench also prints the current into the iref pin and the pin's voltage. The pin voltage is the
compliance that the chip's reference generator must give the macro. At slow_cold the generator must source
50 uA into 0.73 V from 1.08 V, which leaves it 0.35 V.

The figures of every corner, from the sign-off run on the extracted core, are in the README.

LO at the RF pins and spurs
---------------------------

lo_cm_out_dbc is the 5.8 GHz phasor of (rfp + rfn) / 2 (column ``dcm``) against the USB phasor of rfp - rfn (column
``rfdiff``), and lo_balun_dbc is the LO against the USB after an off-chip balun of 0.5 dB and 5 degrees imbalance
(v_p - g exp(j phi) v_n on the pins' phasors, constants ``BALUN_GAIN_DB`` and ``BALUN_PHASE_DEG`` in
benches/post/figures.py), printed as the worst (highest) of the four sign combinations. The four spur figures are
the tones on ``out`` at 2 or 3 times 5.8 GHz, less or plus 150 MHz, against the USB on ``out``; all are read in the
second window. lo_cm_out_dbc is held to -10 dBc at every corner by the row lo_cm_out, which is pending; the
others have no row.

Loop bench
----------

lo_in_loop is a command bench (benches/lo_in_loop.py with the template deck benches/lo_in_loop.sp). For each
corner and sample it runs six decks, one for each self-biased stage: the input stage of cutring_lo_in
(feedback resistors xrfn and xrfp) and chain stages 1 to 5 of cutring_lo_chain (xrnK and xrpK). In its own
copy of the netlist ($SIGNOFF_NETLIST) the script finds the node that both feedback resistors of the stage
share with the stage output, moves the two resistors to a new node and puts Tian's injection sources between
the two. The loop is then broken at that point only, and the other five stages keep their feedback. The
reduction and the phase margin rule are those of the earlier input-stage bench. Every deck also runs a
reference loop whose return ratio is known in closed form, and the script stops when the reference reads
more than 1e-6 off in relative terms or 0.01 deg off in phase margin.

The script stops with an error when a subcircuit or a resistor is not in the netlist, when the two resistors
do not share exactly one node, when a name it adds is already taken, and when ngspice fails, prints an error
or leaves a figure out. lo_x is loaded by cutring_core itself (switches on vcm, the gate biases as in the core
at slow_cold, the buffer off), so the load follows any resizing of the drivers. lo_in_start uses the same
load.

The phase margins below, in degrees, are from the sign-off run of commit ec9433c (the chain on its schematic, lo_x
loaded by the extracted core, then merged into ng-finger devices). The run of commit 0704735 on the folded
view reads 70.3 to 79.5 deg for the least of the six stages over the corners (README). The first chain, with feedback time
constants of 0.7 ns, read 45 deg for stage 1 and 56 to 57 deg for stages 4 and 5 at tt, under the 60 deg row.
The chain's feedback is now 0.35 ns, and stage 1's 0.25 ns (Design failures, Chain stages under 60 deg of phase
margin, and Chain stage 1 under 60 deg with a cold, high supply). The same run reads 64.9 deg for stage 1 at
slow_cold with the supply at 1.32 V (row lo_in_stability_cold_high_supply).

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - lo_in
     - 80.2
     - 80.6
     - 80.9
     - 78.0
     - 80.0
   * - stage1
     - 77.0
     - 71.4
     - 80.0
     - 81.2
     - 81.3
   * - stage2
     - 79.8
     - 79.2
     - 81.4
     - 77.9
     - 78.7
   * - stage3
     - 79.9
     - 80.5
     - 82.5
     - 78.4
     - 79.7
   * - stage4
     - 89.1
     - 81.4
     - 90.3
     - 90.7
     - 91.3
   * - stage5
     - 90.1
     - 88.6
     - 97.7
     - 91.4
     - 92.3

Start-up
--------

lo_in_start takes t_start_ns as the latest settling time of the six stage outputs, and stops with an error
when any of them is not swinging at the end of the run. In the sign-off run of commit ec9433c, t_start_ns is
23.9 ns at tt, 17.9 ns at slow_cold, 18.3 ns at slow_hot and 5.4 ns at both fast corners, against 150 ns. With the first chain it read 6.2 to 11.7 ns (``signoff sim`` on the schematic, lo_x then loaded
by the schematic core).

Gate stress
-----------

The block bench stress (benches/blocks/stress.sp in benches/blocks.toml) runs the whole macro on the
fixture with the LO at +3 dBm, once from sleep with en rising at 20 ns and run to 150 ns, and once in steady
state with en high from the operating point, read from 10 to 50 ns. For every switch (xmn1, xmn2, xmp1,
xmp2), driver device (xdrvn_n, xdrvn_p, xdrvp_n, xdrvp_p) and the gp clamp (xclamp) of cutring_core it prints the largest
magnitude of the gate-source and of the gate-drain voltage in each run, taken from the kit model's own
terminal voltages. The model names as source whichever terminal acts as one at that instant, which for a
switch changes with the signal, so the larger of the two figures is the one to read. It also prints the largest of them all (stress_max_v), how many exceed the limit
(stress_over_count) and the margin to it (stress_margin_v). The limit is the thin-oxide rating of the kit's
low-voltage MOS, |VGS| of at most 1.65 V at 125 C (SG13G2 Process Specification Rev. 1.2, sections 2.1 and
2.2). We apply it to the gate-drain voltage too.
The kit's standard cells are characterised up to 1.65 V as well.

The first run, ``signoff sim benches/blocks.toml stress --corner fast_cold,fast_hot --samples 0`` on the
schematic before the gp clamp, found the pMOS switches over the limit during wake-up only, 1.76 and 1.78 V at
fast_cold and 1.73 and 1.76 V at fast_hot, between gate and drain. In steady state every device stayed below
1.33 V. The deck that signoff wrote for fast_cold, run by hand with the nets saved, put the peak 0.49 ns after
en rises. gp then stood at 2.44 V while the baseband nodes were at 0.66 V. This is the first rising edge of
drv_p coupled through Ccp (k of 0.8) onto a gate line that sleep parked at the supply.

The core then clamped gp with a 10 um pMOS to vdd, which held the switches 3 mV under the limit at fast_cold
(a clamp of 2 um left 1.68 V there and one of 5 um 1.66 V). The bench did not read the clamp itself. With the
gate biases and the chain of the gain-margin work, the same command read 1.652 V on xmp2 at wake and 1.80 V
across the clamp in steady state at fast_cold, because gp now swings down to -0.49 V while the clamp's gate
sat on vdd. The clamp is now 20 um wide and its gate sits 0.24 V under vdd once awake (Core, in doc/design.rst),
and the bench reads it as well.

The figures below, in volts, are from ``signoff sim benches/blocks.toml stress --corner fast_cold,fast_hot`` on
the schematic with that clamp. Every device is within the limit, the closest being xmp2's gate-drain voltage at
wake, 32 mV under it at fast_cold.

.. list-table::
   :header-rows: 1

   * - Device
     - fast_cold wake (gs / gd)
     - fast_cold steady
     - fast_hot wake
     - fast_hot steady
   * - xmn1, xmn2
     - 1.15 / 1.14
     - 1.15 / 1.14
     - 1.10 / 1.10
     - 1.10 / 1.10
   * - xmp1
     - 1.28 / 1.58
     - 1.16 / 1.16
     - 1.23 / 1.49
     - 1.09 / 1.09
   * - xmp2
     - 1.22 / 1.62
     - 1.16 / 1.16
     - 1.20 / 1.53
     - 1.09 / 1.09
   * - xclamp
     - 1.02 / 1.50
     - 0.30 / 1.50
     - 0.96 / 1.43
     - 0.29 / 1.43
   * - drivers, largest
     - 1.33 / 1.33
     - 1.30 / 1.29
     - 1.33 / 1.33
     - 1.28 / 1.26

Supply network
--------------

Magic extracts capacitance only, so the core's supply routing is checked by a bench of our own, supply in
signoff/cutring_core.toml (benches/supply.py with its branch table benches/supply.toml). It first simulates
the macro on the fixture as the mixer bench does (LO at +3 dBm, baseband at -15 dBm, from the operating point),
with the core's three supply pins (vdd, vddlo, vss) joined to the rails through 0 V sources of their own. In
the folded extraction, the supply terminals of each branch move to a node of their own behind another 0 V
source, so every branch is measured and no rule shares a pin's current among devices. The currents are
averaged over 39 LO periods after 10 ns, which is one baseband period to within 1 %. What the pins draw
outside the branches (bodies, the gp clamp) is printed as a note and is under 0.5 uA at every corner.

The script then traces each supply net in the GDS from its pin label, through Metal1 to TopMetal2 and their
vias, with KLayout's netlist extractor. Every metal of the net is cut on a grid whose lines are the shapes'
edges, the edges of the cuts that land on it and a 1 um lattice. Neighbouring cells are joined through their
common face with the layer's sheet resistance, and each via or contact joins the cells that hold its centre.
The pin feeds the wire's full cross-section at the label. The branch currents leave through the contacts of
the net inside the branch's boxes. On Activ, each source island carries one share for every gate that it
touches, split evenly over its contacts, so an end stripe carries half of an inner one. On GatPoly (resistor
heads) the contacts share evenly, and the kit's contact bars are split into pieces about two contacts long.
The network is solved by sparse LU (scipy).

.. list-table::
   :header-rows: 1

   * - Layer
     - Resistance at 27 C
     - Temperature coefficient
     - Average current limit
   * - Metal1
     - 110 mohm/sq
     - 3400 ppm/K
     - 1 mA/um
   * - Metal2 to Metal5
     - 88 mohm/sq
     - 3500 ppm/K
     - 2 mA/um
   * - TopMetal1, TopMetal2
     - 18, 11 mohm/sq
     - 3700, 3800 ppm/K
     - 15, 16 mA/um
   * - Cont on Activ, on GatPoly
     - 17, 15 ohm
     -
     - 0.3 mA
   * - Via1 to Via4
     - 9 ohm
     -
     - 0.4 mA
   * - TopVia1, TopVia2
     - 2.2, 1.1 ohm
     -
     - 1.4, 10 mA

The values are the targets of the SG13G2 Process Specification (Rev. 1.2, in the kit's documentation), sections 2.13 (Resistances, Line Width Deltas, Temperature
Coefficients), 2.14 (Contact & Via Resistances) and 2.15 (Maximum Current Densities, 11 years at 105 C). The
metals are taken at the corner's temperature. Section 2.15 gives the narrowest lines a fixed 0.36 mA (Metal1
up to 0.36 um) or 0.6 mA (Metal2 to Metal5 up to 0.3 um). We hold them to the per-um limit as well, which is
stricter.

The bench prints:

- supply_ratio, the worst item against its limit. A wire's current per um is read across every unbroken run
  of faces along a grid line, as the current through the run over the run's length, so it is the average
  over the wire's width at that cut. A via or contact is read on its own current.
- supply_ir_mv, the largest average drop from a pin to any contact of a branch, the contact's own resistance
  included, and ir_BRANCH_mv for each branch.
- i_BRANCH_ma, the branch currents, and ratio_NET, the worst item of each net.

Notes in the log give the place (layer and position) of the worst item, overall and on each net, and the
contact that sets each branch's drop. The rows are supply_ratio at most 1 at fast_hot (the limits are rated
at 105 C, and fast_hot is the hot corner with the larger currents) and supply_ir at most 10 mV at every
corner. 10 mV is about 1 % of the 1.08 V minimum supply, which leaves the chip's grid and package the
rest of the usual 5 % budget. Every millivolt lost on vddlo or on the drivers' ground also comes off the LO
swing at the switch gates, where the nMOS overdrive is 146 mV at slow_hot (mixer bench, sign-off run of
commit 0704735).

The check covers the three supply nets alone. The drivers' output bars also carry an average current, since
each pMOS's supply current leaves through its drain bar, the Metal2 column to the nMOS bar and that bar. From
the branch currents at fast_hot, drv_p's 2.18 mA in its 1 um Metal2 bars is about 2.2 mA/um against 2 mA/um,
an estimate that no bench checks. Those bars are to be widened, and the check taken over them, when the
core is next redrawn.

The branch table
~~~~~~~~~~~~~~~~

benches/supply.toml names the cell and its supply nets (each labelled on metal by its own name) and holds one
[[branch]] a branch. When the core is redrawn, the boxes are moved with the devices. A box that holds no
contact of its net (or, on Activ, none beside a gate) stops the bench with the branch's name, so a moved device
is never read as a zero.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - name
     - branch name, used in the figures and the node names
   * - net
     - one of the nets
   * - contacts
     - activ (MOS sources) or poly (resistor heads)
   * - boxes
     - list of [x1, y1, x2, y2] in um, in the core's coordinates
   * - devices
     - list of {model, gate, drain} patterns for the folded extraction; drain is the channel terminal not on
       the net, on either side of the card, and a resistor has no gate

Supply mesh
~~~~~~~~~~~

``make supply-mesh`` writes build/extracted/cutring_core_mesh.spice, the folded extraction with each
branch's supply terminals on a node of its own and each net reduced to a resistor mesh among its pin and its
branch nodes (Kron reduction, each branch's contacts joined at its node). The mesh sits inside the same
.subckt, so the ports do not change. Each resistor carries the tc1 that meets the reduction at 27 and 85 C, so
ngspice follows the corner's temperature. A configuration whose extracted key points at that file runs any
bench with the routing's resistance. The core bench at fast_hot read -11.16 dB of gain and -16.7 dBc of LO
feedthrough on it, against -7.56 dB and -44.1 dBc on the folded extraction, mostly from the drivers' ground
moving with the LO current.

Figures of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim`` on the core's configuration, with the layout of commit bf66cdc. The drawn network misses
both rows, which are on the pending list until it is redrawn. At fast_hot the worst item is the vss Metal1 tap
along the bottom edge, 0.5 um wide, which carries 6 mA (12.1 mA/um) from the tail's left ground at -23 um to
the pin at the centre. Via1 to Via3 of the drivers'
ground at -35.0, 131.95 um carry 3.2 mA each (ratio 8.1), and the single Via1 on each side of the switch row's
n-tap carries the rfp load's 3.5 mA (ratio 8.8).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - supply_ratio
     - 11.1
     - 9.99
     - 9.20
     - 12.3
     - 12.1
   * - supply_ir_mv
     - 223
     - 158
     - 159
     - 259
     - 296
   * - drivers' nMOS (drvn_n / drvp_n), mV
     - 223 / 221
     - 158 / 157
     - 145 / 143
     - 259 / 256
     - 296 / 293
   * - drivers' pMOS (drvn_p / drvp_p), mV
     - 4.6 / 3.1
     - 2.8 / 2.0
     - 3.0 / 2.1
     - 5.1 / 3.4
     - 7.0 / 4.6
   * - loads (rlp / rln), mV
     - 145 / 5.9
     - 131 / 5.2
     - 159 / 6.6
     - 134 / 5.3
     - 161 / 6.7
   * - tail, mV
     - 47
     - 40
     - 49
     - 44
     - 55
   * - driver currents (drv_n / drv_p), mA
     - 0.84 / 1.72
     - 0.59 / 1.31
     - 0.44 / 1.01
     - 1.09 / 2.11
     - 1.09 / 2.13
   * - loads (rlp / rln) and tail, mA
     - 3.51 / 3.51, 7.01
     - 3.48 / 3.46, 6.94
     - 3.47 / 3.46, 6.94
     - 3.55 / 3.56, 7.11
     - 3.52 / 3.52, 7.05

A run takes 30 to 45 s a corner, almost all of it the transient. The check itself takes about 2 s.

CPU time
--------

The time of each run, from the run folders of the sign-off made by .ci/run on a clean clone of commit 0704735
(from the deck's start to its run folder's last write, each ngspice process on one core, eight at a time). The
core is simulated from its extraction with each finger set as m copies of one finger. The whole of .ci/run
took 49.8 minutes on the 8 cores of this machine, and the benches about 262 CPU minutes, with about 20 more
for the planted faults.

This machine runs about half as fast as the one that made the previous table. The mixer bench of commit
ad6d547, with the merged netlist of that commit, took 86 s at tt here, against 41 to 43 s in that commit's own
sign-off run, and the mixer of this commit took the same 86 s alongside it. ctrl_sim, which simulates no
transistor, went from 28 to 71 s. The 30 minutes aimed at were therefore not shown on this machine. On the
earlier one the same runs would take about 25 minutes, by that ratio (an estimate, not a run).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
   * - mixer
     - 5 corners, and 20 mismatch samples at tt
     - 77 to 86 s, samples 83 to 116 s
   * - lodrive
     - slow_cold (two transients)
     - 162 s
   * - compression
     - 5 corners (eight transients each)
     - 654 to 783 s
   * - sleep
     - fast_hot
     - 100 s
   * - burst
     - 5 corners (345 ns with the sequencer and the 50 ns reference)
     - 633 to 668 s
   * - lo_in_loop
     - 5 corners and slow_cold at 1.32 V (six loops each)
     - 5 to 8 s
   * - lo_in_start
     - 5 corners
     - 248 to 303 s
   * - model
     - 5 corners (ports, three core runs, two macro runs, the model run)
     - 244 to 293 s
   * - package
     - tt and slow_hot (two transients each)
     - 165 to 170 s
   * - ctrl_sim, ctrl_flow
     - once each
     - 71 s, 87 s
   * - core (signoff/cutring_core.toml)
     - 5 corners
     - 132 to 151 s
   * - view (signoff/cutring_core.toml)
     - tt and slow_hot (the core bench on the folded and on the finger netlist)
     - 707 to 718 s
   * - supply (signoff/cutring_core.toml)
     - 5 corners
     - 49 to 50 s
   * - mixer (signoff/cutring_schematic.toml)
     - 5 corners
     - 119 to 131 s

burst and compression set the length of the cutring run, and the view bench that of cutring_core. The five
corners of each start together, so the run lasts at least one burst plus one compression run once the eight
cores are shared out. The stress block bench is not part of CI. It took about 9 minutes of wall time a corner
on a shared machine.
