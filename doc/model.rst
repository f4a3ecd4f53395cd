Behavioural model
=================

model/cutring.va is a Verilog-A model of the macro for system runs, burst spectra and two-tone records.
It is compiled with OpenVAF and loaded into ngspice with ``pre_osdi``. Its pins are those of the
``cutring`` subcircuit less iref (vdd, vss, lo, bbp, bbn, rfp, rfn, en), and the supply pin only sets the
enable threshold at vdd/2.

Equations
---------

Each effect is one line of the model:

- Baseband port: a differential resistance ``rin`` in parallel with ``cin``. With the 100 ohm source
  these two set the baseband pole.
- Commutation: ``c = tanh(k_lo * v(lo))``, with 50 ohm from lo to vss. The slope ``k_lo`` makes the
  conversion at -6 dBm of LO, over that at +3 dBm, equal to the whole macro's.
- Conversion and compression: the product ``x = gain * c * v(bbp, bbn)`` passes a Rapp curve,
  ``x / (1 + |x / v_sat|^(2 p))^(1 / 2p)``.
- Feedthrough: ``a_ft * c`` is added to the open-circuit output.
- Output: a Thevenin source of the compressed product plus feedthrough, times the wake level, behind a
  differential resistance ``rout``.
- Wake: an internal node follows en with ``tau_on`` when it rises and ``tau_off`` when it falls. The gain
  turns on smoothly as the node passes ``wake_threshold``, with width ``wake_width``, scaled to be 0 at 0
  and 1 at 1.

The wake node has a turn-off time of its own because the transistors stop the LO within a few gate delays
when en falls, far faster than the bias wakes. The rising envelope of the transistors is a delay (the LO chain
and bias starting) followed by a rise of about 2 ns, which a node with a threshold follows and a cascade of
equal poles does not. At tt the delay is about 7 ns. The fitted node crosses its threshold tau_on times ln 2
after en, 7.6 ns at fast_cold to 14.2 ns at slow_cold (model bench, sign-off run of commit ec9433c).

The model contains no cross, timer, transition, idtmod or absdelay, since OpenVAF compiles them and gives
wrong results.

Fit
---

The model bench (``model`` in signoff/cutring.toml, benches/model.py) fits every parameter at the corner
it runs at, from runs of the blocks through signoff's header and netlist, and the core is the extracted
one:

.. list-table::
   :header-rows: 1

   * - Run (benches/model/)
     - What it gives
   * - ports.sp, small signal at the operating point, then +3 dBm of LO for 10 ns
     - ``rout`` from the RF pins' impedance at 5.95 GHz with the load removed; lo_x's levels and 20 to 80 %
       edge time, for the core runs. The small-signal gain from lo to the nMOS switches' driver is printed
       as k_lo_small_signal_per_v
   * - core.sp, the core with its bias and baseband blocks, lo_x from a trapezoid with the LO path's levels
       and edges, three baseband levels
     - ``rin`` and ``cin`` from the baseband port's voltage and current at 150 MHz; ``gain`` from the USB
       over the port voltage at -15 dBm, with the load and ``rout`` divided out; ``a_ft`` from the LO tone;
       ``v_sat`` and ``p`` from the compression at -5 and +1 dBm
   * - macro.sp, the whole macro woken at 1 ns and put to sleep at 55 ns
     - ``tau_on`` and ``wake_width`` from the rising envelope; ``tau_off`` from the falling one
   * - low_lo.sp, the whole macro in steady state with the LO at -6 dBm
     - ``k_lo`` from its gain over the gain of macro.sp (+3 dBm)

The conversion gain is taken from the core driven as the LO path drives it, but not by the LO path itself, so
the model's gain at +3 dBm of LO is a prediction from the two blocks and never a copy of the whole macro's. The macro runs give the envelopes' shapes, each as
a share of its own settled response read LO period by LO period, and the loss of gain at -6 dBm as a ratio.
The model's gain at -6 dBm is therefore a fit. ``wake_threshold`` is held at 0.5,
because a delay and a rise time fix only two of the three wake parameters.

Comparison
----------

The bench then runs the model in the macro's own fixture (the same kit inverter on en, the same LO and
baseband sources and load) and prints:

