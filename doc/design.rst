Design notes
============

The macro is five leaf blocks joined by cells/cutring.sp. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, rppd, cap_cmim). The core is drawn, and every bench of the macro simulates its extracted
netlist. The only other element is one plain capacitor, cwire_lo_x, an estimate of the route from the chain to
the drivers, which is not drawn.

Core
----

The two drivers drv_n and drv_p both take lo_x, so the nMOS and pMOS gates move in the same phase. Each drives
its gate pair through a cap_cmim of about four times the gate load (k near 0.8), and an rppd of about 1 kohm
returns each gate network to its bias (vbn or vbp), with time constants of about 0.9 and 1.9 ns. The switches
are 33 um (nMOS) and 81 um (pMOS), in 3 um fingers. The drivers' pMOS is twice their nMOS, not 2.5 times,
because the falling edge was the slow one at slow_hot. The buffer is a 96 um pair on a 7 mA tail with 125 ohm
rppd loads, coupled from the mixer nodes through 1.35 pF.

A 20 um pMOS from gp to vdd clamps the pMOS gate line at wake. In sleep gp is parked at vdd while drv_p rests
low, so Ccp holds a whole supply, and the first rising edge of drv_p would lift gp to about 2.4 V at fast_cold.
The clamp holds it near vdd plus a threshold and is off in operation. Its gate, clamp_g, sits 0.24 V under vdd
once the tail mirror runs: a 2.4 kohm rppd from vdd, a sink of one tail finger on vtail, and 0.49 pF to vdd
that holds it still while gp jumps. This is for the clamp's own oxide, because gp falls to about -0.5 V at
fast_cold and a gate on vdd then saw 1.8 V. In sleep the sink is off and the gate rests on vdd.

Drawn core
----------

layout/core.py draws cutring_core with klayout.db and the kit's PCells (``make layout``, GDS under build/,
picture in doc/core_layout.png by ``make layout-png``). The RF axis runs down the middle. From the top, the
drivers sit above Ccn, Rbn and Rbp, then Ccp, then the switch quad, the two Crf, the interdigitated pair with
its dummies, and the tail on the axis, with the loads at the outer edges. gn and gp come down the axis between
grounded Metal3 shields, and the gp clamp sits on the axis between the two pMOS switches. The nMOS switches form
one row and the pMOS switches the row below, each row a mirror pair about the axis, and the baseband buses
cross above and below the quad. clamp_g leaves the clamp's gate strap down the axis on Metal4, past its rppd
between the two Crf, to its cap_cmim, which lies on the axis over the pair and the tail with its bottom plate
on the loads' vdd pins. The sink sits on the axis under the tail's bottom tap and takes vtail from the tail's
gate line, so every LO net stays mirror-symmetric.

Above the drivers, five rows of pMOS capacitors decouple vddlo to vss (Supply decoupling, below). Each large
supply branch has a Metal4 pin strap right over it, joined to its sources or resistor heads by full via
arrays: the tail (vss), each load (vdd), the drivers' nMOS (vss) and pMOS (vddlo). The supply bench holds
that routing to the process specification's current densities (doc/benches.rst, Supply network).

Magic writes each finger as a device of its own. ``make extract`` writes each set of parallel fingers as m
copies of one finger with the junctions shared out evenly, keeps every wiring capacitor, and the benches
simulate that netlist. The view bench holds it to the finger-by-finger netlist in every sign-off run
(doc/views.rst).

Every LO net is mirror-symmetric against mxp and mxn, bgp and bgn, and rfp and rfn. Read from the extracted
core by ``make coupling``, the difference between the two halves' coupling is 0.000 fF for every LO net,
against 0.5 fF allowed. DRC and LVS are run by ``signoff run signoff/cutring_core.toml``.

LO path
-------

At ss and 1.08 V the thresholds of the two devices nearly fill the supply, so an inverter biased at mid-rail
has both devices near threshold and cannot carry 5.8 GHz. Every stage of the LO path is therefore a split-gate
inverter. Each gate is coupled from the stage input through its own cap_cmim and returned to the stage output
through its own rppd, so the stage slices at its input's mean and the duty stays at 49 to 50 % with no duty
loop. A small offset current through each rppd lifts the nMOS gate and lowers the pMOS gate, so both devices
conduct at the crossing. The offset comes from a reference that subtracts the current of a diode stack across
the supply, which makes the reference's current largest at ss (about 10 uA at slow_hot and 12 uA at
slow_cold), under 1 uA at tt and zero at ff.

