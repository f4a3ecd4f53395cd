Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that is now in the design.
Figures come from schematic runs unless an entry says otherwise.

Bias
----

Tail current 18 % low
  The reference was a plain diode at L 0.26 um. The tail loses that much current between the diode's 0.56 V and
  its own 0.25 V drain. The reference is now a low-voltage cascode whose cascode is one pair finger under vbuf,
  so the reference diode sits at the tail's own drain voltage and the 140:1 ratio holds.

Tail current 8.1 mA
  A 2 um reference finger against 4 um tail fingers gave a narrow-width offset. The reference is 2.27 um wide.

Replicas starved at tt
  Replicas the size of one switch left vbp at 0.044 V at tt, because with body effect the two replica
  voltages add to about 1.09 V. The replicas are twenty switches wide and run near threshold density.

vcm pulled 36 to 64 mV low
  Current sources at both ends of the replica stack pushed 24 to 56 uA into vcm and slewed slowly at wake.
  Resistor ends replace them. vcm now moves by 3 mV or less at tt, and vbn and vbp charge within 1 to 8 ns.

vbn and vbp too close to the rails at slow_cold
  With 0.5 kohm ends they stood 33 and 19 mV inside the rails against 50 mV. Ends of 1.1 and 1.23 kohm and
  replicas twice as wide give 58 and 56 mV.

Sleep vcm lifted to 0.80 V at fast_hot
  The pMOS replica on the parked vbp leaked 1.2 uA into vcm. Switches now cut the replicas from vbn and vbp in
  sleep, and sleep vcm is 0.67 V.

Tail drain at 0.146 V at slow_cold
  vbuf's pMOS source ran out of headroom. A wider, lower-density source at 3.5 times the diode current lifts
  the tail drain to 0.21 V.

pMOS gate mean settling with 2.1 to 2.7 ns
  Decoupling capacitors on vbn and vbp and wider output switches bring the gate means to 1.6 to 2.0 ns against
  vcm.

vcm recovery with 14 ns
  A 2 x 3 kohm divider was too weak. A 2 x 1.4 kohm divider with 1 pF of decoupling recovers with about 10 ns.

LO path
-------

Taper of 3 too slow
  An inverter in this kit has a fanout-1 delay of 22 ps at tt, so fanout-3 edges did not reach the rails within
  the 86 ps half period even at tt. The taper was cut to a fanout of about 2.

Wide single-finger pMOS
  A 32 um pMOS drawn as one finger drove 3.3 mA against 6.6 mA as eight fingers. Fingers are kept to about
  4 to 5 um.

Chain stuck by a weak NAND pull-up
  A 2.2 um NAND pull-up could not follow the LO. The NAND was enlarged to 7 um.

Duty set by device ratios
  With a DC-coupled chain a 20 % change in one pMOS moved the duty at lo_x from 48 % to 65 % at tt. The NAND
  input was AC-coupled and a feedback resistor from lo_x pinned the mean of lo_x at the NAND's trip point.

Duty reading hid a dead chain
  At the slow corners the duty read a plausible 37 to 56 % while lo_x toggled only a few times in 20 LO periods.
  Every LO bench now counts lo_x cycles as well.

No LO square at ss and 1.08 V
  At slow_cold and slow_hot lo_x toggled 2 to 3 times in 20 LO periods, even at +3 dBm, and the whole macro gave
  -46 dB at slow_cold (lodrive bench, schematic). At ss and 1.08 V the two thresholds nearly fill the supply, so an inverter biased at
  mid-rail has both devices near threshold and less than unity gain at 5.8 GHz with a fanout-1 load. The input
  stage's gain there is 1.28 against the plan's 4. The core's drivers were cut to three quarters, which
  lightens lo_x, and every stage of the LO path became a split-gate inverter (next entries).

