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

A small pMOS from gp to vdd, gate on vdd, clamps the pMOS gate line at wake. In sleep gp is parked at vdd
while drv_p rests low, so Ccp holds a whole supply, and the first rising edge of drv_p would lift gp to about
2.4 V at fast_cold. The clamp holds it near vdd plus a threshold and is off in operation.

Drawn core
----------

layout/core.py draws cutring_core with klayout.db and the kit's PCells (``make layout``, GDS under build/,
picture in doc/core_layout.png by ``make layout-png``). The RF axis runs down the middle. From the top, the
drivers sit above Ccn, Rbn and Rbp, then Ccp, then the switch quad, the two Crf, the interdigitated pair with
its dummies, and the tail on the axis, with the loads at the outer edges. gn and gp come down the axis between
grounded Metal3 shields, and the gp clamp sits on the axis with its two gp stripes either side of it. The nMOS switches form
one row and the pMOS switches the row below, each row a mirror pair about the axis, and the baseband buses
cross above and below the quad.

Magic writes each finger as a device of its own. ``make extract`` merges each set of parallel fingers back
into one kit device with ng fingers and Magic's total junction areas, keeps every wiring capacitor, and the
benches simulate that netlist. It runs about ten times faster than the finger-by-finger netlist, which reads
about 1 dB less gain (Design failures, CI far over its time with the extracted core).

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
the supply, which makes it about 0.26 V at slow_cold, 0.14 V at tt and zero at ff.

Each chain stage's feedback resistor gives about 0.35 ns with its nMOS coupling cap, and stage 1's gives
0.25 ns. Each stage is a feedback amplifier, and its phase margin rose as that time constant fell, from 43 deg
at 0.7 ns to 64 deg or more at 0.35 ns (lo_in_loop bench). Stage 1 still fell to 56 deg with slow MOS at -20 C
and 1.32 V, a crossing that no locked corner covers, because the offset reference's current grew with the
supply. Its shorter feedback, with the reference now subtracting the whole diode-stack current, keeps every
stage above 64 deg at the nine crossings of doc/crossed_corners.rst. The last two stages are 1.5 and 1.4 times the first cut, so that lo_x can
drive the larger drivers.

The input stage is such a stage with the 50 ohm termination and a pMOS header. Each of the five chain stages
has an nMOS on ena in series with its pull-down and a small pull-up on ena, so each stage is a NAND2 with ena
and the whole chain holds still in sleep. This departs from the plan's single NAND followed by plain
inverters, for the reason above.

Bias and baseband
-----------------

The tail is mirrored from iref through a low-voltage cascode whose cascode is one pair finger under vbuf, so the
140:1 ratio holds at the tail's own drain voltage. vbn and vbp come from twenty-switch replicas stacked on vcm
that carry one current, so only their threshold difference reaches vcm. vbuf is 0.90 to 0.96 V over the corners (bias block bench, schematic) rather than the
plan's 0.7 V, because the 96 um pair needs 0.68 V of gate-source voltage at 3.5 mA with its source at 0.25 V.

The baseband network has 70 ohm rppd shunts to vcm and a 5 pF cap_cmim from each node to vss. The vcm divider
(2 x 1.4 kohm) is switched off in sleep, and a 370 kohm keep-alive divider then holds vcm near mid-supply so
that an AC-coupled baseband driver stays charged.

Budget against measurement
--------------------------

The mixer bench splits the USB gain into four measured steps (see the note Tones and figures). The figures
below are from the sign-off run of commit ec9433c that the README's results come from, on the extracted core,
at tt and slow_hot. The switch step holds the square commutation, whose ideal is 2/pi (-3.92 dB), together with the
edges, the n/p overlap and the mixer-node pole, which this bench does not separate.

.. list-table::
   :header-rows: 1

   * - Step
     - Plan at tt
     - tt
     - slow_hot
   * - baseband port (step_port_db)
     - -0.2 dB
     - +0.22 dB
     - +0.01 dB
   * - switches, against -3.92 dB ideal (step_switches_db)
     - -5.3 dB
     - -4.99 dB
     - -6.52 dB
   * - RF coupling (step_coupling_db)
     - -1.0 dB
     - -0.82 dB
     - -0.86 dB
   * - buffer and output coupling (step_buffer_db)
     - +2.9 dB
     - -0.30 dB
     - -1.26 dB
   * - USB gain (gain_db)
     - -3.6 dB
     - -5.89 dB
     - -8.64 dB

The plan's switch line adds its commutation, edges and mixer-node pole (-3.9, -0.5 and -0.9 dB), and its
baseband lines (-0.1 and -0.1 dB) are given together as the port. The buffer is the step that falls short.
The plan assumed Av = 1.4 from 2 x 3.5 mA, but the 96 um pair gives gm of 30 mS at 3.5 mA (a DC sweep of one
device at tt), so Av is about 1.0 into 125 ohm in parallel with 50 ohm. Wider pairs (120 and 144 um) lost at the
mixer-node pole what they gained in gm (Design failures, Margin for extraction). From tt to slow_hot the
switch step loses 1.5 dB, because the drivers swing only 74 and 84 % of the supply there and the overdrive
falls from 0.39 to 0.23 V, and the buffer loses 1.0 dB with the pair's gm at 85 C.

The port step is positive at tt and slow_cold because the input resistance is a little over 100 ohm there, so
the port takes a little more voltage than a matched one would.