Each chain stage's feedback resistor gives about 0.35 ns with its nMOS coupling cap, and stage 1's gives
0.25 ns. Each stage is a feedback amplifier, and its phase margin rose as that time constant fell, from 43 deg
at 0.7 ns to 64 deg or more at 0.35 ns (lo_in_loop bench). Stage 1 still fell to 56 deg with slow MOS at -20 C
and 1.32 V, a crossing that no locked corner covers, because the offset reference's current grew with the
supply. Its shorter feedback, with the reference now subtracting the whole diode-stack current, keeps every
stage above 64 deg at the nine crossings of doc/crossed_corners.rst.

The chain is sized for its edge rate at slow_hot, where the gain is shortest, rather than for its current at
tt. Stages 1 and 2 are twice and stage 3 1.5 times an earlier cut, stages 4 and 5 1.15 times, and each series
nMOS on ena is four to six times its stage's nMOS. The offset reference leaves under 1 uA of offset current at
tt against about 2 uA before, which pays for the larger stages there. The drivers then swing 76 and 88 % of the
supply at slow_hot against 58 and 68 %, for 19.15 mW at tt against 18.05 mW (mixer bench, extracted core,
before the clamp's gate bias added 0.2 mW; Design failures, LO chain too slow at slow_hot). The power at the fast corners rose to about 25.2 mW, where the specification does not hold it.

The input stage is such a stage with the 50 ohm termination and a pMOS header. Each of the five chain stages
has an nMOS on ena in series with its pull-down and a small pull-up on ena, so each stage is a NAND2 with ena
and the whole chain holds still in sleep. This departs from the plan's single NAND followed by plain
inverters, for the reason above.

Switch gate biases
------------------

The two pairs take the same LO phase, so the nMOS pair conducts while gn stands above vcm + Vthn and the pMOS
pair while gp stands below vcm - |Vthp|. Between the two neither pair conducts, and that dead zone wastes the
gate swing. Its width is Vthn + |Vthp| - (vbn - vbp) against the coupled swing, so vbn - vbp should reach the
two thresholds, with the body effect of a channel at vcm. The replicas that make vbn and vbp are therefore one
switch wide each and run well above threshold density, and their resistor ends (450 and 500 ohm) are low.
At ss the two thresholds fill the supply, so vbn and vbp then run into the rails, which is the most that the
swing allows within them. At tt and ff the replicas put vbn - vbp a little past the thresholds, so the pairs
overlap for a few percent of the period, which the port carries (93 to 109 ohm over the corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - vcm, vbn, vbp (V)
     - 0.60, 1.13, 0.07
     - 0.54, 1.07, 0.01
     - 0.54, 1.05, 0.03
     - 0.66, 1.21, 0.13
     - 0.66, 1.17, 0.17
   * - Active power (mW)
     - 19.35
     - 16.84
     - 16.53
     - 25.43
     - 25.61
   * - drv_n swing (% of vdd)
     - 95
     - 89
     - 76
     - 100
     - 99
   * - drv_p swing (% of vdd)
     - 100
     - 99
     - 87
     - 103
     - 102
   * - Least peak overdrive, nMOS (mV)
     - 466
     - 326
     - 293
     - 591
     - 585
   * - Least peak overdrive, pMOS (mV)
     - 493
     - 351
     - 330
     - 599
     - 596
   * - Dead zone (% of the LO period)
     - 0.0
     - 1.1
     - 0.4
     - 0.0
     - 0.0
   * - Overlap (% of the LO period)
     - 5.9
     - 0.6
     - 2.6
     - 6.0
     - 6.6
   * - Baseband port (ohm)
     - 101.3
     - 108.7
     - 98.4
     - 93.0
     - 94.0
   * - USB gain (dB)
     - -6.26
     - -6.38
     - -8.72
     - -5.66
     - -6.81

The bias levels come from the bias block bench (``signoff sim benches/blocks.toml bias``, schematic) and the
rest from the mixer bench on the extracted core (``signoff sim signoff/cutring.toml mixer --samples 0`` at each
corner, commit 5425112). The dead zone at slow_hot was 19 % of the period with the earlier replicas, which were
twenty switches wide at near-threshold density. The power is the whole macro's. The specification holds it at
tt only, and it reaches 25.6 mW at fast_hot.

Bias and baseband
-----------------

The tail is mirrored from iref through a low-voltage cascode whose cascode is one pair finger under vbuf, so the
140:1 ratio holds at the tail's own drain voltage. vbn and vbp come from replicas of one switch each (30 um
nMOS, 75 um pMOS) stacked on vcm that carry one current, so only their threshold difference reaches vcm
(Switch gate biases, below). vbuf is 0.90 to 0.96 V over the corners (bias block bench, schematic) rather than the
plan's 0.7 V, because the 96 um pair needs 0.68 V of gate-source voltage at 3.5 mA with its source at 0.25 V.

The baseband network has 77 ohm rppd shunts to vcm and a 5 pF cap_cmim from each node to vss. The vcm divider
(2 x 1.4 kohm) is switched off in sleep, and a 370 kohm keep-alive divider then holds vcm near mid-supply so
that an AC-coupled baseband driver stays charged.

Supply decoupling
-----------------

The macro carries about 20 pF from vdd to vss, as thin-oxide pMOS capacitors (L = 1 um, 5 um fingers, gate
on vss, source, drain and well on vdd) with a MIM over them (bottom plate on vss). Without it, 1 nH of bond
wire on each supply pin puts 168 mV peak to peak across the macro's pins at tt (package bench, below).

We chose the device from the block bench decap (benches/blocks/decap.sp, ``signoff sim benches/blocks.toml
decap --corner tt,slow_hot,fast_hot,slow_cold``). It biases one 31.2 x 31.2 um tile of each candidate at the
corner's supply and reads the capacitance at 100 MHz and at 5.8 GHz, the series resistance at 5.8 GHz and
the DC gate current. The series resistance is given for as many tiles in parallel as make 20 pF at 5.8 GHz.
A MOS tile is five rows of 5 um fingers at the PCell's finger pitch (L + 0.38 um), with 4.4 um left for the
gate straps.

.. list-table::
   :header-rows: 1

   * - Tile
     - fF/um2 at 100 MHz, tt
     - fF/um2 at 5.8 GHz, tt / slow_hot
     - Ohm for 20 pF at 5.8 GHz, tt / slow_hot
     - Gate current at fast_hot, nA/pF
   * - nMOS, L = 0.5 um
     - 6.55
     - 6.55 / 6.20
     - 0.12 / 0.13
     - 317
   * - nMOS, L = 1 um
     - 8.03
     - 7.99 / 7.52
     - 0.29 / 0.34
     - 305
   * - nMOS, L = 2 um
     - 8.65
     - 8.09 / 7.18
     - 0.77 / 0.90
     - 291
   * - nMOS, L = 4 um
     - 10.01
     - 6.22 / 4.94
     - 1.30 / 1.18
     - 279
   * - pMOS, L = 0.5 um
     - 6.67
     - 6.61 / 6.35
     - 0.21 / 0.24
     - 33.6
   * - pMOS, L = 1 um
     - 7.98
     - 7.14 / 6.51
     - 0.60 / 0.67
     - 31.6
   * - pMOS, L = 2 um
     - 8.45
     - 4.79 / 4.24
     - 0.84 / 0.78
     - 30.8
   * - pMOS, L = 4 um
     - 9.45
     - 3.57 / 3.26
     - 0.82 / 0.79
     - 31.3
   * - thick-oxide nMOS, L = 0.5 um
     - 2.27
     - 2.27 / 2.15
     - 0.06 / 0.07
     - 0
   * - MIM (cap_cmim, 30 um)
     - 1.39
     - 1.39 / 1.25
     - 0.004 / 0.003
     - 0
   * - MIM over pMOS, L = 1 um
     - 9.37
     - 8.31 / 7.52
     - 0.49 / 0.54
     - 26.6

The reasons for the choice:

- The nMOS capacitor leaks through its gate about ten times more than the pMOS one. 20 pF of it would add
  about 6 uA at fast_hot to the 4.28 uA that the macro draws asleep, against 10 uA allowed.
- Beyond L = 1 um the pMOS channel's resistance takes the capacitance away at 5.8 GHz (L = 2 um keeps 4.8 of
  its 8.5 fF/um2). At L = 0.5 um the source and drain between fingers take a larger share of the area.
