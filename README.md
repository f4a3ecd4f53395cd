# cutring

cutring is an up-conversion mixer macro for the transmit path of a 5.8 GHz ISM-band transceiver that sleeps most
of the time. It is a complementary ring mixer on IHP SG13G2 with sg13_lv MOS at 1.2 V. One single-ended LO drives
two nMOS and two pMOS switches. The nMOS pair passes the baseband straight on the positive LO phase and the pMOS
pair passes it crossed on the negative phase, so no balun is needed and both LO phases do work. A differential
common-source pair buffers the switched signal into an AC-coupled 100 ohm differential load.

```
                 en ──► bias ──► vbn, vbp, vbuf, vtail, ena, enb          iref ──► bias
                                   │
 lo ─► lo_in ─► lo_chain ─► lo_x ─►├─ drv_n ─ Ccn ─► gn (nMOS pair gates) ◄─ Rbn ◄─ vbn
  50 ohm   self-biased  gain stages └─ drv_p ─ Ccp ─► gp (pMOS pair gates) ◄─ Rbp ◄─ vbp
  rppd     inverter     NAND(en), taper                │
                                                       ▼
 bbp, bbn ─► bb (shunt rppd, Cbw to vss, vcm) ────► switch quad ─► mxp, mxn ─ Crf ─► pair + tail ─► rfp, rfn
                                                    (core)                      (rppd loads)
```

The core (the two drivers with their decoupling, both gate-coupling networks, the switch quad, the RF coupling
and the buffer pair with its tail and loads) is drawn by layout/core.py with a supply pin strap over each large
branch, and every bench simulates its extracted netlist.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.2 V, specified 1.08 to 1.32 V |
| vss | ground | |
| lo | input | single-ended LO, 5.8 GHz, -6 to +3 dBm from 50 ohm, terminated by 50 ohm rppd to vss |
| bbp, bbn | input | baseband, 100 ohm differential; their DC level is set inside, so the driver must be floating or AC-coupled |
| rfp, rfn | output | buffer drains on rppd loads, for an AC-coupled 100 ohm differential load |
| en | input | 1.2 V CMOS, high is active |
| iref | input | 50 uA sunk to vss from the chip's reference generator, open in sleep. The generator must hold 50 uA up to 0.73 V on the pin at 1.08 V (iref_v of the mixer bench, 0.50 V at fast_hot to 0.73 V at slow_cold) |

The wake sequencer cutring_ctrl (rtl/cutring_ctrl.sv) sits in the chip's logic and drives en. Its ports (clk, rst_n,
tx_on, en, ready) and timing are in doc/sequencer.rst.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 0704735, which ran `signoff run` on
signoff/cutring.toml, signoff/cutring_core.toml and signoff/cutring_schematic.toml. The core is drawn, and every
bench of the first two simulates its extracted netlist (Magic's capacitance extraction with each set of parallel
fingers written as m copies of one finger, doc/views.rst), with the other four blocks from their schematics.
cutring_schematic ended `SIGNOFF PASS`. cutring and cutring_core ended `SIGNOFF OPEN`, which means that all
that failed is on the pending list: the drawn core's own gain row at slow_hot and one planted fault (see below).
Nothing here is signed off until both read `SIGNOFF PASS`. doc/datasheet.md gives every row with its limit,
minimum, typical and maximum in one table per view (extracted core, schematic, model, sequencer), written by
doc/datasheet.py from the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| function_tt, function: gain from sleep through wake-up (burst) | at least -12 dB | -7.05 | -7.35 | -11.99 | -6.22 | -7.51 |
| gain: USB conversion gain (mixer) | at least -12 dB | -7.04 | -7.34 | -11.98 | -6.21 | -7.50 |
| gain_stretch (stretch, gates nothing) | at least -8 dB | met | met | missed | met | met |
| gain_low_lo: gain at -6 dBm LO less gain at +3 dBm (lodrive) | -1 to +1 dB | | -0.035 | | | |
| op1db: output 1 dB compression (compression) | at least -17 dBm | -11.43 | -12.75 | -14.58 | -10.74 | -11.04 |
| lo_ft: LO feedthrough (mixer) | at most -20 dBc | -43.1 | -41.8 | -41.1 | -45.6 | -44.0 |
| lo_ft_mismatch: worst of 20 fixed seeds (mixer) | at most -15 dBc | -19.4 (sample 20) | | | | |
| lo_ft_stretch (stretch, gates nothing) | at most -30 dBc | met | met | met | met | met |
| power: active power (mixer) | at most 20 mW | 18.02 | | | | |
| pd_current: power-down current (sleep) | at most 10 uA | | | | | 5.01 |
| wakeup: en to gain within 1 dB of settled (burst, en from cutring_ctrl) | at most 150 ns | 30 | 37 | 34 | 27 | 27 |
| lo_in_stability: least phase margin of the six LO stages (lo_in_loop) | at least 60 deg | 76.7 | 70.3 | 79.5 | 77.7 | 78.6 |
| lo_in_stability_cold_high_supply: the same at ss, -20 C and 1.32 V | at least 60 deg | | 62.7 | | | |
| lo_in_startup: supply ramp to every LO stage running (lo_in_start) | at most 150 ns | 24.4 | 17.9 | 18.2 | 5.4 | 5.4 |
| model_gain: Verilog-A model against the transistors (model) | at most 1 dB | 0.004 | 0.11 | 0.53 | 0.02 | 0.005 |
| package_gain: gain change with 1 nH and 0.1 ohm on each supply pin (package) | at most 0.5 dB | 0.016 | | 0.253 | | |
| package_lo_ft: LO feedthrough with that package (package) | at most -20 dBc | -42.5 | | -40.1 | | |
| cutring_core gain: the drawn core alone (core) | at least -12 dB | -7.13 | -7.53 | -12.27 (missed, pending) | -6.29 | -7.57 |
| cutring_core view_gain: folded against finger netlist (view) | at most 0.1 dB | 0.0001 | | 0.0004 | | |
| cutring_core supply_ratio: worst supply wire, via or contact against its current limit (supply) | at most 1 | 0.83 | 0.83 | 0.82 | 0.92 | 0.89 |
| cutring_core supply_ir: largest drop from a supply pin to a branch (supply) | at most 10 mV | 3.31 | 3.26 | 3.32 | 3.33 | 3.37 |
| schematic gain: every block from its schematic (cutring_schematic, mixer) | at least -12 dB | -6.17 | -6.14 | -9.59 | -5.54 | -6.74 |