Fixed-current stages pulled the duty
  Stages whose pMOS took a fixed current and whose nMOS was biased from the output mean amplified at
  slow_cold, but with large inputs they pulled the duty to 60 to 80 % or stuck, and current-biased gates
  settled over tens of ns. Both gates are now AC-coupled on their own and returned to the stage's own
  output, so each stage slices at its input's mean and the duty holds at 49 to 51 % with no loop. An offset
  current through each gate's rppd lifts the nMOS gate and lowers the pMOS gate, so both devices are above
  threshold at the crossing.

A fixed offset cost power at tt
  The offset reference subtracts the current of an nMOS and pMOS diode stack across the supply, which gives
  about 0.26 V of offset at slow_cold, 0.14 V at tt and none at ff.

lo_i moved 0.25 V asleep
  The LO still arrives in sleep and coupled through the input devices' gate-drain capacitance. The sleep
  pull-down on lo_i went from 1 to 8 um.

Input-stage class-A current 0.8 mA
  The first split-gate input stage drew 0.796 mA at tt. Its offset reference now subtracts the whole stack
  current, and it draws 0.59 mA.

Input-stage gain at slow_cold
  The plan asked for a gain of 4 at 5.8 GHz at slow_cold. The split-gate input stage reaches 2.72 at -6 dBm
  within the 0.8 mA class-A limit. The chain's stages make up the rest, and the -6 dBm row is met at slow_cold
  (lodrive bench).

Switch quad at three quarters lost gain at slow_hot
  With 18 and 45 um switches the core gave -10.0 dB at slow_hot against -9.5 dB with 24 and 60 um (core block
  bench, schematic, lo_x from 25 ohm with 25 ps edges). The switches and coupling capacitors are back at full size while the drivers stay at three quarters,
  so lo_x's load is unchanged.

Whole macro
-----------

Operating point not found
  The first mixer run fell back to a transient operating point, which took minutes. The AC-coupled load had no
  DC path, so its nodes were singular. The bench load now has 1 Mohm from each side to ground.

Margin for extraction
---------------------

The entries below were met while giving the gain the margin that extraction takes. Unless an entry says
otherwise, the figures come from the mixer bench at slow_hot on the schematic with the core's plate and wire
estimates (``signoff sim signoff/cutring.toml mixer --corner slow_hot --samples 0``), and the attempts are
counted against the aim of -10 dB or better at every corner before drawing.

LO drive bandwidth-limited at slow_hot
  With the estimates on drv_n, drv_p, gn, gp, mxp, mxn, bgp, bgn, tail, rfp and rfn the gain fell from
  -10.88 to -13.41 dB. drv_n swung only from 0.30 to 0.97 V. The falling edge was the slow one, because
  each driver's nMOS was 2.5 times narrower than its pMOS.

Attempt 1, stronger drivers
  Driver nMOS 1.5 times wider gave -12.28 dB, with drv_n now reaching 0.07 V but only 0.81 V on the rise.
  Widening the drivers' pMOS as well gave -12.70 dB, because lo_x then swung 0.14 to 0.92 V. The last
  chain stage could not drive the larger load.

Attempt 2, stronger end of the chain
  The fifth chain stage 1.5 times larger gave -11.67 dB. The switch step (mixer nodes against the baseband
  port) read -9.1 dB against -3.9 dB for an ideal square, so the mixer-node pole was the larger loss. Switches
  of 32 and 80 um with Ccn and Ccp scaled to keep k gave -11.11 dB, and the fourth stage 1.4 times larger
  gave -10.85 dB. A 120 um pair gave -10.98 dB and a 144 um pair -11.11 dB, because the larger input
  capacitance loads the mixer nodes as much as the gm gains.

