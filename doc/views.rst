Views of the drawn core
=======================

Every bench simulates the drawn core from Magic's extraction, as signoff makes it. Magic writes each finger as a
device of its own, 475 of them, which runs several times slower than the schematic. make extract therefore
writes each set of parallel fingers of one size as m copies of one finger (layout/fold.py), with the
junction areas and perimeters shared out evenly over the copies and every wiring capacitor kept. This is the
netlist named as the core's extraction in signoff/cutring.toml and signoff/cutring_core.toml.

The form matters. An earlier netlist merged each finger set into one device with ng fingers. The kit's model
gives an ng-finger device the outer gate fringe of one finger (cfrw / ng), while Magic's netlist carries one a
finger, so that netlist read 3 dB of gain that the layout does not have (doc/failures.rst, Views and supply).
Copies of one finger keep a fringe on every finger, and the kit scales their mismatch with m as it does with
ng.

Folded against finger netlist
-----------------------------

The view bench (benches/view.py, in signoff/cutring_core.toml) runs the core bench twice at tt and at
slow_hot, once on the folded netlist that signoff simulates and once with Magic's finger-by-finger netlist
swapped in. It first refolds the finger netlist and stops when the result differs from the simulated one card
for card, so a stale extraction cannot pass. The row view_gain holds the absolute gain difference to 0.1 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Folded gain (dB)
     - Finger gain (dB)
     - Difference (dB)
     - lo_ft difference (dB)
   * - tt
     - -7.1254
     - -7.1253
     - 0.0001
     - 0.0105
   * - slow_hot
     - -12.2656
     - -12.2652
     - 0.0004
     - 0.0157

These come from the view bench in the sign-off run that .ci/run made on a clean clone of commit 0704735. The
finger netlist has 475 devices, so each corner took about 12 minutes of CPU there.

Pessimistic bound
-----------------

Magic's SG13G2 rules extract no contact-to-gate coupling, while the extracted devices carry pre_layout=0, which
turns off the model's own allowance for it. The same folded extraction with pre_layout=1 on every MOS is
therefore the pessimistic bound. ``make bound-netlist`` writes it, and signoff/cutring_bound.toml runs the mixer
and core benches on it at slow_hot in every sign-off run, with rows of the project's own at -12 dB
(bound_gain, bound_core_gain). ``make bound`` runs the same two benches outside a sign-off run.

.. list-table::
   :header-rows: 1

   * - Bench at slow_hot
     - Folded (dB)
     - Bound (dB)
     - Bound, commit 0704735 (dB)
   * - mixer
     - -8.722
     - -10.828
     - -16.949
   * - core
     - -9.047
     - -11.121
     - -17.208

The figures come from ``signoff sim signoff/cutring.toml mixer --corner slow_hot --samples 0``,
``signoff sim signoff/cutring_core.toml core --corner slow_hot`` and ``signoff sim signoff/cutring_bound.toml
mixer core --corner slow_hot`` on commit 5425112. The bound still loses about 2.1 dB at slow_hot against 5 dB
before, because the gate biases now reach the rails there and the chain holds its swing, so the extra gate
capacitance costs less overdrive. The bound is pessimistic, not a prediction: the model's allowance is larger
than the contact coupling that the extraction leaves out, so silicon is expected between the two views.

Supply routing
--------------

The extraction is capacitance only, so the supply bench (doc/benches.rst, Supply network) solves the drawn
supply nets as resistor networks. ``make routed`` writes the folded extraction with each branch (the two
drivers' pMOS and nMOS, each load, the tail) on a supply node of its own, joined to the pins by the network
reduced to a resistor mesh among the pin and branch nodes (``benches/supply.py --mesh``), and runs the mixer at
tt and slow_hot on it (benches/routed.toml). The ideal figures come from the mixer bench on the same layout
(``signoff sim signoff/cutring.toml mixer --corner tt,slow_hot --samples 0``), both on commit 5425112.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, ideal supply (dB)
     - Gain, routed (dB)
     - lo_ft, ideal (dBc)
     - lo_ft, routed (dBc)
   * - tt
     - -6.257
     - -6.318
     - -47.07
     - -47.03
   * - slow_hot
     - -8.722
     - -8.780
     - -44.46
     - -44.46

The drawn straps cost 0.06 dB of gain and leave lo_ft where it was. Before the redraw of the supply straps the
same routing resistance took tt to -8.43 dB and -23.7 dBc (design review B2).
