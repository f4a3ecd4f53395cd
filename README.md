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

RESULTS_TABLE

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