Attempt 3, drivers at a pMOS to nMOS ratio of 2
  Driver nMOS of 14 and 32 um gave -10.30 dB, with drv_n from 0.10 to 0.91 V and 19.1 mW at tt. A still
  larger fifth stage and driver pMOS gave -10.13 dB but put tt near 20 mW, so it was not taken. After three
  attempts the -10 dB aim on the schematic with estimates is missed by 0.3 dB. The drawn core, extracted,
  gave -10.08 dB at slow_hot with this LO path, because the estimates were larger than the extracted
  wiring. The specification's -12 dB after extraction is the row that gates. The drivers do not reach
  within 10 % of the rails at slow_hot (the mixer bench prints their swing).

Chain stages under 60 deg of phase margin
  The loop bench, which now breaks every stage, read 43 deg for the first chain stage and 54 to 60 deg for
  stages 4 and 5 at tt (``signoff sim signoff/cutring.toml lo_in_loop --corner tt --samples 0``). Raising
  each stage's feedback time constant to 1.4 ns (2.1 ns in stage 1) made it worse, 42 to 54 deg. Halving it
  to 0.35 ns, with the offset devices doubled so that the offset voltage holds, gave 64 deg or more at every
  corner, and 66.7 deg least in the sign-off run whose results the README lists.

Half offset in the last two stages
  Keeping the offset devices of stages 4 and 5 at their old size, which halves their offset voltage with the
  smaller resistor, cost 1.7 dB at slow_hot on the extracted core (-12.82 dB). Both stages have the full
  offset again. The wider offset devices and lower resistors still cost about 1 dB at slow_hot against the
  first chain (-11.1 against -10.1 dB, extracted core simulated finger by finger), which the specification's limit carries.

pMOS gates over the oxide limit at wake
  The stress block bench read 1.76 to 1.78 V across the pMOS switches' gate oxide at fast_cold, against
  1.65 V, 0.5 ns after en rose. In sleep gp is parked at vdd while drv_p rests low, so Ccp holds a whole
  supply, and the first rising edge of drv_p lifts gp to about 2.4 V. A small pMOS from gp to vdd, gate on
  vdd, now clamps gp near vdd plus a threshold. It is off in operation, where gp stays below vdd.

gp clamp over its own oxide limit
  The stress bench did not read the clamp. Read at last, its gate on vdd saw 1.80 V across the oxide in
  steady state at fast_cold (1.75 V at fast_hot), because gp swings down to -0.49 V there once vbn and vbp
  reach past the thresholds, and xmp2 read 1.652 V at wake with the chain of the gain-margin work
  (``signoff sim benches/blocks.toml stress --corner fast_cold,fast_hot``, schematic). With the old biases the
  clamp stood near 1.67 V. The clamp's gate now sits 0.24 V under vdd once the tail mirror runs (a 2.4 kohm
  rppd from vdd and a one-finger sink on vtail). Without a capacitor on that node the clamp's overlap lifted
  its gate at the wake edge and xmp2 read 1.660 V, so 0.49 pF to vdd holds it. A 16 um clamp left xmp2 at
  1.631 V and 20 um at 1.620 V. The clamp is 20 um, and every device reads 1.62 V or less.

Quad fingers of 4 um
  Switches drawn with 4 um fingers overran the fixed rows of the layout script and shorted bbp to bbn. The
  switches keep 3 um fingers, 11 for the nMOS (33 um) and 27 for the pMOS (81 um).

Extracted core lost its net names
  A clamp added to the schematic but not yet to the layout left the extraction without a match, and the
  extracted netlist then carried generated names, so the mixer bench found no v(xdut.xcore.bgp). The layout
  and schematic are changed together, and every bench that probes the core fails when a net is missing.

Switch thresholds read by device name
  The mixer bench read each switch's threshold from the kit model by its schematic name, which the extracted
  core renumbers. The bench now reads them from two replicas of the switches, biased from copies of vcm,
  vbn and vbp.

