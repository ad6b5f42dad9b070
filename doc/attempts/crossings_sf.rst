Pair headroom at the sf crossings
=================================

The headroom testbench holds INN and the window at the common mode and takes the main pair's VDS - VDSAT at the trip point of each edge. Two crossings outside the locked corners leave the conducting pair device out of saturation there. At sf_cold (sf, 1.62 V, -40 C) it sits 53.7 mV below saturation at the upper trip point with the common mode at 1.1 V, although the thresholds still read +105.0 mV and -90.6 mV, and at 1.3 V the thresholds read +195.0 mV and -73.0 mV. At sf_hot (sf, 1.62 V, 125 C) it sits 33.3 mV below saturation at the trip point at 1.3 V, with both thresholds held (+106.4 mV and -98.0 mV). These figures are from the working tree of commit b2b788d (2026-12-25), schematic, and match the earlier crossing run of commit c892f74. With wc_core, wc_replica and wc_out extracted the two margins read -55.8 mV and -32.3 mV.

Analysis
--------

The conducting pair device is saturated while the following holds::

   VDS - VDSAT = VDD - VSG(P1) - INP + VGS(M1) - VDSAT(M1) >= 0.

The replica loop sets Ib so that the threshold equals the window voltage, and the threshold is a fixed fraction of the pair's balanced overdrive. The pair's VDSAT is therefore about the same at every corner (0.19 V at both cold corners, 0.21 V at sf_hot), and the margin is left to the PMOS diode drop and the pair's threshold.

The operating points below were printed by ngspice from a copy of the headroom testbench's deck at each corner, whose control section was replaced by one operating point with the difference held at the upper trip point that the testbench measured (working tree of commit b2b788d, 2026-12-25, schematic). ss_cold, where the row at 1.1 V is met, is shown for comparison.

.. list-table::
   :header-rows: 1

   * - Case
     - INP (V)
     - VSG(P1) (V)
     - \|Vth\| of P1 (V)
     - Pair current (uA)
     - VGS(M1) (V)
     - Vth of M1 (V)
     - VDSAT(M1) (V)
     - TAIL (V)
     - VDS(M1) (V)
   * - ss_cold, 1.1 V
     - 1.199
     - 1.008
     - 0.690
     - 67.3
     - 0.798
     - 0.588
     - 0.192
     - 0.401
     - 0.211
   * - sf_cold, 1.1 V
     - 1.205
     - 1.034
     - 0.750
     - 58.4
     - 0.756
     - 0.550
     - 0.190
     - 0.449
     - 0.137
   * - sf_hot, 1.3 V
     - 1.406
     - 0.711
     - 0.432
     - 26.5
     - 0.675
     - 0.469
     - 0.211
     - 0.731
     - 0.178

In the kit's sf models at -40 C the PMOS LVT diode's threshold is 60 mV above its ss value, and the NMOS LVT pair's threshold is 38 mV below it. The diode therefore drops 26 mV more although it carries less current, and the smaller VGS lets the tail sit 48 mV higher. Together they cost 73 mV against ss_cold, which turns the 18.9 mV margin there into -53.7 mV. At 1.3 V the pair at sf_cold has 30 mV across it and the trip point moves out to +195 mV. At sf_hot the diode drop is small, but the pair's VGS is small as well, so at 1.3 V the tail sits at 0.73 V and the margin falls 33 mV short. Since VDSAT is held by the loop, the margin can only be won by a smaller diode drop (a larger PMOS W/L) or a larger pair threshold, which are the attempts below.

Attempts
--------

Each attempt changed xschem/wc_core.devices and xschem/wc_replica.devices alike on a copy of commit b2b788d, and the replica's PMOS units kept a fifth of the core's W/L (W/L 3 against 15 in the present design). The netlists were rebuilt with ``make netlist``. The layouts were not redrawn, so every attempt was run on the schematic and is compared with the present design's schematic figures. The runs, all on 2026-12-25, were:

- ``signoff sim -j 2 --samples 0 runs/corners.toml headroom threshold --corner sf_cold,sf_hot --schematic``, and for the present design the same without ``--schematic`` (extracted)
- ``signoff sim -j 2 --samples 0 signoff/window.toml delay --corner fs_hot --schematic``
- ``signoff sim -j 2 --samples 0 signoff/window.toml headroom --corner ss_cold --schematic`` for the cost at the locked corner

The attempts are those of the document "Pair headroom at 1.3 V common mode":

1. PMOS W/L 18 at the same area, W = 22 um and L = 1.23 um in the core, W = 9.85 um and L = 2.75 um in the replica.
2. PMOS of twice the width, W = 40.2 um and L = 1.34 um in the core, W = 18 um and L = 3 um in the replica.
3. Pairs of standard threshold (nfet_01v8) with the same W and L, in the core and the replica. The headroom testbench's twin devices of the pair were changed to nfet_01v8 in the same copy, so that the margins are read from the device that is simulated.

Pair margins are VDS - VDSAT in mV, and thresholds are upper and lower in mV.

.. list-table::
   :header-rows: 1

   * - Design
     - sf_cold, pair at 1.1 V
     - sf_cold, thresholds at 1.1 V
     - sf_cold, pair at 1.3 V
     - sf_cold, thresholds at 1.3 V
     - sf_hot, pair at 1.3 V
     - sf_hot, thresholds at 1.3 V
   * - present design, extracted
     - -55.8
     - +105.8, -90.8
     - -199.8
     - +201.8, -73.2
     - -32.3
     - +106.0, -97.6
   * - present design, schematic
     - -53.7
     - +105.0, -90.6
     - -193.0
     - +195.0, -73.0
     - -33.3
     - +106.4, -98.0
   * - 1: PMOS W/L 18 at the same area
     - -34.6
     - +102.0, -92.6
     - -159.8
     - +160.2, -73.8
     - -12.9
     - +104.6, -99.1
   * - 2: PMOS of twice the width
     - 20.0
     - +98.2, -95.4
     - -127.8
     - +133.6, -81.0
     - 49.2
     - +101.9, -100.2
   * - 3: pairs of standard threshold
     - 34.9
     - +98.6, -95.6
     - -89.6
     - +112.8, -84.2
     - 52.4
     - +101.0, -99.2

