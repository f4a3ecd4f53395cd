Design notes
============

The macro is five leaf blocks joined by cells/cutring.sp. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, rppd, cap_cmim). The only other elements are plain capacitors named cwire_*, which are estimated
wire loads on the mixer nodes, gate nodes, lo_x and the outputs, to be dropped when the core is drawn.

Core
----

The two drivers drv_n and drv_p both take lo_x, so the nMOS and pMOS gates move in the same phase. Each drives
its gate pair through a cap_cmim of about four times the gate load (k near 0.8), and a 1 kohm rppd returns each
gate network to its bias (vbn or vbp), sized for time constants of about 0.7 ns and 1.6 ns. The switches are
24 um (nMOS) and 60 um (pMOS). In a first-cut core run with ideal bias sources, Ron_p / Ron_n came to 0.94 at tt
and 0.83 at slow_cold at the gate levels of that run; no committed bench measures the balance yet.
The drivers are three quarters of the first cut, which keeps lo_x's load within what the chain can drive at ss.
The buffer is a 96 um pair on a 7 mA tail with 125 ohm rppd loads, coupled from the mixer nodes through
1.35 pF.

LO path
-------

At ss and 1.08 V the thresholds of the two devices nearly fill the supply, so an inverter biased at mid-rail
has both devices near threshold and cannot carry 5.8 GHz. Every stage of the LO path is therefore a split-gate
inverter. Each gate is coupled from the stage input through its own cap_cmim and returned to the stage output
through its own rppd, so the stage slices at its input's mean and the duty stays at 49 to 50 % with no duty
loop. A small offset current through each rppd lifts the nMOS gate and lowers the pMOS gate, so both devices
conduct at the crossing. The offset comes from a reference that subtracts the current of a diode stack across
the supply, which makes it about 0.26 V at slow_cold, 0.14 V at tt and zero at ff.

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

The gain budget of the plan gave -3.6 dB at tt on the schematic. The mixer bench gives -6.93 dB at tt on the
schematic, in the sign-off run whose results the README lists. Most of the difference is the buffer. The plan
assumed Av = 1.4 from 2 x 3.5 mA, but the 96 um pair gives gm of 30 mS at 3.5 mA (a DC sweep of one device at
tt), so Av is about 1.0 into 125 ohm in parallel with 50 ohm. In the core block bench at slow_hot (schematic,
lo_x from 25 ohm with 25 ps edges, 18 and 45 um switches) a 144 um pair lost 0.3 dB and a 2.4 pF Crf gained
0.2 dB, and a larger load resistor is held back by the drain headroom at slow_cold.