CI far over its time with the extracted core
  Magic writes every finger of the core as a device of its own (243 instead of 23). Simulated so, one mixer
  run took about 15 minutes of CPU instead of about one, and a whole sign-off run would have taken hours. The
  benches now simulate the extraction with each set of parallel fingers merged back into one kit device
  with ng fingers and Magic's total junction areas, keeping every wiring capacitor (layout/merge.py, make
  extract, given to signoff as the core's extracted netlist). The merged netlist reads more gain than the
  finger-by-finger one: -5.83 against -6.89 dB at tt, and -8.45 dB in the sign-off run at slow_hot
  against -11.12 dB from the finger-by-finger run (mixer bench, extracted core, the latter with a 2 um gp
  clamp in place of 10 um). signoff's notes give up
  to 20 % more gate capacitance for devices simulated finger by finger, which is where we place most of the
  difference. It was not traced further.

Model wake node of two equal poles
  The first model woke through two equal poles in cascade from en. The transistors' envelope at tt waits
  about 7 ns (the LO chain and bias starting) and then rises in about 2 ns with a small overshoot, and the
  best cascade missed it by 0.41 of the settled level. The wake node is now one pole whose level turns the
  gain on through a smooth threshold, which misses by 0.05 at tt and 0.14 at worst (slow_hot).

Rapp curve with a fixed smoothness
  With the Rapp smoothness held at 2 the curve has no third-order term, so the model's two-tone products
  grew at 5 dB for each dB of input and gave no intercept to speak of. A third core level (+1 dBm) now fits
  the smoothness, which comes out at 1.2 to 1.3 at every corner.

Envelopes compared on different periods
  The model bench first masked each envelope where its own settled response was small, so the model's and
  the transistors' envelopes were read on different LO periods and the comparison refused to run. Both are
  now read on the periods where the transistors' settled response is large enough.

Chain stage 1 under 60 deg with a cold, high supply
  At ss, -20 C and 1.32 V, a crossing of the specification's ranges that no locked corner covers, chain
  stage 1 read 55.9 deg of phase margin (59.4 deg at 1.2 V, and 58.8 deg for fs at 1.2 V). The offset
  reference's current grew with the supply while the diode stack that it subtracts still conducted little, so
  the chain drew 6.7 against 4.7 mA and stage 1's unity-gain frequency rose from 775 to 865 MHz. The reference
  now subtracts the whole stack current, and stage 1's feedback resistors are 25 um long (0.25 ns with its
  coupling cap) with its offset devices scaled to keep the offset voltage. The least margin over the nine
  crossings is now 64.9 deg, and that crossing is held as a row of its own.

LO path block bench out of date
  The lo_path block bench still loaded lo_x with replicas of the first drivers and switches, and its rule
  that lo_x reach within 10 % of each rail failed at 85 C and 1.08 V, including slow_hot, so the bench ended
  with an error where the macro's gain is -7.6 to -8.8 dB. It now takes the core itself as its load.

Gate biases spent the slow_hot swing on a dead zone
  The mixer bench read -11.98 dB at slow_hot on the folded view, and the core bench -12.27 dB (``signoff sim
  signoff/cutring.toml mixer --corner slow_hot --samples 0``, extracted core). The replicas that make vbn and
  vbp were twenty switches wide at near-threshold density, so vbn - vbp stood 0.23 V under Vthn + |Vthp| of the
  switches, and for 19 % of each LO period neither pair conducted. Replicas of one switch (30 and 75 um) at
  above-threshold density, with resistor ends of 450 and 500 ohm that let vbn and vbp reach the rails at ss,
  gave -9.92 dB on the mixer and -10.28 dB on the core at slow_hot, -6.56 dB at tt and no loss at any corner.
  Replicas of two switches with the same ends gave -10.16 dB. The pessimistic bound (``make bound``) read
  -13.08 dB on the mixer and -13.36 dB on the core, against -16.95 and -17.21 dB before. This was the first of
  the attempts at 2 dB of margin on the signed view and -12 dB on the bound. The 20 mismatch samples at tt
  gave lo_ft_mismatch -20.2 dBc at worst (sample 20).