The cost of each attempt, on the schematic. The tail margin is the tail drain less 150 mV at 1.0 V common mode.

.. list-table::
   :header-rows: 1

   * - Design
     - Exit at fs_hot (ns)
     - Tail at sf_cold (mV)
     - Tail at ss_cold (mV)
     - Other cost
   * - present design
     - 12.31, 12.36
     - 123.2
     - 82.1
     -
   * - 1
     - 11.81, 11.86
     - 121.5
     - 81.7
     - threshold sigma of 4.40 and 4.56 mV over 50 samples at tt (commit 6ea8f5f, in "Pair headroom at 1.3 V common mode"), above the 4.3 mV design target; not rerun here
   * - 2
     - 15.07, 15.13
     - 119.8
     - 81.3
     - 2.8 ns more exit delay, leaving 4.9 ns of schematic margin at fs_hot against the 5 ns that the delay budget keeps for extraction; twice the PMOS gate area in both drawn blocks
   * - 3
     - 11.90, 11.95
     - 18.2
     - -14.3
     - tail_headroom fails at ss_cold, a locked corner where the present design meets it

Threshold sigma at tt was not run for attempts 2 and 3.

Conclusion
----------

Attempts 2 and 3 bring the pair into saturation at both sf crossings where the thresholds are still held (sf_cold at 1.1 V and sf_hot at 1.3 V), but each gives up a margin at a locked corner. Attempt 3 moves the headroom failure from the pair to the tail sink and misses tail_headroom at ss_cold. Attempt 2 costs 2.8 ns of exit delay at fs_hot, the slowest corner, and falls short of the 5 ns schematic margin. Attempt 1 costs nothing at these corners but leaves both crossings out of saturation. None of the three holds the thresholds at sf_cold and 1.3 V common mode, where the nearest reading is +112.8 mV. The present design is kept, and the crossings stay listed with its figures: -53.7 mV at sf_cold and 1.1 V and -33.3 mV at sf_hot and 1.3 V on the schematic (-55.8 mV and -32.3 mV extracted), with the thresholds at sf_cold and 1.3 V at +195.0 mV and -73.0 mV. Holding the pair in saturation at 1.3 V needs a mirror load that places the pair drain above VDD - VSG, which is a change of the architecture (document "Pair headroom at 1.3 V common mode").

Level-shifted PMOS load
-----------------------

The mirror load now holds the pair drain a follower's VGS above VDD - VSG of a standard-threshold master (document "Pair headroom at 1.3 V common mode", section "Level-shifted PMOS load"). The crossings at 1.62 V were run with ``signoff sim -j 1 --samples 0 runs/corners.toml headroom threshold --corner sf_cold,sf_hot,fs_cold`` on the working tree of commit 7c072d5 (2026-12-26, wc_core, wc_replica and wc_out extracted), and fs_hot comes from the locked-corner run of that section. ``make crossings`` was not run whole. Margins are VDS - VDSAT in mV at the trip points, and thresholds are upper and lower in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair at 1.0 V
     - Pair at 1.1 V
     - Pair at 1.3 V
     - Masters
     - Sinks
     - Thresholds at 1.1 V
     - Thresholds at 1.3 V
   * - sf_cold
     - 340.6
     - 251.0
     - 72.6
     - 382.5
     - 30.8
     - +98.4, -98.2
     - +98.8, -97.8
   * - sf_hot
     - 474.1
     - 386.1
     - 209.5
     - 154.8
     - 346.1
     - +99.8, -99.6
     - +99.8, -99.4
   * - fs_cold
     - 544.6
     - 455.5
     - 276.4
     - 235.6
     - 113.8
     - +98.6, -98.4
     - +98.6, -98.4
   * - fs_hot
     - 674.4
     - 586.5
     - 410.0
     - 9.2
     - 436.5
     - +100.8, -100.6
     - +100.8, -100.6

The pair is in saturation at both sf crossings and at fs_cold and fs_hot, at 1.0, 1.1 and 1.3 V common mode. At sf_cold it moves from -55.8 to +251.0 mV at 1.1 V, and the thresholds at 1.3 V move from +201.8 and -73.2 mV to +98.8 and -97.8 mV. At sf_hot and 1.3 V it moves from -32.3 to +209.5 mV. The sinks keep the least margin at sf_cold, because the standard-threshold master's VSG is largest there and the sink's drain is the master's gate.

Threshold sigma over 50 fixed-seed mismatch samples at sf_cold was run with ``signoff sim -j 2 CONFIG threshold --corner sf_cold --samples 50``, where CONFIG is a configuration kept outside the project that includes signoff/window.toml and adds the corner sf_cold as runs/corners.toml does (working tree of commit 3db4ac0, the three drawn blocks extracted). The upper threshold spans 91.2 to 106.0 mV with a sigma of 2.90 mV, against 7.68 mV with the LVT diode load, and the lower threshold -103.8 to -91.4 mV with a sigma of 2.87 mV, so every sample lies inside the limits. The same run at tt was not made with the level-shifted load.
