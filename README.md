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

The core (the two drivers, both gate-coupling networks, the switch quad, the RF coupling and the buffer pair
with its tail and loads) is drawn by layout/core.py, and every bench simulates its extracted netlist.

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

The figures below come from one run of `.ci/run` on a clean clone of commit ec9433c, which ran
`signoff run` on signoff/cutring.toml, signoff/cutring_core.toml and signoff/cutring_schematic.toml. The core is
drawn, and every bench of the first two simulates its extracted netlist (Magic's capacitance extraction with
parallel fingers merged, see doc/design.rst), with the other four blocks from their schematics. All three runs
ended `SIGNOFF PASS`, and .ci/run took 18.6 minutes on 8 cores (116 CPU minutes). doc/datasheet.md gives
every row with its limit, minimum, typical and maximum in one table per view (extracted core, schematic,
model, sequencer), written by doc/datasheet.py from the same run.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| function_tt, function: gain from sleep through wake-up (burst) | at least -12 dB | -5.90 | -5.69 | -8.64 | -5.38 | -6.58 |
| gain: USB conversion gain (mixer) | at least -12 dB | -5.89 | -5.68 | -8.64 | -5.37 | -6.57 |
| gain_stretch (stretch, gates nothing) | at least -8 dB | met | met | missed | met | met |
| gain_low_lo: gain at -6 dBm LO less gain at +3 dBm (lodrive) | -1 to +1 dB | | -0.011 | | | |
| op1db: output 1 dB compression (compression) | at least -17 dBm | -10.94 | -11.35 | -13.64 | -10.57 | -10.89 |
| lo_ft: LO feedthrough (mixer) | at most -20 dBc | -45.6 | -43.8 | -42.3 | -48.2 | -46.4 |
| lo_ft_mismatch: worst of 20 fixed seeds (mixer) | at most -15 dBc | -19.8 (sample 10) | | | | |
| lo_ft_stretch (stretch, gates nothing) | at most -30 dBc | met | met | met | met | met |
| power: active power (mixer) | at most 20 mW | 17.39 | | | | |
| pd_current: power-down current (sleep) | at most 10 uA | | | | | 4.28 |
| wakeup: en to gain within 1 dB of settled (burst, en from cutring_ctrl) | at most 150 ns | 28 | 34 | 33 | 27 | 26 |
| lo_in_stability: least phase margin of the six LO stages (lo_in_loop) | at least 60 deg | 77.0 | 71.4 | 80.0 | 77.9 | 78.7 |
| lo_in_stability_cold_high_supply: the same at ss, -20 C and 1.32 V | at least 60 deg | | 64.9 | | | |
| lo_in_startup: supply ramp to every LO stage running (lo_in_start) | at most 150 ns | 23.9 | 17.9 | 18.3 | 5.4 | 5.4 |
| model_gain: Verilog-A model against the transistors (model) | at most 1 dB | 0.01 | 0.01 | 0.09 | 0.05 | 0.04 |
| cutring_core gain: the drawn core alone (core) | at least -12 dB | -5.98 | -5.89 | -8.96 | -5.45 | -6.65 |
| schematic gain: every block from its schematic (cutring_schematic, mixer) | at least -12 dB | -6.17 | -6.14 | -9.59 | -5.54 | -6.74 |

Units are those of the limit. The 20 mismatch seeds are run at tt, where the feedthrough spans -39.7 to
-19.8 dBc. The wake sequencer's rows, run once with no corner, are met: ctrl_sim finds 0 failures and 0 unknown
outputs, and ready rises 58.6 ns or more after the model's output is within 1 dB of settled (least over the five
fitted cards); ctrl_flow reads 12.12 ns of setup slack, 0.127 ns of hold slack and 0 route violations. The
drawn core is DRC clean and matches its schematic, it measures 71.2 x 143.8 um (10235 um2), and all four planted
faults are caught (iref switch phase by pd_current, a feedback slip in the LO input stage by gain, a quad stub by
lvs, ready one cycle early by logic_bench). signoff/pending held no specification row in that run. It now holds
the drawn core's two supply rows (supply_ratio and supply_ir), which the core misses until its supply network is
redrawn (doc/benches.rst, Supply network).

Over the 20 fixed seeds at slow_hot (`make mismatch`, doc/mismatch_slow_hot.rst, extracted core, recorded before
the LO chain's stage 1 was changed) the gain spans -9.09 to -8.15 dB and the feedthrough -40.9 to -23.6 dBc.

The plots in doc/ (spectrum.png, compression.png and wakeup.png at tt) are drawn from the same run by
`python3 doc/plots.py --runs build/signoff/cutring`, doc/ft_mismatch.png by doc/datasheet.py, gain_vs_lo.png
and burst_spectrum.png by `make records` on the model, and doc/core_layout.png by `make layout-png`.

The mixer bench also prints the figures behind the design review's findings (same run, extracted core):

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| power_mw (all branches) | 17.39 | 14.97 | 14.67 | 21.95 | 22.26 |
| power_rf_mw / power_lo_mw | 8.42 / 7.43 | 7.52 / 6.37 | 7.50 / 5.91 | 9.38 / 10.49 | 9.30 / 10.68 |
| drv_n_swing_pct / drv_p_swing_pct | 96 / 100 | 90 / 98 | 74 / 84 | 99 / 101 | 98 / 100 |
| overdrive_n_mv / overdrive_p_mv | 386 / 397 | 313 / 303 | 226 / 233 | 478 / 489 | 448 / 469 |
| bb_ft_dbc | -25.8 | -24.9 | -25.8 | -26.4 | -26.0 |
| rin_bb_ohm | 100.0 | 107.3 | 96.8 | 91.8 | 92.7 |
| lo_cm_gate_mv | 76.3 | 75.8 | 77.9 | 66.7 | 76.9 |
| cm_gain_pair | 0.70 | 0.88 | 0.72 | 0.64 | 0.57 |
| iref_ua / iref_v | 50.2 / 0.61 | 49.2 / 0.73 | 49.5 / 0.69 | 50.8 / 0.53 | 50.8 / 0.50 |

Active power is held at tt only. It reaches 22.3 mW at the fast corners, where the specification does not hold
it. The drivers swing 74 and 84 % of the supply at slow_hot, short of the 90 % aimed at (doc/failures.rst,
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
mixer at slow_hot over the 20 seeds) and `make settling`. Runs land in `build/`, which is never committed.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; cutring.sp joins them |
| rtl/ | the wake sequencer cutring_ctrl in SystemVerilog (doc/sequencer.rst) |
| model/ | the Verilog-A model cutring.va and its fitted parameter cards in params/ (doc/model.rst) |
| layout/ | core.py draws cutring_core with klayout.db, png.py draws its picture |
| benches/ | ngspice decks of the specification rows, the shared fixture, the loop bench's command, the supply network check of the drawn core (supply.py with its branch table supply.toml), the model bench (model.py with its decks in model/), the sequencer's testbenches in ctrl/ with their command ctrl_sim.py, the flow's timing bench ctrl_flow.py, the model records (records.py), block benches in blocks/ and the crossed corners (crossed.toml) |
| benches/post/ | the tone code and the scripts that turn waveforms and the extraction into figures |
| flow/ | the OpenROAD flow script of the wake sequencer, its configuration and its SDC |
| signoff/ | the configurations, the locked rows and the pending list |
| tests/ | tests of the measurement code with their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its generator, design notes, design review, design failures, bench notes, records and plots |
