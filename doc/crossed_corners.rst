Crossed corners
===============

The locked corners pair slow process with low supply and fast process with high supply, and set the passives
in the direction that each corner is held for. The specification's ranges (1.08 to 1.32 V, -20 to 85 C)
allow other pairings, so before the corners are taken as closed we ran each block's shortest bench once at
nine crossings. These runs are outside CI and gate nothing. benches/crossed.toml defines the crossings as its
own corners and holds no rows, and ``make crossed`` runs every bench at every crossing.

Crossings
---------

A full factorial over five processes, two supplies, two temperatures and four passive pairs would be 80
corners. We chose the nine below, each aimed at a block weakness that the locked corners cannot reach.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd
     - temp
     - res
     - cap
     - Aimed at
   * - slow_cold_high_supply
     - ss
     - 1.32
     - -20
     - wcs
     - bcs
     - The offset reference of the LO stages, whose offset grows with the supply when the diode stack
       conducts little, so the stage current and loop gain are highest here.
   * - fast_hot_low_supply
     - ff
     - 1.08
     - 85
     - bcs
     - wcs
     - LO edges and drive at the lowest supply with fast devices, where the stages have no offset.
   * - sf_cold_low_supply
     - sf
     - 1.08
     - -20
     - wcs
     - bcs
     - vbn against vdd, nMOS switch overdrive and duty with a slow nMOS.
   * - fs_cold_low_supply
     - fs
     - 1.08
     - -20
     - wcs
     - bcs
     - vbp against vss and the weaker pMOS switch with a slow pMOS.
   * - sf_hot_low_supply
     - sf
     - 1.08
     - 85
     - bcs
     - bcs
     - Buffer gm and nMOS pull-downs with a slow nMOS, and duty.
   * - fs_hot_low_supply
     - fs
     - 1.08
     - 85
     - bcs
     - bcs
     - pMOS pull-ups and switches with a slow pMOS, and duty.
   * - slow_hot_cap_wcs
     - ss
     - 1.08
     - 85
     - bcs
     - wcs
     - slow_hot with the heavier MIM load on the drivers and chain.
   * - slow_cold_rc_wcs
     - ss
     - 1.08
     - -20
     - wcs
     - wcs
     - The largest RC product of the feedback and gate networks, where phase margin and settling are least.
   * - fast_cold_res_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - bcs
     - fast_cold with the passives reversed, so the least gate coupling and baseband capacitance.

Skewed MOS at 1.32 V was left out, because a higher supply helps every figure that these benches read. The
gate stress at 1.32 V has its own block bench (stress), which was not run here.

Runs
----

Every figure below comes from ``make crossed``, which runs ``signoff sim benches/crossed.toml BENCH -j 3``
for each bench, with these netlists:

- cutring_core is the extracted netlist with parallel fingers merged into ng-finger devices, as signed off
  when these runs were made. That form reads about 3 dB too much gain at slow_hot (doc/views.rst), so the
  gains below are optimistic. They were not run again on the folded netlist.
- The other four blocks are schematics.