LO chain too slow at slow_hot
  With the switch gate biases at their replicas, the mixer bench read -9.96 dB at slow_hot, with lo_x
  from 0.20 to 0.88 V and the drivers at 58 and 68 % of the supply (extracted core, ``signoff sim
  signoff/cutring.toml mixer --corner slow_hot --samples 0``). The chain lost its swing in stages 1 to 3.
  Half as much offset again in every stage gave -9.84 dB and cost 0.8 mW at tt. Stages 4 and 5 1.5 times
  larger gave -10.15 dB, and the coupling caps at eight times the gate, with the rppd widened to keep
  0.35 ns, gave -15.1 dB. The whole chain 1.5 times larger gave -9.23 dB but 20.3 mW at tt. No offset at tt
  saved 2.3 mW there but lost 0.57 dB at tt. Stages 1 and 2 are now twice and stage 3 1.5 times the last
  cut, stages 4 and 5 1.15 times, every series nMOS on ena four or six times its stage's nMOS, and the
  offset reference leaves under 1 uA at tt against 2 uA. The same bench reads -8.99 dB at slow_hot (drivers
  at 76 and 88 %), -6.53 dB and 19.15 mW at tt, -6.63 dB at slow_cold, -5.94 dB at fast_cold and -7.09 dB at
  fast_hot, where the power rose from 23.1 and 23.4 to 25.2 and 25.4 mW. The core bench then read -9.32 dB
  at slow_hot and the bound -11.06 dB on the mixer and -11.36 dB on the core. This was the second attempt at
  the margin.

Zero-width en pulse before reset in Icarus
  A reset held low from time 0 gives Icarus no falling edge, so the first clock edge ran the en flop with its
  internal reset unknown and en went high for zero time. The testbenches now assert rst_n with a falling edge
  before the first clock edge. In the burst bench the en pin stays under 0.3 mV before wake.

d_cosim loaded once a process
  Icarus runs once in an ngspice process, so after ``reset`` the burst bench's reference run reloaded d_cosim
  with no ports and ran on. The sequencer and the fixture's step source now sit under ``.if`` on the
  ``sequenced`` parameter, which the reference run sets to 0.

d_cosim only warns
  A ``sim_args`` name without ``.vvp`` gave "Unable to open input file" and the run went on with the outputs
  stuck. The burst post script now reads the ngspice log and refuses the run on these messages.

Sequence testbench held one edge short
  The testbench's "held n edges" requests were first sampled on n-1 edges, so they missed the ready boundary.
  This showed when the planted fault did not fail held3_ready. The hold now covers n edges.

Synchroniser input listed as unconstrained
  OpenSTA listed request_sync[0]/D as unconstrained although a max delay from tx_on timed it, because a max
  delay from an input with no launch clock does not constrain its endpoint. tx_on and rst_n now have a zero
  input delay on clk beside the max delay and the hold false path.

No per-corner worst slack in OpenSTA
  This OpenSTA refuses ``report_worst_slack -corner``. The timing bench runs one session per corner with that
  corner's Liberty alone and reads report_checks.

Sequencer core under 100 um after snapping
  A core asked for as 20 to 120 um snapped to 99.84 x 94.5 um on the 3.78 um rows, under the 100 um that IHP's
  power ring wants. The die is now 145 um with the core from 20 to 125 um, which snaps to 104.64 x 102.06 um.

Empty route report
  The detailed router's report is empty when routing is clean, so it cannot carry the count. The count comes
  from the last "Number of violations" line of the route log and is checked against the report's entries.

Two Liberty revisions
  The kit's standard-cell Liberty (0.1.4) is later than the flow platform's copy (0.1.3). The flow and the
  timing bench both read the kit's files.

LO path edges timed at 20 and 80 %
  With the core as its load the lo_path bench's 20 % level lay under lo_x's lowest point at slow_hot and
  -6 dBm (0.233 V on the schematic core), so the rise-time measure failed and voided the run. The edges are
  now timed between 30 and 70 % of the supply, the levels past which each driver's output lies within about
  1 % of its rail (a DC sweep into the extracted core at every corner and crossing).