Units are those of the limit. supply_ratio is held at fast_hot and printed at every corner. The 20 mismatch
seeds are run at tt, where the feedthrough spans -41.1 to -19.4 dBc. The wake sequencer's rows, run once with
no corner, are met: ctrl_sim finds 0 failures and 0 unknown outputs, and ctrl_flow reads 12.12 ns of setup
slack, 0.127 ns of hold slack and 0 route violations. The drawn core is DRC clean and matches its schematic,
and it measures 71.2 x 180.2 um (12827 um2) with its decoupling.

signoff/pending holds two items from this run:

- The drawn core's gain row reads -12.27 dB at slow_hot. The same layout gave -8.96 dB on the merged netlist that
  was signed off before (doc/failures.rst, Views and supply). The mixer and burst benches still meet -12 dB
  there, by 0.02 and 0.01 dB. Winning back the margin is the next work on the circuit.
- The planted slip in the LO input stage's feedback resistors is no longer caught cleanly. The patched macro
  reads -35.4 dB at slow_hot, but at slow_cold it has not settled in the mixer's two windows, which signoff
  counts as no catch. The other four planted faults are caught: iref switch phase by pd_current, a quad stub by
  lvs, the tail's supply strap cut to one via by supply_ratio, and ready one cycle early by logic_bench.

The honest view leaves little margin. The pessimistic bound (pre_layout=1 on the extracted devices, `make
bound`) reads -16.9 dB at slow_hot on the mixer, the routing's resistance (`make routed`) takes the mixer at
slow_hot to -12.07 dB, and the package bench reads -12.23 dB with the package at slow_hot. doc/views.rst gives
these runs.

.ci/run took 49.8 minutes on the 8 cores of this machine, and its benches about 280 CPU minutes. The same
machine ran the unchanged mixer bench of commit ad6d547 in 86 s against 41 to 43 s in that commit's own
sign-off run, so it runs about half as fast, and the 30 minutes aimed at were not shown here
(doc/benches.rst, CPU time).

