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