- A MIM alone gives 1.4 fF/um2, so 20 pF of it would take 14,000 um2, more than the whole core. Over the
  pMOS rows, between Metal5 and TopMetal1, it adds that density on the same area.
- The thick-oxide nMOS does not leak, but it gives about a quarter of the pMOS density.

Every MOS in the block bench uses the kit's RF card (rfmode=1), whose channel is non-quasi-static and which
adds the gate resistance. The standard card is quasi-static and reads almost no series resistance for these
lengths. The devices are written as m copies of one finger, because the RF card gives a device one gate
resistance that does not fall with ng. In the macro every decoupling device takes the standard card. The
extraction writes the drawn share on it anyway, and the RF card in the chain's share stopped the model
bench's wake run at slow_cold with a time step too small (doc/failures.rst). The macro's benches therefore
read the decoupling's series resistance as zero and its capacitance at 5.8 GHz about 12 % high.

The decoupling is shared out by the 5.8 GHz current of each block. The lo_path block bench at tt (``signoff
sim benches/blocks.toml lo_path --corner tt``, schematic core, LO at +3 dBm) reads 4.19 mA peak at 5.8 GHz
from the drivers' supply and 1.95 mA from the chain's (2.36 and 0.81 mA at 11.6 GHz), while the input stage
draws 0.54 mA on average.

