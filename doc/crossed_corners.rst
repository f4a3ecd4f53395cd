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

- cutring_core is the extracted netlist with parallel fingers merged (``make extract``), as in sign-off.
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
3 GHz, at most 6 ohm from each baseband node to vss at 5.8 GHz, and lo_x with a duty of 50 +/- 3 % reaching
within 10 % of each rail.

.. list-table:: Bias, baseband network and LO path
   :header-rows: 1

   * - Corner
     - Rail margin of vbn, vbp (mV)
     - Tail (mA)
     - Slowest bias t63 (ns)
     - vcm wake tau (ns)
     - Baseband pole (GHz)
     - Baseband to vss (ohm)
     - lo_x duty at +3 / -6 dBm (%)
     - lo_x low / high at +3 dBm (V)
     - lo_path
   * - slow_cold_high_supply
     - 139
     - 6.99
     - 5.9
     - 9.7
     - 1.15
     - 5.91
     - 50.0 / 50.0
     - 0.038 / 1.268
     - runs
   * - fast_hot_low_supply
     - 205
     - 6.88
     - 5.5
     - 10.1
     - 1.02
     - 4.83
     - 50.0 / 50.4
     - 0.111 / 0.974
     - fails
   * - sf_cold_low_supply
     - 89
     - 7.13
     - 7.0
     - 9.9
     - 1.15
     - 5.91
     - 52.0 / 52.3
     - 0.065 / 1.037
     - runs
   * - fs_cold_low_supply
     - 92
     - 7.00
     - 6.5
     - 10.3
     - 1.15
     - 5.91
     - 48.4 / 48.4
     - 0.045 / 1.010
     - runs
   * - sf_hot_low_supply
     - 149
     - 7.08
     - 6.1
     - 8.5
     - 1.24
     - 5.88
     - 52.7 / 53.1
     - 0.124 / 0.990
     - fails
   * - fs_hot_low_supply
     - 164
     - 6.99
     - 5.8
     - 8.3
     - 1.24
     - 5.88
     - 48.0 / 48.0
     - 0.086 / 0.956
     - fails
   * - slow_hot_cap_wcs
     - 116
     - 7.21
     - 7.4
     - 10.2
     - 1.02
     - 4.83
     - 50.8 / 51.2
     - 0.118 / 0.956
     - fails
   * - slow_cold_rc_wcs
     - 56
     - 7.25
     - 9.6
     - 14.2
     - 0.95
     - 4.86
     - 50.4 / 50.5
     - 0.056 / 1.017
     - runs
   * - fast_cold_res_wcs
     - 234
     - 6.73
     - 4.8
     - 9.7
     - 1.15
     - 5.91
     - 49.6 / 49.6
     - 0.030 / 1.284
     - runs
   * - slow_cold (reference)
     - 56
     - 7.25
     - 8.0
     - 11.0
     - 1.15
     - 5.91
     - 50.4 / 50.8
     - 0.061 / 1.013
     - runs
   * - slow_hot (reference)
     - 116
     - 7.21
     - 6.6
     - 8.4
     - 1.24
     - 5.88
     - 50.8 / 51.2
     - 0.126 / 0.948
     - fails
   * - fast_hot (reference)
     - 295
     - 6.70
     - 5.0
     - 10.0
     - 1.02
     - 4.83
     - 49.6 / 50.0
     - 0.061 / 1.256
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

lo_x short of the rails at 85 C and 1.08 V
  The lo_path bench requires every LO period of lo_x to reach below 10 % and above 90 % of the supply. At
  slow_hot and at the four crossings at 85 C and 1.08 V, lo_x comes no nearer than 0.11 to 0.13 V to one of
  the rails, against 0.108 V allowed, so every window fails and the run ends with an error. The locked
  slow_hot fails in the same way, which agrees with the drivers' swing of 78 and 87 % at slow_hot that the
  mixer bench prints. The core's gain with the LO path is -7.6 to -8.6 dB at these corners, so no row is
  missed.

  The bench's driver loads no longer follow the core. They are drivers of 7.5 and 17 um nMOS with switch
  gates of 124 and 296 um, against 14 and 32 um drivers and 66 and 162 um of switches in cutring_core, so the
  bench underloads lo_x. A copy of the bench loaded by cutring_core itself, as lo_in_start is, reads lo_x
  from 0.158 to 0.913 V at slow_hot. The bench should take the core as its load, and the rail rule at 85 C and
  1.08 V should be either met by the chain or replaced by the swing that the gain needs.

Duty at sf_hot_low_supply
  lo_x reads 52.7 and 53.1 % at +3 and -6 dBm, and 53.1 and 53.5 % with the core as the load (copy above),
  against 50 +/- 3 %. fs_hot_low_supply reads 48.0 to 48.4 %, so the spread between the skewed corners is
  about 5 % and centred between 50.4 and 51.0 %. Centring it would bring both inside the target. The core's
  gain at sf_hot_low_supply is -7.96 dB, so no row is missed. No mend was tried.

Slower networks at slow_cold_rc_wcs
  With both passives at wcs the baseband pole falls to 0.95 GHz (1.15 GHz at slow_cold), the pMOS gate
  network's time constant against vcm rises from 1.96 to 2.40 ns, and vcm recovers at wake with 14.2 ns
  against 11.0 ns at slow_cold. These exceed the plan's 1 GHz, 2 ns and 10 ns, and the last is already
  exceeded at slow_cold. The pole costs about 0.1 dB at 150 MHz. The core bench with the LO path found its two
  windows settled at this crossing. The burst bench was not run, so the wake-up row is not shown here.
