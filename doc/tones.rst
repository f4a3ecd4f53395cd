Tones and figures
=================

Every transient bench of cutring writes its waveforms with ngspice's ``wrdata`` after ``linearize``, at a
fixed 1 ps step and with ``wr_singlescale`` and ``wr_vecnames`` set. A post script in ``benches/post`` reads
them from the run folder, takes tones with numpy and prints each figure as a line ``name = number`` in the unit
that ends its name. The tone code lives in ``tones.py``, the figure definitions in ``figures.py``.

Records
-------

A record is a header of vector names, starting with ``time``, followed by one row of numbers a sample. We
refuse a record rather than guess at it. The reader stops with an error on:

- a missing, empty or binary file, or a file with a header and no rows,
- a first line of numbers, a repeated name (``wrdata`` without ``wr_singlescale``) or a missing column,
- a field that is not a number, a row with the wrong number of fields, or a value that is not finite,
- a step other than 1 ps, or any sample more than 1 % of a step away from the uniform grid.

The last rule also catches a dropped or doubled row.

Tones
-----

A window from ``t0`` of length ``T`` holds the samples with ``t0 <= t < t0 + T``, so a 20 ns window is 20000
samples. A window that reaches past either end of the record is refused, which is how a truncated run fails.
The complex amplitude at frequency ``f`` is the single-bin DFT

.. math::

   X(f) = \frac{2}{N} \sum_n x_n \, e^{-j 2 \pi f t_n}

over the window's ``N`` samples. A tone ``A cos(2 pi f t + phi)`` reads as ``A exp(j phi)``, with the phase
referred to ``t = 0`` of the simulation, so phases taken in one window can be compared. The window must hold a
whole number of periods of ``f`` to within 1e-6 of a period. The other coherent tones and the DC level then
fall in the nulls of the DFT and leave no trace, and a frequency that does not fit is refused. The 20 ns window
holds whole periods of 150 MHz and of 5.65, 5.8 and 5.95 GHz.

Figures
-------

The stimulus defaults are a 150 MHz baseband at -15 dBm available from the 100 ohm differential source, the
LO at 5.8 GHz and a 100 ohm differential load. The USB is at 5.95 GHz and the LSB at 5.65 GHz. Every script
takes these as options.

- USB gain is the power of the USB tone on ``out`` in the load, ``|X|^2 / (2 R_L)``, over the available
  baseband power, in dB.
- Feedthrough and LSB levels are the LO and LSB tones on ``out`` against the USB tone, in dBc.
- The mixer, LO drive and compression benches and ``burst_ref.txt`` take two windows, [10, 30) and
  [30, 50) ns. Both move with ``--settle-ns`` for a run that settles longer than 10 ns. A run whose USB gain
  moves by more than 0.05 dB from the first to the second window has not settled and is refused. Every other
  figure comes from the second window unless the table says otherwise.
- The power of a supply branch is VDD times the mean of its current over both windows. VDD is the corner's
  supply (``SIGNOFF_VDD``).
- The baseband input resistance is the real part of ``bbin / ibb`` at the baseband tone.
- The output 1 dB compression point is found from the output USB power at each available input level, with
  the levels sorted by input. The gain at the lowest level is the small-signal gain. The first level whose
  gain is 1 dB or more below it, together with the level before it, brackets the point, and we interpolate
  linearly in input power to where the loss is exactly 1 dB. If no level reaches 1 dB, the highest output
  power seen is printed as a lower bound and ``op1db_bound`` is 1.
- The switch drive is read in the second window, split into its 116 LO periods. A driver's low and high
  levels are the highest trough and the lowest peak of any period, and its swing is their difference in
  percent of VDD.
- A switch's peak overdrive in one period is the peak of its gate-source voltage less its threshold. The
  source is the switch's baseband terminal (Mn1 and Mp1 on ``bbp``, Mn2 and Mp2 on ``bbn``), which sits at
  vcm. For the nMOS pair this is ``gn - bbp`` or ``gn - bbn``, for the pMOS pair ``bbp - gp`` or
  ``bbn - gp`` less the threshold's magnitude. Each pair's figure is the least over its two devices and all
  periods. The threshold is the kit model's ``vth`` of each device at the operating point, where the switch
  has its source at vcm and no drain-source voltage, as when it is on. The deck writes it as a constant
  column, and a column that is not constant is refused.
- Wake-up is measured from the first rising crossing of ``en`` through VDD / 2, interpolated between samples.
  From the crossing, 20 ns windows slide in 1 ns steps to the end of the record and each gives a USB gain.
  The settled reference is the gain of ``burst_ref.txt``, a run with en high from the operating point. The
  last window must lie within 0.1 dB of the reference, or the run did not settle and is refused. ``t_wake_ns``
  is the end of the first window from which every later window lies within 1 dB of the reference, measured
  from the crossing. It is therefore never less than 20 ns and is resolved to 1 ns.