.. list-table::
   :header-rows: 1

   * - Block
     - pMOS fingers (w=5u l=1u)
     - MIM over them
     - Capacitance at 100 MHz, tt
   * - cutring_core, next to the drivers (drawn)
     - 240
     - none
     - 13.9 pF
   * - cutring_lo_chain
     - 72
     - 48 x 11 um
     - 5.9 pF
   * - cutring_lo_in, on the pin side of the header
     - 16
     - 10 x 11 um
     - 1.3 pF

The core's share is drawn as five rows of 48 fingers above the drivers (layout/core.py), from vddlo to vss,
with its gates taken to the drivers' vss strap on Metal5 and its wells to their vddlo strap on Metal4. It has
no MIM over it, because the pMOS rows alone already give more than the 13.2 pF that its share of the 5.8 GHz
current asks for. Its 13.9 pF is the standard card's figure at 100 MHz and tt, as extracted, from a single
ngspice AC run of the 240 copies. The three shares add up to about 21 pF.

With every share as built, the sleep bench at fast_hot reads 5.01 uA, against 4.28 uA without decoupling
(sleep bench, extracted core, sign-off runs of commits 0704735 and ec9433c), within the 10 uA row. The local
copy with a 13.2 pF core share read 4.85 uA.

Package bench
~~~~~~~~~~~~~

The package bench (benches/package.sp) feeds the macro, with its single vdd and vss pins, through 1 nH in
series with 0.1 ohm on each pin, with the mixer bench's LO, baseband and load referred to the board's ground.
It then reruns the same deck, with the same mismatch sample, after setting the package to zero. The
post script (benches/post/package.py) takes the gain of each run as in the mixer bench and prints their
difference (package_gain_delta_db), the feedthrough with the package and the peak to peak of v(vdd pin) -
v(vss pin) over the second window (supply_ripple_mv). The ideal run's supply current at 5.8 and 11.6 GHz is
printed as well, since the decoupling carries no current there. Before the decoupling was added, the ideal
run read -7.008 dB and -43.30 dBc at tt, as the mixer bench did. The rows package_gain (at most 0.5 dB) and
package_lo_ft (at most -20 dBc) are held at tt and slow_hot.

The first three columns of each corner come from ``signoff sim signoff/cutring.toml package --corner tt`` and
``--corner slow_hot`` on the drawn core as it stood before its supply straps and decoupling (extracted), with
no decoupling, with the chain's and the input stage's shares alone (then on the RF card), and with a 13.2 pF
core share added to a local copy of the netlists. The last column of each corner is the package bench in the
sign-off run that .ci/run made on a clean clone of commit 0704735, with every share as built (the core's drawn
13.9 pF, the standard card throughout).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, none
     - tt, chain and input
     - tt, all (local copy)
     - tt, as built
     - slow_hot, none
     - slow_hot, chain and input
     - slow_hot, all (local copy)
     - slow_hot, as built
   * - gain_db
     - -7.113
     - -7.034
     - -7.024
     - -7.053
     - -12.197
     - -12.030
     - -11.961
     - -12.229
   * - gain_ideal_db
     - -7.008
     - -7.009
     - -7.009
     - -7.037
     - -11.722
     - -11.723
     - -11.723
     - -11.977
   * - package_gain_delta_db (at most 0.5)
     - 0.105
     - 0.025
     - 0.015
     - 0.016
     - 0.475
     - 0.308
     - 0.238
     - 0.253
   * - lo_ft_dbc (at most -20)
     - -37.96
     - -41.64
     - -42.49
     - -42.45
     - -37.33
     - -39.67
     - -40.31
     - -40.14
   * - supply_ripple_mv
     - 168.1
     - 33.4
     - 13.3
     - 10.6
     - 136.7
     - 26.4
     - 10.4
     - 8.0
   * - idd_lo_ma / idd_2lo_ma
     - 3.64 / 1.78
     - 3.63 / 1.78
     - 3.63 / 1.78
     - 3.61 / 1.77
     - 2.36 / 0.72
     - 2.36 / 0.72
     - 2.36 / 0.71
     - 2.30 / 0.72