Duty past 50 +/- 3 % at sf, 85 C and 1.08 V
  lo_x's duty reads 53.9 and 54.3 % at +3 and -6 dBm at that crossing, against the bench's 50 +/- 3 %, and was
  53.1 and 53.5 % before stage 1's change. No specification row is missed there (the core with its LO path
  gives -8.20 dB), so the bench's window test fails and the miss is listed in doc/crossed_corners.rst. Centring
  the chain's trip point by about 1 % would bring both skewed corners inside. It was not tried.

Schematic devices slower than extracted ones
  The kit's MOS model takes pre_layout=1 unless told otherwise, which widens the gate overlap of schematic
  devices, while the extracted devices carry pre_layout=0. lo_x at slow_hot swung 0.210 to 0.870 V on the
  schematic core against 0.174 to 0.900 V extracted, and a schematic with pre_layout=0 gave 0.178 to 0.900 V.
  This is where we now place most of the schematic's lower gain against the merged extraction (the mixer
  bench at slow_hot reads -9.59 dB on the schematic and -8.64 dB extracted). It was not traced device by device.

Model commutation from the LO path's gain
  The model's tanh slope first came from the LO path's small-signal gain at 5.8 GHz. After stage 1's change
  that gain fell to about 6 at tt, and the model then lost 1.6 dB from +3 to -6 dBm of LO where the
  transistors lose 0.03 dB. Matching the fundamental of lo_x, and then of the switches' driver output, at
  -10 dBm did little better (2.3 dB against 0.34 dB at slow_hot), and a second tanh stage in cascade could not
  be fitted, because the family is sharpest at a middle value of its second drive. The gain does not follow
  the drive's fundamental, since the quad needs only enough overdrive to switch. The slope now comes from the
  whole macro's own loss of gain from +3 to -6 dBm in a steady-state run, so the model's gain at -6 dBm is a
  fit and its gain at +3 dBm is still a prediction from the core.

Bench reference at twice its current
  The model's port run fed each of its two macros from a 100 uA copy of the bench reference in place of
  50 uA, so the buffer's output impedance was read at twice its tail current. The reference is 50 uA.

LO common mode at the RF output
-------------------------------

The bench's load floats for common mode, so the LO common mode at rfp and rfn (lo_cm_out_dbc, against the
differential USB at the pins) was not seen by lo_ft. It read +6.1 dB at tt and +8.5 dB at slow_hot on the
signed view before the gain-margin work, and +2.9 to +5.7 dB after it. The project's own row holds it to
-10 dBc at every corner. The attempts below were run on copies of the mixer bench's netlist with the
extracted core (``signoff sim signoff/cutring.toml mixer --samples 0`` at each corner, the new devices added to
the copy as kit devices), and the row stays pending after them.

Attempt 1, neutralising capacitors at the output
  Capacitors of about 20 fF from drv_n, drv_p or gn to rfp and rfn gave +1.7 dBc at tt and +8.8 dBc at
  slow_hot, and cost 2.3 dB of gain at slow_hot (before the gate-bias change). The output common mode lags
  gn by 140 deg at tt and 165 deg at slow_hot, and its size against gn differs by 35 % between them, because
  the mixer node's own pole shapes it. A fixed network from an LO node cannot follow that.

Attempt 2, neutralising capacitors at the mixer nodes
  30 fF from lo_x, which is in opposite phase to the gates but one driver delay early, into mxp and mxn gave
  +3.6 dBc at tt and +7.8 dBc at slow_hot, and the extra load on lo_x cost 1.9 dB at slow_hot.