Over the 20 fixed seeds at slow_hot (`make mismatch`, doc/mismatch_slow_hot.rst, recorded on the merged
extraction before the LO chain's stage 1 was changed, and not run again since) the gain spanned -9.09 to
-8.15 dB and the feedthrough -40.9 to -23.6 dBc.

The plots in doc/ (spectrum.png, compression.png and wakeup.png at tt) are drawn from the same run by
`python3 doc/plots.py --runs build/signoff/cutring`, doc/ft_mismatch.png by doc/datasheet.py, gain_vs_lo.png
and burst_spectrum.png by `make records` on the model (on the cards fitted before this view), and
doc/core_layout.png by `make layout-png`.

The mixer bench also prints the figures behind the design review's findings (same run, extracted core):

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| power_mw (all branches) | 18.02 | 15.22 | 14.69 | 23.04 | 23.30 |
| power_rf_mw / power_lo_mw | 8.42 / 8.05 | 7.52 / 6.63 | 7.51 / 5.92 | 9.38 / 11.58 | 9.30 / 11.72 |
| drv_n_swing_pct / drv_p_swing_pct | 93 / 99 | 79 / 91 | 60 / 70 | 99 / 102 | 98 / 101 |
| overdrive_n_mv / overdrive_p_mv | 358 / 385 | 248 / 265 | 146 / 165 | 468 / 485 | 436 / 464 |
| bb_ft_dbc | -21.3 | -20.2 | -13.5 | -22.7 | -22.0 |
| rin_bb_ohm | 95.7 | 102.9 | 97.8 | 87.9 | 88.9 |
| lo_cm_gate_mv | 92.9 | 84.0 | 70.8 | 83.6 | 96.4 |
| cm_gain_pair | 0.77 | 0.93 | 0.75 | 0.72 | 0.63 |
| iref_ua / iref_v | 50.2 / 0.61 | 49.2 / 0.73 | 49.5 / 0.69 | 50.8 / 0.53 | 50.8 / 0.50 |

Active power is held at tt only. It reaches 23.3 mW at the fast corners, where the specification does not hold
it. The drivers swing 60 and 70 % of the supply at slow_hot, short of the 90 % aimed at (doc/failures.rst,
Margin for extraction).

## Tools

The project needs these on the machine: ngspice (45) with d_cosim and its Icarus library, Icarus Verilog (13),
OpenVAF, KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys, OpenROAD and OpenSTA, GNU make, Python 3 with numpy and scipy, and `signoff`, the sign-off command
installed on the machine (`signoff help`). signoff supplies the kit's models and the corners, extracts the drawn core and checks its DRC
and LVS, runs every bench at every corner with the fixed-seed mismatch run, and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`.

## Set-up and use

```
make mixer          # main job: set-up, the core's GDS, and the mixer bench at tt
make test           # tests: set-up with pytest and matplotlib, the GDS, the sequencer for the burst
                    # bench, the tone code's tests, then signoff run on each configuration in signoff/
```

`make bench BENCH=burst CORNER=slow_cold` runs one bench at one corner, `make supply-mesh` writes the core's
extraction with its drawn supply routing as a resistor mesh (doc/benches.rst), `make blocks` the block benches,
`make crossed` each block's shortest bench at nine crossings of the specification's ranges
(doc/crossed_corners.rst), `make layout-png` redraws doc/core_layout.png, and `make flow` takes the wake
sequencer through the stock OpenROAD flow into build/flow (doc/sequencer_flow.rst). The model has three
targets: `make model` compiles model/cutring.va with OpenVAF, `make model-params` runs the model bench at every
corner and writes the fitted cards to model/params, and `make records` runs the long records on the model into
doc/records.rst. `make datasheet` writes doc/datasheet.md from the sign-off run that `make test` leaves in
build/signoff. The other records that CI does not run are `make coupling` (LO coupling to each half, read from
the extracted core), `make coupling_sweep` (lo_ft against a one-sided coupling capacitor), `make mismatch` (the
mixer at slow_hot over the 20 seeds), `make settling`, `make bound` (the mixer and core benches on the pessimistic bound outside a sign-off run, doc/views.rst) and
`make routed` (the mixer with the supply routing's resistance, doc/views.rst). Runs land in `build/`, which is
never committed.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; cutring.sp joins them |
| rtl/ | the wake sequencer cutring_ctrl in SystemVerilog (doc/sequencer.rst) |
| model/ | the Verilog-A model cutring.va and its fitted parameter cards in params/ (doc/model.rst) |
| layout/ | core.py draws cutring_core with klayout.db, png.py draws its picture, fold.py writes the extraction with each finger set as m copies of one finger |
| benches/ | ngspice decks of the specification rows, the shared fixture, the loop bench's command, the supply network check of the drawn core (supply.py with its branch table supply.toml), the view bench (view.py), the package bench, the model bench (model.py with its decks in model/), the sequencer's testbenches in ctrl/ with their command ctrl_sim.py, the flow's timing bench ctrl_flow.py, the model records (records.py), block benches in blocks/, the crossed corners (crossed.toml) and the configuration of make routed |
| benches/post/ | the tone code and the scripts that turn waveforms and the extraction into figures |
| flow/ | the OpenROAD flow script of the wake sequencer, its configuration and its SDC |
| signoff/ | the configurations (cutring_bound.toml holds the pessimistic bound), the locked rows and the pending list |
| tests/ | tests of the measurement code with their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its generator, design notes, design review, design failures, bench notes, records and plots |
