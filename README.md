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

The figures below come from one run of `.ci/run` on a clean clone of commit aaacbc8, which ran `signoff run` on
signoff/cutring.toml, signoff/cutring_bound.toml, signoff/cutring_core.toml and signoff/cutring_schematic.toml.
The core is drawn, and every bench of cutring, cutring_bound and cutring_core simulates its extracted netlist
(Magic's capacitance extraction with each set of parallel fingers written as m copies of one finger,
doc/views.rst; cutring_bound with pre_layout=1 on every MOS of the core), with the other four blocks from their
schematics. cutring_bound, cutring_core and cutring_schematic ended `SIGNOFF PASS`. cutring ended
`SIGNOFF OPEN`, which means that all that failed is on the pending list: the project's own row on the LO common
mode at the RF output (see below). Nothing here is signed off until every configuration reads `SIGNOFF PASS`.
doc/datasheet.md gives every row with its limit, minimum, typical and maximum in one table per view (extracted
core, schematic, pessimistic bound, model, sequencer), and the drive, common mode, spurs and power at every
corner, written by doc/datasheet.py from the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| function_tt, function: gain from sleep through wake-up (burst) | at least -12 dB | -6.27 | -6.39 | -8.73 | -5.67 | -6.82 |
| gain: USB conversion gain (mixer) | at least -12 dB | -6.26 | -6.38 | -8.72 | -5.66 | -6.81 |
| gain_margin: the same, 2 dB inside the specification (mixer, project's own) | at least -10 dB | met | met | met | met | met |
| gain_stretch (stretch, gates nothing) | at least -8 dB | met | met | missed | met | met |
| gain_low_lo: gain at -6 dBm LO less gain at +3 dBm (lodrive) | -1 to +1 dB |  | -0.002 |  |  |  |
| op1db: output 1 dB compression (compression) | at least -17 dBm | -10.92 | -11.66 | -12.92 | -10.54 | -10.77 |
| lo_ft: LO feedthrough (mixer) | at most -20 dBc | -47.1 | -44.1 | -44.5 | -49.3 | -48.1 |
| lo_ft_mismatch: worst of 20 fixed seeds (mixer) | at most -15 dBc | -20.3 (sample 1) | | | | |
| lo_ft_stretch (stretch, gates nothing) | at most -30 dBc | met | met | met | met | met |
| lo_cm_out: LO common mode at rfp and rfn against the USB (mixer, project's own, pending) | at most -10 dBc | +2.6 | +5.3 | +5.2 | +0.4 | +1.3 |
| power: active power (mixer) | at most 20 mW | 19.35 |  |  |  |  |
| pd_current: power-down current (sleep) | at most 10 uA |  |  |  |  | 5.69 |
| wakeup: en to gain within 1 dB of settled (burst, en from cutring_ctrl) | at most 150 ns | 33 | 37 | 37 | 30 | 30 |
| lo_in_stability: least phase margin of the six LO stages (lo_in_loop) | at least 60 deg | 76.0 | 70.8 | 75.3 | 72.2 | 74.0 |
| lo_in_stability_cold_high_supply: the same at ss, -20 C and 1.32 V | at least 60 deg | | 68.1 | | | |
| lo_in_startup: supply ramp to every LO stage running (lo_in_start) | at most 150 ns | 32.7 | 19.4 | 19.8 | 5.4 | 5.5 |
| model_gain: Verilog-A model against the transistors (model) | at most 1 dB | 0.003 | 0.006 | 0.061 | 0.047 | 0.030 |
| package_gain: gain change with 1 nH and 0.1 ohm on each supply pin (package) | at most 0.5 dB | 0.017 |  | 0.062 |  |  |
| package_gain_margin: gain with that package (package, project's own) | at least -10 dB | -6.27 |  | -8.78 |  |  |
| package_lo_ft: LO feedthrough with that package (package) | at most -20 dBc | -46.6 |  | -43.9 |  |  |
| cutring_core gain: the drawn core alone (core) | at least -12 dB | -6.35 | -6.59 | -9.05 | -5.73 | -6.89 |
| cutring_core gain_margin: the same (core, project's own) | at least -10 dB | met | met | met | met | met |
| cutring_core view_gain: folded against finger netlist (view) | at most 0.1 dB | 0.0000 |  | 0.0001 |  |  |
| cutring_core supply_ratio: worst supply wire, via or contact against its current limit (supply) | at most 1 |  |  |  |  | 0.92 |
| cutring_core supply_ir: largest drop from a supply pin to a branch (supply) | at most 10 mV | 3.32 | 3.26 | 3.32 | 3.32 | 3.37 |
| cutring_bound bound_gain: mixer on the pessimistic bound (mixer, project's own) | at least -12 dB |  |  | -10.83 |  |  |
| cutring_bound bound_core_gain: core bench on the bound (core, project's own) | at least -12 dB |  |  | -11.12 |  |  |
| schematic gain: every block from its schematic (cutring_schematic, mixer) | at least -12 dB | -5.53 | -5.42 | -7.58 | -5.08 | -6.18 |

Units are those of the limit. Rows marked project's own are not in the locked specification, and each gates CI
once met. supply_ratio is held at fast_hot, and the bound at slow_hot only. The 20
mismatch seeds are run at tt, where the feedthrough spans -48.2 to -20.3 dBc. The wake sequencer's rows, run
once with no corner, are met: ctrl_sim finds 0 failures and 0 unknown outputs, and ctrl_flow reads 12.12 ns of
setup slack, 0.127 ns of hold slack and 0 route violations. The drawn core is DRC clean and matches its
schematic, and it measures 71.2 x 185.2 um (13186 um2) with its decoupling. All five planted faults are caught:
the iref switch phase by pd_current, the LO input stage's short feedback resistors by gain, ready one cycle early
by logic_bench, a quad stub by lvs and the tail's supply strap cut to one via by supply_ratio.

The gain margin comes from three changes (doc/design.rst, Switch gate biases and LO path). The switches' gate
biases now come from replicas of one switch at above-threshold density, so vbn - vbp reaches the thresholds and
runs into the rails at ss, which closed a dead zone of 19 % of the LO period at slow_hot. The LO chain is sized
for its edge rate at slow_hot within the power at tt. The baseband shunts are 77 ohm, so the port stays within
10 % of 100 ohm with the overlapping switches. The gp clamp's gate now sits 0.24 V under vdd, because the deeper
gp swing put 1.8 V across the clamp's own oxide at fast_cold (gate stress block bench, doc/benches.rst).

signoff/pending holds one item from this run. The LO common mode at rfp and rfn stands above the differential
USB, from +0.4 dB at fast_cold to +5.3 dB at slow_cold, against the row's -10 dBc. Three attempts to cancel it are
recorded in doc/failures.rst (LO common mode at the RF output). The one that met it, a feedforward from each
mixer node to its own output, closed a positive differential loop through the crossed pair and made the macro
oscillate with the LO absent, so it was not taken. An integrator's balun of 0.5 dB and 5 deg turns the common
mode into the lo_balun_dbc of the table below, -14.0 dBc at worst.

.ci/run took 40.7 minutes on the 8 cores of this machine. The 30 minutes aimed at are not claimed here, and
doc/benches.rst, CPU time, gives the times of an earlier run.

Over the 20 fixed seeds at slow_hot (`make mismatch`, doc/mismatch_slow_hot.rst, recorded on the merged
extraction before the LO chain's stage 1 was changed, and not run again since) the gain spanned -9.09 to
-8.15 dB and the feedthrough -40.9 to -23.6 dBc.

The plots in doc/ (spectrum.png, compression.png and wakeup.png at tt) are drawn from the same run by
`python3 doc/plots.py --runs build/signoff/cutring`, doc/ft_mismatch.png by doc/datasheet.py, gain_vs_lo.png
and burst_spectrum.png by `make records` on the model (on cards fitted before the honest view, not run again),
and doc/core_layout.png by `make layout-png`.

The mixer bench also prints the figures behind the design review's findings (same run, extracted core):

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| power_mw (all branches) | 19.35 | 16.84 | 16.53 | 25.43 | 25.61 |
| power_rf_mw / power_lo_mw | 8.58 / 9.16 | 7.67 / 8.05 | 7.65 / 7.60 | 9.56 / 13.64 | 9.51 / 13.69 |
| drv_n_swing_pct / drv_p_swing_pct | 95 / 100 | 89 / 99 | 76 / 87 | 100 / 103 | 99 / 102 |
| overdrive_n_mv / overdrive_p_mv | 466 / 493 | 326 / 351 | 293 / 330 | 591 / 599 | 585 / 596 |
| dead_zone_pct / overlap_pct | 0.0 / 5.9 | 1.1 / 0.6 | 0.4 / 2.6 | 0.0 / 6.0 | 0.0 / 6.6 |
| bb_ft_dbc | -28.6 | -26.1 | -27.2 | -29.9 | -30.7 |
| rin_bb_ohm | 101.3 | 108.7 | 98.4 | 93.0 | 94.0 |
| lo_cm_gate_mv | 68.5 | 76.7 | 70.7 | 60.9 | 67.2 |
| cm_gain_pair | 0.76 | 0.92 | 0.75 | 0.72 | 0.63 |
| lo_cm_out_dbc / lo_balun_dbc | 2.6 / -16.8 | 5.3 / -14.0 | 5.2 / -14.2 | 0.4 / -18.9 | 1.3 / -18.0 |
| spur_2lo_minus_bb_dbc / spur_2lo_plus_bb_dbc | -30.7 / -30.9 | -34.9 / -35.2 | -32.2 / -32.5 | -30.2 / -30.3 | -33.1 / -33.4 |
| spur_3lo_minus_bb_dbc / spur_3lo_plus_bb_dbc | -15.8 / -16.1 | -18.3 / -18.7 | -20.0 / -20.4 | -13.1 / -13.3 | -14.0 / -14.2 |
| iref_ua / iref_v | 50.2 / 0.61 | 49.2 / 0.73 | 49.5 / 0.69 | 50.8 / 0.53 | 50.8 / 0.50 |

Active power is held at tt only. It reaches 25.6 mW at the fast corners, where the specification does not hold
it. The drivers swing 76 and 87 % of the supply at slow_hot, short of the 90 % aimed at, and the dead zone there
is 0.4 % of the period.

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