Attempt 3, feedforward from each mixer node to its own output
  A 150 ohm rppd and a 2 pF cap_cmim from mxp to rfp and from mxn to rfn add the mixer node's common mode to
  the output with the sign opposite to the pair's. On the copies with the gate biases and chain of this
  work, and with Crf at 2.7 pF, it read -27.8, -21.3, -15.7, -24.4 and -17.5 dBc at tt, slow_hot,
  slow_cold, fast_cold and fast_hot, and the gain moved by less than 0.3 dB. The drawn version read -25.1
  and -19.8 dBc at tt and slow_hot. The pair is crossed, so the two feedforward paths close a positive
  differential loop through it, which the switches damp only while they conduct. With the LO absent and
  en high, the macro oscillated at about 150 MHz at slow_cold into the 100 ohm load, 92 mV at the output,
  and at 0.5 to 0.75 GHz with the output open at slow_cold, tt and fast_cold. A 0.5 pF block kept the
  loaded case stable, but the output open still oscillated at slow_cold even with 0.3 pF, and with 0.5 pF
  the common mode read only -13.7 dBc at tt and -10.0 dBc at slow_hot. The feedforward was not taken. The
  best figure stays that of the design without it.

Burst run stopped at its start at slow_cold
  In the .ci/run of commit ee18d9f the burst bench's sequenced run at slow_cold stopped 1.25 fs after its
  start with the time step too small on the bench reference's supply (vdd_refo), while the iref pin sat open
  at that supply in sleep. signoff counted the run as giving no value, so function and wakeup errored there.
  The other corners and the reference run were unaffected. Neither method=trap nor rshunt=1e12 let it start,
  and ten times the default gmin (1e-11 S) did. The burst deck now sets it, and the bench then read -6.39 dB
  and a wake-up of 37 ns at slow_cold (``signoff sim signoff/cutring.toml burst``, every corner).

Views and supply
----------------

Merged extraction read 3 dB of gain that the layout does not have
  Every extracted bench simulated the core with each set of Magic's fingers merged into one device with ng
  fingers. The kit's model gives such a device the outer gate fringe of one finger (cfrw / ng), while Magic's
  netlist carries one fringe a finger, so the merged netlist dropped (ng - 1) fringes a device. Only Cgs and Cgd
  moved (the nMOS switch's Cgd 12.7 against 18.6 fF, the pair's 27.2 against 45.6 fF). At slow_hot the core
  bench read -8.96 dB on the merged netlist and -12.01 dB on signoff's own finger-by-finger netlist, and the
  mixer bench read -8.64 against -11.72 dB. Each finger set is now written as m copies of one finger
  (layout/fold.py, make extract), which keeps a fringe on every finger. The core bench reads -7.0966 dB at tt
  and -12.014 dB at slow_hot on it, against -7.0966 and -12.0135 dB on the finger netlist
  (``signoff sim`` of the core bench at both corners on each netlist). The view bench holds that agreement
  in every sign-off run.

RF card on the decoupling stopped the wake run
  The chain's and the input stage's decoupling first took the kit's RF card (rfmode=1), whose channel is
  non-quasi-static. The model bench's macro run, which starts asleep and wakes the macro, then stopped at
  slow_cold 9 fs after its start with a time step too small on the bench reference's supply (``make
  model-params``). The same deck ran with the standard card. Every decoupling device now takes the standard
  card, as the drawn core's extracted devices do.

Input-stage slip no longer caught cleanly
  The planted slip in the LO input stage's feedback resistors (tests/faults/lo_in_feedback_short.patch) was
  caught by the gain row at slow_hot. With the decoupling and the supply straps in, the patched macro still
  reads -35.4 dB at slow_hot, but at slow_cold its gain moves by 0.0575 dB between the mixer bench's two
  windows, so the bench refuses the run as unsettled and signoff counts the row as unmeasured there, which is
  no catch (``.ci/run`` on a clean clone of commit cfacf4e). The fault stays as it is, listed in
  signoff/pending as a miss. It was not traced which of the changes slowed the patched macro's settling.