With the package, the gain at slow_hot is -12.23 dB, under the specification's -12 dB, while the gain row is
held on an ideal supply. The gain margin of the next work must cover this drop as well.

Most of what is left at slow_hot is the DC drop, not the ripple. The macro's 13.6 mA drops 2.7 mV across
the two 0.1 ohm resistors, and the gain at slow_hot falls by 0.075 dB per mV of supply there. The mixer bench
reads -11.72 dB at 1.08 V and -12.47 dB at 1.07 V (``signoff sim signoff/cutring.toml mixer --corner
slow_hot --samples 0 --at vdd=1.07,1.08``), mostly in the switch step, because the drivers swing only 61
and 71 % of the supply there. Each package run is two mixer transients and took 167 to 220 s of CPU time on
a shared machine.

Budget against measurement
--------------------------

The mixer bench splits the USB gain into four measured steps (see the note Tones and figures). The figures
below are from the mixer bench on the extracted core (folded view) at tt and slow_hot (``signoff sim
signoff/cutring.toml mixer --samples 0``, commit 5425112), with those of the sign-off run of commit 0704735,
before the gate biases and the chain of this work, beside them. The switch step holds the square commutation,
whose ideal is 2/pi (-3.92 dB), together with the edges, the dead zone or overlap and the mixer-node pole,
which this bench does not separate.

.. list-table::
   :header-rows: 1

   * - Step
     - Plan at tt
     - tt
     - slow_hot
     - tt, 0704735
     - slow_hot, 0704735
   * - baseband port (step_port_db)
     - -0.2 dB
     - +0.28 dB
     - +0.09 dB
     - +0.00 dB
     - +0.06 dB
   * - switches, against -3.92 dB ideal (step_switches_db)
     - -5.3 dB
     - -5.11 dB
     - -6.37 dB
     - -5.59 dB
     - -9.65 dB
   * - RF coupling (step_coupling_db)
     - -1.0 dB
     - -1.13 dB
     - -1.19 dB
     - -1.13 dB
     - -1.19 dB
   * - buffer and output coupling (step_buffer_db)
     - +2.9 dB
     - -0.29 dB
     - -1.26 dB
     - -0.32 dB
     - -1.20 dB
   * - USB gain (gain_db)
     - -3.6 dB
     - -6.26 dB
     - -8.72 dB
     - -7.04 dB
     - -11.98 dB
   * - drivers' swing, drv_n / drv_p (% of vdd)
     -
     - 95 / 100
     - 76 / 87
     - 93 / 99
     - 60 / 70

The plan's switch line adds its commutation, edges and mixer-node pole (-3.9, -0.5 and -0.9 dB), and its
baseband lines (-0.1 and -0.1 dB) are given together as the port. The buffer falls short of the plan. It
assumed Av = 1.4 from 2 x 3.5 mA, but the 96 um pair gives gm of 30 mS at 3.5 mA (a DC sweep of one device at
tt), so Av is about 1.0 into 125 ohm in parallel with 50 ohm. Wider pairs (120 and 144 um) lost at the
mixer-node pole what they gained in gm (Design failures, Margin for extraction).

At slow_hot the switch step won back 3.3 dB. The gate biases closed the dead zone (2.1 dB of the mixer's
gain there, Design failures, Gate biases spent the slow_hot swing on a dead zone) and the chain's larger swing
gave about 1 dB more. The 77 ohm shunts put the port a little over a matched one's level, 0.28 dB at tt,
because the input resistance is now 101 ohm there. The RF coupling and the buffer are where they were.

The pessimistic bound (signoff/cutring_bound.toml, doc/views.rst) reads -10.83 dB on the mixer bench and
-11.12 dB on the core bench at slow_hot, against -12 dB. With 1 nH and 0.1 ohm on each supply pin the
package bench reads -8.78 dB at slow_hot, 0.06 dB under the ideal supply (both from the .ci/run of commit
aaacbc8).