.. list-table::
   :header-rows: 1

   * - script
     - figure
     - definition
   * - mixer.py
     - gain_db, gain_w1_db
     - USB gain in the second and in the first window
   * -
     - lo_ft_dbc, lsb_dbc
     - 5.8 GHz and LSB on ``out`` against the USB
   * -
     - bb_ft_dbc
     - 150 MHz on ``out`` against the USB
   * -
     - step_port_db
     - 150 MHz on ``bbin`` against the amplitude that a matched 100 ohm port takes from the source
   * -
     - step_switches_db, step_coupling_db, step_buffer_db
     - USB on ``mxdiff`` (mxp less mxn) against 150 MHz on ``bbin``, USB on ``gdiff`` against USB on
       ``mxdiff``, and USB on ``out`` against USB on ``gdiff``. The four steps add up to gain_db, and a level
       120 dB or more under the baseband counts as no tone and is refused
   * -
     - power_mw
     - sum of power_rf_mw, power_lo_mw, power_lo_in_mw and power_bias_mw (``i_rf``, ``i_lo``, ``i_lo_in``,
       ``i_bias``)
   * -
     - rin_bb_ohm
     - real part of ``bbin / ibb`` at 150 MHz
   * -
     - lo_cm_gate_mv, lo_diff_gate_mv
     - peak 5.8 GHz on ``gcm`` and ``gdiff``
   * -
     - cm_gain_pair
     - ``|dcm| / |gcm|`` at 5.8 GHz
   * -
     - drv_n_low_v, drv_n_high_v, drv_p_low_v, drv_p_high_v
     - highest trough and lowest peak of ``drv_n`` and ``drv_p`` over the LO periods
   * -
     - drv_n_swing_pct, drv_p_swing_pct
     - high less low level, in percent of VDD
   * -
     - overdrive_n_mv, overdrive_p_mv
     - least peak overdrive of the nMOS and the pMOS pair, as defined above
   * -
     - iref_ua, iref_v
     - mean current into the iref pin (``i_iref``, from the bench mirror's own supply) and mean pin voltage
       (``v_iref``) over both windows
   * - lodrive.py
     - gain_hi_db, gain_lo_db
     - USB gain of ``lodrive_hi.txt`` (+3 dBm LO) and ``lodrive_lo.txt`` (-6 dBm LO), each settled
   * -
     - gain_delta_db
     - gain_lo_db less gain_hi_db
   * - compression.py
     - op1db_dbm, op1db_bound
     - output 1 dB compression point, and 1 when it is only a lower bound
   * -
     - gain_ss_db
     - USB gain at the lowest level
   * -
     - lo_cm_drain_mv
     - peak 5.8 GHz on ``dcm`` at the lowest level
   * -
     - pair_vdg_min_mv
     - least of ``dp - gp`` and ``dn - gn`` over both windows of every level
   * - burst.py
     - gain_db
     - USB gain over the last 20 ns of ``burst.txt``
   * -
     - gain_ref_db
     - settled USB gain of ``burst_ref.txt``
   * -
     - t_wake_ns
     - wake-up time as defined above
   * -
     - ready_after_en_ns
     - from the rising crossing of ``en`` through VDD / 2 to that of ``ready``, the sequencer's output
   * -
     - wake_margin_ns
     - ready_after_en_ns less t_wake_ns

``burst.py`` also reads the ngspice log (``run.log``) and refuses the run when d_cosim reports that Icarus
found no program, that the ports do not match, or that the simulation could not be reused. d_cosim only warns
in those cases and goes on with the sequencer's outputs stuck.

``compression.py`` takes ``--levels``, the available input powers in dBm of ``comp_1.txt`` to ``comp_N.txt``
in that order, and holds every level to the two-window rule. A ``comp_N+1.txt`` with no level is refused. The
pair stays saturated while ``pair_vdg_min_mv`` is above minus its threshold voltage.

Failures
--------

A script prints either all of its figures or none. On a refused record, an unsettled run, a missing
``SIGNOFF_DIR`` or ``SIGNOFF_VDD``, or a figure that is not finite, it writes the reason on stderr and exits
with status 1, so the bench fails in signoff.

The tests in ``tests/test_tones.py``, ``tests/test_figures.py`` and ``tests/test_post.py`` cover these rules
with signals of known amplitude and phase, sidebands swapped, LO in place of the USB, unequal values in both
orders, and missing, truncated and garbled records. One test runs ngspice on a small deck and reads its
``wrdata`` output back.