- gain_error_db, the absolute difference between the model's and the transistors' USB gain in the
  20 ns window that ends 0.5 ns before en falls. It is held to 1 dB at every corner (model_gain).
- fall_envelope_error and rise_envelope_error, the largest difference of the two envelopes over the LO
  periods where the settled response can be read, as a share of the settled level. They are printed and
  not held to a limit.

.. list-table:: Model bench, every corner, extracted core (make model-params, which runs signoff sim signoff/cutring.toml model)
   :header-rows: 1

   * - Corner
     - Transistors (dB)
     - Model (dB)
     - gain_error_db
     - rise error
     - fall error
     - tau_on (ns)
     - tau_off (ns)
   * - tt
     - -6.24
     - -6.25
     - 0.003
     - 0.17
     - 0.22
     - 18.3
     - 0.45
   * - slow_cold
     - -6.36
     - -6.35
     - 0.006
     - 0.21
     - 0.54
     - 23.9
     - 0.72
   * - slow_hot
     - -8.71
     - -8.65
     - 0.061
     - 0.18
     - 0.46
     - 22.5
     - 0.93
   * - fast_cold
     - -5.63
     - -5.68
     - 0.047
     - 0.07
     - 0.18
     - 14.4
     - 0.45
   * - fast_hot
     - -6.79
     - -6.82
     - 0.030
     - 0.08
     - 0.27
     - 14.7
     - 0.45

The figures come from ``make model-params`` on commit 5425112, after the gate biases, the chain and the clamp of
the gain-margin work. The fall error is largest at the slow corners, where the transistors' envelope drops in
about one LO period and the model's first-order node needs two or three. The rise error stays under 0.21 of the
settled level.

The fitted cards of every corner are kept in model/params (make model-params writes them from the
bench's own fit). The long records of doc/records.rst run on the tt card.

Planted fault
-------------

tests/faults/lo_in_feedback_short.patch draws the LO input stage's feedback resistors a tenth as long as
intended. Sign-off plants it and expects the gain row to fail, which it does at slow_hot, where the mixer
bench read -17.0 dB with the gate biases and chain of the gain-margin work (``signoff run
signoff/cutring.toml --only faults``). The model bench on the patched copy, in a run before that work (``signoff sim signoff/cutring.toml model``, extracted core) shows the model's LO figures
falling with the slip:

.. list-table::
   :header-rows: 1

   * - Corner
     - lo_x high (V), clean / patched
     - k_lo (1/V), clean / patched
     - model gain (dB), clean / patched
     - transistor gain (dB), clean / patched
   * - tt
     - 1.10 / 0.92
     - 51.1 / 5.8
     - -5.88 / -6.86
     - -5.87 / -6.20
   * - fast_cold
     - 1.29 / 1.29
     - 82.7 / 39.8
     - -5.40 / -5.42
     - -5.36 / -5.36
   * - fast_hot
     - 1.27 / 1.26
     - 79.1 / 38.9
     - -6.59 / -6.61
     - -6.56 / -6.56

At slow_cold and slow_hot the patched bench stops with an error, because the core driven as the weakened
LO path drives it compresses less at +1 dBm than at -5 dBm and the Rapp fit refuses that. The model is
then not fitted there, which is why the fault is aimed at the gain row and not at model_gain.

Limits of the model
-------------------

- Gain against LO power. The model's loss from +3 to -6 dBm of LO is fitted to the whole macro's (0.05 dB at
  tt, 0.35 dB at slow_hot), so it is no prediction. Between those levels and below -6 dBm the single tanh
  interpolates and extrapolates. With the tt card the model loses 0.14 dB at -10 dBm (doc/records.rst), which
  no transistor run checks.
- Compression. The model's output 1 dB compression point at tt is -10.76 dBm (doc/records.rst), against
  -10.94 dBm from the transistors' compression bench on the extracted core (sign-off run). Both the saturation and the
  smoothness come from the core's own compression at -5 and +1 dBm, so the agreement is a prediction.
- Two tones. The fitted smoothness of 1.2 to 1.3 makes the third-order products grow at about 3.5 dB for each
  dB of input, so the intercept depends on the level it is read at. No transistor two-tone run was made
  to check them.
- The model carries no noise, no supply current and no dependence on the iref pin.
