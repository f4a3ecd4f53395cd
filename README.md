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

## Results

Every figure below is from the schematic (no layout is extracted yet) and from one run of
`signoff run signoff/cutring.toml`, made by `.ci/run` on a clean clone of commit 764f45d. The worst corner is
given, with the least and greatest over the corners where a row is held at more than one. The plots in doc/ are
drawn from the same run by `python3 doc/plots.py --runs build/signoff/cutring`.

| row | limit | worst | corner | range over corners | netlist |
|---|---|---|---|---|---|
| function_tt: gain from sleep through wake-up | at least -12 dB | -6.94 dB | tt | | schematic |
| function: gain from sleep through wake-up | at least -12 dB | -10.89 dB | slow_hot | -10.89 to -6.13 dB | schematic |
| gain: USB conversion gain | at least -12 dB | -10.88 dB | slow_hot | -10.88 to -6.12 dB | schematic |
| gain_stretch (stretch) | at least -8 dB | -10.88 dB, missed | slow_hot | -10.88 to -6.12 dB | schematic |
| gain_low_lo: gain at -6 dBm LO less gain at +3 dBm | -1 to +1 dB | -0.004 dB | slow_cold | | schematic |
| op1db: output 1 dB compression | at least -17 dBm | -14.90 dBm | slow_hot | -14.90 to -11.02 dBm | schematic |
| lo_ft: LO feedthrough | at most -20 dBc | -90.5 dBc | slow_cold | -120.8 to -90.5 dBc | schematic |
| lo_ft_mismatch: worst of 20 fixed seeds | at most -15 dBc | -19.1 dBc | tt, sample 12 | -43.9 to -19.1 dBc | schematic |
| lo_ft_stretch (stretch) | at most -30 dBc | -90.5 dBc | slow_cold | | schematic |
| power: active power | at most 20 mW | 16.40 mW | tt | | schematic |
| pd_current: power-down current | at most 10 uA | 3.72 uA | fast_hot | | schematic |
| wakeup: en to gain within 1 dB of settled | at most 150 ns | 34 ns | slow_cold | 29 to 34 ns | schematic |
| lo_in_stability: phase margin of the LO input stage | at least 60 deg | 79.4 deg | tt | 79.4 to 82.9 deg | schematic |
| lo_in_startup: supply ramp to the LO input stage running | at most 150 ns | 6.4 ns | slow_cold | 5.4 to 6.4 ns | schematic |
| model_gain | at most 1 dB | not measured | | | model not built |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | | not measured | | | sequencer not built |

The specification holds gain and lo_ft after extraction. The core is not drawn yet, so both are met on the
schematic only, and that stays open in `signoff/pending` with every other part not yet built (the model, the
sequencer, the layout, the planted faults and the datasheet). The run ended `SIGNOFF OPEN`, not signed off.

The mixer bench also prints the figures behind the design review's findings (same run):

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| power_mw (all branches) | 16.40 | 12.64 | 12.51 | 19.90 | 20.01 |
| power_rf_mw / power_lo_mw | 8.23 / 6.63 | 7.03 / 4.55 | 6.86 / 4.41 | 9.23 / 8.60 | 9.15 / 8.60 |
| rin_bb_ohm | 100.6 | 109.3 | 99.9 | 92.2 | 93.4 |
| lo_cm_gate_mv | 101.5 | 89.7 | 86.7 | 92.9 | 105.9 |
| cm_gain_pair | 0.68 | 0.84 | 0.68 | 0.65 | 0.57 |

The LO common mode at the buffer gates is 1.5 mV over the plan's 100 mV allowance at tt and 5.9 mV over at
fast_hot. The feedthrough rows it feeds are met with margin (-19.1 dBc worst against -15 dBc).

## Tools

The project needs these on the machine: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3
with numpy, and `signoff`, the sign-off command installed on the machine (`signoff help`). signoff supplies the
kit's models and the corners, runs every bench at every corner with the fixed-seed mismatch run, and holds each
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

## Set-up and use

```
make setup          # set-up for the main job (Python packages)
make setup-test     # set-up for the tests (adds pytest and matplotlib)
make mixer          # main job: the mixer bench at tt, printing its figures
make test           # the tests: tone code, then signoff run on each configuration in signoff/
```

`make bench BENCH=burst CORNER=slow_cold` runs one bench at one corner. `make blocks` runs the block benches.
Runs land in `build/signoff/`, which is never committed.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; cutring.sp joins them |
| benches/ | ngspice decks of the specification rows, the shared fixture, block benches in blocks/ |
| benches/post/ | the tone code and the scripts that turn waveforms into figures |
| signoff/ | the configuration, the locked rows and the pending list |
| tests/ | tests of the tone code, with their inputs in tests/cases/ |
| doc/ | design review, design failures, tone definitions, bench notes and plots |