The benches are the block benches bias, bb, lo_path and core (benches/blocks/), the core's own bench with the
LO path in place of the ideal square (core_lo_path, the bench of the core's gain row), lo_in_start and
lo_in_loop. The mixer, lodrive, compression, sleep, burst and stress benches were not run at the crossings.

The reference rows come from the same decks at the locked corners. bias and bb were run by
``signoff sim benches/blocks.toml bias bb -j 3``. The others were run at the locked corners through a
scratch configuration under build/ that includes the locked limits and lists the same benches and extracted
core, which is not committed. They agree with the sign-off figures wherever both exist.

Results
-------

The rows that the figures map to are the core's gain (at least -12 dB), lo_in_startup (at most 150 ns) and
lo_in_stability (at least 60 deg). The other figures are read against the plan's block targets, which are
vbn and vbp at least 50 mV inside the rails, bias time constants of 10 ns or less, a baseband pole of 1 to
3 GHz, at most 6 ohm from each baseband node to vss at 5.8 GHz, and a duty of 50 +/- 3 % at lo_x.

.. list-table:: Bias and baseband network
   :header-rows: 1

   * - Corner
     - Rail margin of vbn, vbp (mV)
     - Tail (mA)
     - Slowest bias t63 (ns)
     - vcm wake tau (ns)
     - Baseband pole (GHz)
     - Baseband to vss (ohm)
   * - slow_cold_high_supply
     - 139
     - 6.99
     - 5.9
     - 9.7
     - 1.15
     - 5.91
   * - fast_hot_low_supply
     - 205
     - 6.88
     - 5.5
     - 10.1
     - 1.02
     - 4.83
   * - sf_cold_low_supply
     - 89
     - 7.13
     - 7.0
     - 9.9
     - 1.15
     - 5.91
   * - fs_cold_low_supply
     - 92
     - 7.00
     - 6.5
     - 10.3
     - 1.15
     - 5.91
   * - sf_hot_low_supply
     - 149
     - 7.08
     - 6.1
     - 8.5
     - 1.24
     - 5.88
   * - fs_hot_low_supply
     - 164
     - 6.99
     - 5.8
     - 8.3
     - 1.24
     - 5.88
   * - slow_hot_cap_wcs
     - 116
     - 7.21
     - 7.4
     - 10.2
     - 1.02
     - 4.83
   * - slow_cold_rc_wcs
     - 56
     - 7.25
     - 9.6
     - 14.2
     - 0.95
     - 4.86
   * - fast_cold_res_wcs
     - 234
     - 6.73
     - 4.8
     - 9.7
     - 1.15
     - 5.91
   * - slow_cold (reference)
     - 56
     - 7.25
     - 8.0
     - 11.0
     - 1.15
     - 5.91
   * - slow_hot (reference)
     - 116
     - 7.21
     - 6.6
     - 8.4
     - 1.24
     - 5.88
   * - fast_hot (reference)
     - 295
     - 6.70
     - 5.0
     - 10.0
     - 1.02
     - 4.83

The lo_path bench drives lo_x into cutring_core itself, as lo_in_start does, with the switches on vcm, the
gate biases as in the core at slow_cold and the buffer off. The drivers have a supply source of their own, so
their current is read apart from the chain's. A one-period window of lo_x is good when lo_x crosses half the
supply once upwards and once downwards, its duty is within 50 +/- 3 %, and it reaches below 30 % and above
70 % of the supply. Past those two levels each driver's DC output is within about 1 % of its rail at every
locked and crossed corner, so such a swing switches both drivers fully. This was read from a DC sweep of lo_x
into the extracted core at each corner, run by ``signoff sim`` from a scratch deck under build/ that is not
committed. t_wake_lo_x runs from ena at half the supply to the end of the last bad window after en rises from
sleep, with the LO at -6 dBm, and the run fails when the last window is still bad. The levels of lo_x are
recorded but no longer held to 10 % of the rails. Rise and fall are timed from 30 to 70 % of the supply. A
driver's swing is taken from its lowest to its highest level, so it exceeds 100 % where an edge overshoots
the rails.

The table comes from ``signoff sim benches/crossed.toml lo_path -j 3`` and, for the reference rows, from the
scratch configuration at the locked corners, both on the extracted core. Unlike the other tables, it was run
with chain stage 1's shorter feedback in place (see Phase margin of chain stage 1 under Failures).

.. list-table:: LO path
   :header-rows: 1

   * - Corner
     - lo_x duty at +3 / -6 dBm (%)
     - lo_x low / high at +3 dBm (V)
     - lo_x swing at +3 / -6 dBm (% of vdd)
     - drv_n / drv_p swing at +3 dBm (% of vdd)
     - lo_x rise / fall at +3 dBm (ps)
     - Chain / drivers at +3 dBm (mA)
     - t_wake_lo_x at -6 dBm (ns)
     - lo_path
   * - slow_cold_high_supply
     - 50.0 / 50.3
     - 0.025 / 1.287
     - 95.6 / 95.4
     - 99.1 / 102.6
     - 15.1 / 14.1
     - 5.18 / 2.47
     - 10.0
     - runs
   * - fast_hot_low_supply
     - 50.8 / 51.2
     - 0.251 / 0.838
     - 54.3 / 44.5
     - 85.9 / 92.5
     - 42.7 / 40.5
     - 2.87 / 2.05
     - 21.4
     - runs
   * - sf_cold_low_supply
     - 52.7 / 52.7
     - 0.074 / 1.032
     - 88.7 / 88.2
     - 97.0 / 101.9
     - 16.8 / 17.6
     - 4.42 / 1.98
     - 19.7
     - runs
   * - fs_cold_low_supply
     - 48.8 / 48.8
     - 0.049 / 1.008
     - 88.8 / 88.5
     - 96.2 / 101.9
     - 17.5 / 15.8
     - 4.51 / 1.96
     - 9.3
     - runs
   * - sf_hot_low_supply
     - 53.9 / 54.3
     - 0.226 / 0.910
     - 63.3 / 56.7
     - 85.3 / 92.4
     - 33.8 / 33.2
     - 3.46 / 1.82
     - none
     - fails
   * - fs_hot_low_supply
     - 48.4 / 48.0
     - 0.135 / 0.893
     - 70.1 / 66.0
     - 86.7 / 94.7
     - 29.4 / 26.6
     - 3.93 / 1.84
     - 9.1
     - runs
   * - slow_hot_cap_wcs
     - 51.6 / 51.6
     - 0.163 / 0.908
     - 69.0 / 65.8
     - 75.4 / 85.2
     - 29.9 / 28.6
     - 3.98 / 1.54
     - 13.4
     - runs
   * - slow_cold_rc_wcs
     - 50.8 / 51.2
     - 0.079 / 0.992
     - 84.5 / 84.2
     - 89.8 / 98.2
     - 19.2 / 18.6
     - 4.11 / 1.79
     - 12.6
     - runs
   * - fast_cold_res_wcs
     - 50.0 / 50.0
     - 0.015 / 1.302
     - 97.5 / 97.3
     - 99.8 / 101.9
     - 15.2 / 14.3
     - 5.05 / 2.70
     - 1.4
     - runs
   * - slow_cold (reference)
     - 51.2 / 51.6
     - 0.084 / 0.987
     - 83.6 / 83.2
     - 89.7 / 98.1
     - 19.7 / 19.0
     - 4.12 / 1.76
     - 12.9
     - runs
   * - slow_hot (reference)
     - 51.6 / 52.0
     - 0.174 / 0.900
     - 67.2 / 63.4
     - 74.1 / 83.7
     - 31.2 / 29.9
     - 3.98 / 1.50
     - 13.4
     - runs
   * - fast_hot (reference)
     - 50.0 / 50.0
     - 0.041 / 1.275
     - 93.5 / 93.0
     - 97.5 / 100.3
     - 17.4 / 16.6
     - 5.31 / 2.83
     - 1.4
     - runs

.. list-table:: Core, start-up and loop
   :header-rows: 1

   * - Corner
     - Core gain, ideal lo_x (dB)
     - Core gain with LO path (dB)
     - LO feedthrough with LO path (dBc)
     - t_start_ns
     - Least phase margin (deg)
   * - slow_cold_high_supply
     - -4.60
     - -4.72
     - -46.6
     - 15.8
     - 55.9 (stage 1)
   * - fast_hot_low_supply
     - -7.15
     - -7.56
     - -45.0
     - 21.4
     - 75.3
   * - sf_cold_low_supply
     - -5.26
     - -5.54
     - -45.3
     - 16.9
     - 64.1
   * - fs_cold_low_supply
     - -5.48
     - -5.72
     - -45.2
     - 15.8
     - 61.9
   * - sf_hot_low_supply
     - -7.38
     - -7.96
     - -43.6
     - 18.2
     - 73.3
   * - fs_hot_low_supply
     - -7.56
     - -8.05
     - -43.7
     - 16.0
     - 73.1
   * - slow_hot_cap_wcs
     - -7.52
     - -8.57
     - -42.3
     - 16.9
     - 75.2
   * - slow_cold_rc_wcs
     - -5.28
     - -5.74
     - -43.8
     - 17.2
     - 66.5
   * - fast_cold_res_wcs
     - -4.60
     - -4.71
     - -48.0
     - 5.5
     - 73.0
   * - slow_cold (reference)
     - -5.41
     - -5.88
     - -43.7
     - 17.2
     - 66.7
   * - slow_hot (reference)
     - -7.65
     - -8.78
     - -42.3
     - 16.9
     - 74.2
   * - fast_hot (reference)
     - -6.50
     - -6.65
     - -46.4
     - 5.4
     - 75.0

The least phase margin is that of chain stage 1 at every corner in the table. The core's gain holds the row
with 3.4 dB or more to spare at every crossing, and the worst crossing (slow_hot_cap_wcs) is 0.2 dB better
than slow_hot. Start-up is 21.4 ns or less against 150 ns.

Failures
--------

Phase margin of chain stage 1
  The row lo_in_stability is missed at slow_cold_high_supply, where stage 1 reads 55.9 deg. The same bench
  swept over the supply (``signoff sim benches/crossed.toml lo_in_loop --corner
  slow_cold_high_supply,fs_cold_low_supply,sf_cold_low_supply --at vdd=1.08,1.2,1.32 -j 3``) also reads
  59.4 deg for ss at 1.2 V and 58.8 deg for fs at 1.2 V, both at -20 C. At ss and -20 C the chain draws
  more current as the supply rises, 6.7 mA without LO at 1.32 V against 4.7 mA at 1.08 V (lo_path bench),
  because the offset reference's current grows with the supply while the diode stack that it subtracts still
  conducts little. Stage 1's loop gain rises from 11.3 to 13.4 and its unity-gain frequency from 775 to
  865 MHz, and its margin falls.

  Mended. The chain now carries the two changes below, and the crossing is held as the row
  lo_in_stability_cold_high_supply (lo_in_loop at slow_cold with vdd = 1.32 V) in signoff/cutring.toml. With
  the mend, ``signoff sim benches/crossed.toml lo_in_loop -j 3`` reads 64.9 deg at slow_cold_high_supply,
  66.5 deg at fs_cold_low_supply and 69.5 deg or more at the other crossings, and the locked corners read
  71.4 deg or more.

  A copy of the chain with the two changes was first run through the same benches. The offset reference subtracts the
  whole stack current (xtrip_m 1 um wide in place of 0.85 um), and stage 1's feedback resistors are 25 um
  long in place of 35 um with xsrc1 and xsnk1 widened in proportion (3.9 and 1.95 um), which keeps its offset
  voltage. The least margin over the nine crossings and the five locked corners was then 64.9 deg
  (slow_cold_high_supply), and 63.5 deg over the supply sweep above. The core's gain with the LO path at tt,
  slow_cold, slow_hot, fast_cold, slow_hot_cap_wcs and fs_hot_low_supply moved by 0.18 dB or less (-8.96 dB
  at slow_hot), and t_start_ns at slow_cold_high_supply, slow_cold and slow_hot stayed under 19 ns. The
  mixer, lodrive, burst and compression benches were not run on that copy.

lo_x swing at 85 C and 1.08 V
  The lo_path bench first required every LO period of lo_x to reach below 10 % and above 90 % of the
  supply, and loaded lo_x with replicas of the drivers and switch gates (7.5 and 17 um driver nMOS, gates of
  124 and 296 um) that no longer followed cutring_core (14 and 32 um, switches of 66 and 162 um). At
  slow_hot and at the four crossings at 85 C and 1.08 V, lo_x came no nearer than 0.11 to 0.13 V to one of
  the rails, so every window failed and the run ended with an error. The core's gain with the LO path was
  -7.6 to -8.6 dB there, so no row was missed.

  The bench now takes cutring_core as its load and judges each window by the swing that switches the drivers
  (see Results). At 85 C and 1.08 V lo_x then swings 54 to 70 % of the supply at +3 dBm, and every window is
  good except at sf_hot_low_supply, whose duty is out (below). At slow_hot the drivers swing 74 and 84 % of
  the supply, so they still do not come within 10 % of the rails there.

  The least margin is at fast_hot_low_supply with the LO at -6 dBm, where lo_x spans 0.305 to 0.786 V
  against levels of 0.324 and 0.756 V. The same bench on a scratch copy of the cells with the chain as it was
  before stage 1's change read 0.173 to 0.913 V there, and 74 against 63 % of swing at sf_hot_low_supply at
  +3 dBm. The chain then drew 3.70 mA at fast_hot_low_supply against 2.87 mA now. With the current chain
  the core's gain with the LO path is -7.88 dB at fast_hot_low_supply and -8.20 dB at sf_hot_low_supply
  (``signoff sim benches/crossed.toml core_lo_path --corner fast_hot_low_supply,sf_hot_low_supply -j 2``),
  against -7.56 and -7.96 dB in the table above, so no row is missed.

  ``make blocks`` runs the same deck through benches/blocks.toml, which keeps the schematic core because
  the stress bench there reads the core's devices by name. The schematic core loads lo_x more, because the
  kit's MOS model adds a pre-layout allowance to the gate overlap of every schematic device (pre_layout=1),
  and the extracted devices carry pre_layout=0. At slow_hot lo_x spans 0.210 to 0.870 V on the schematic,
  0.174 to 0.900 V extracted, and 0.178 to 0.900 V on a scratch copy of the schematic with pre_layout=0.
  Every locked corner passes on the schematic as well (``signoff sim benches/blocks.toml lo_path --corner
  tt,slow_cold,slow_hot,fast_cold,fast_hot -j 3``).

Duty at sf_hot_low_supply
  lo_x reads 53.9 and 54.3 % at +3 and -6 dBm, against 50 +/- 3 %, so the last window of the wake-up run
  is bad and the lo_path run fails. The chain before stage 1's change read 53.1 and 53.5 % on the same bench,
  and 52.7 and 53.1 % with the replica loads. fs_hot_low_supply reads 48.4 and 48.0 %, so the spread
  between the skewed corners is 5.5 % at +3 dBm and 6.3 % at -6 dBm, centred near 51.2 %. Centring it
  would bring the +3 dBm figures inside the target and leave those at -6 dBm 0.15 % outside. The core's gain
  at sf_hot_low_supply is -8.20 dB, so no row is missed. No mend was tried.

Slower networks at slow_cold_rc_wcs
  With both passives at wcs the baseband pole falls to 0.95 GHz (1.15 GHz at slow_cold), the pMOS gate
  network's time constant against vcm rises from 1.96 to 2.40 ns, and vcm recovers at wake with 14.2 ns
  against 11.0 ns at slow_cold. These exceed the plan's 1 GHz, 2 ns and 10 ns, and the last is already
  exceeded at slow_cold. The pole costs about 0.1 dB at 150 MHz. The core bench with the LO path found its two
  windows settled at this crossing. The burst bench was not run, so the wake-up row is not shown here.
