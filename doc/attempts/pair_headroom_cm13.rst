Pair headroom at 1.3 V common mode
==================================

The row pair_headroom_cm13 holds the main pair in saturation at the trip point of each edge with INN and the window at 1.3 V. It supports the stretch rows thr_upper_cm and thr_lower_cm. Since the headroom testbench measures at the trip point, with INP at 1.3 V plus the threshold, the row is missed at ss_cold (ss, 1.62 V, -40 C) by 105.8 mV in the CI run of commit 6ea8f5f, and the stretch thresholds read +120.6 mV and -81.6 mV there.

Analysis
--------

The conducting pair device stays saturated while INP <= VDD - VSG(P1) + VGS(M1) - VDSAT(M1), and the tail sink needs its drain above about 150 mV, so INP >= 0.15 V + VGS of the pair at the lower edge. At ss_cold the PMOS LVT diode drops 1.01 V (threshold near 0.69 V at -40 C) and the pair's VDSAT is 0.19 V, which leaves a common-mode span of about 0.27 V for INP. The stretch range asks for INP from 0.9 V (1.0 V less the threshold) to 1.4 V, a span of 0.5 V. The replica loop fixes the pair's overdrive through the window, so a wider pair does not lower VGS, and the kit has no PMOS of lower threshold than pfet_01v8_lvt.

Attempts
--------

Each attempt changed the core and the replica alike (the replica keeps a fifth of the core's W/L) and was run with ``signoff sim signoff/window.toml headroom threshold --corner ss_cold,tt`` and ``signoff sim signoff/window.toml delay --corner fs_hot`` on a copy of commit 6ea8f5f, schematic. The figures are at ss_cold unless named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair at 1.3 V (mV)
     - Pair at 1.1 V (mV)
     - Tail at 1.0 V (mV)
     - Thresholds at 1.3 V (mV)
     - Exit at fs_hot (ns)
     - Other cost
   * - as built (PMOS W = 20.1 um, L = 1.34 um, LVT pairs)
     - -105.8
     - 18.9
     - 82.1
     - +120.6, -81.6
     - 14.0
     -
   * - 1: PMOS W/L 18 at the same area (W = 22 um, L = 1.23 um)
     - -92.0
     - 44.8
     - 81.7
     - +114.6, -84.2
     - 13.4
     - threshold sigma 4.40 and 4.56 mV over 50 samples at tt, above the 4.3 mV design target
   * - 2: PMOS of twice the width (W = 40.2 um, L = 1.34 um)
     - -55.0
     - 109.4
     - 81.3
     - +105.7, -91.2
     - 16.7
     - twice the mirror gate capacitance, 3.3 ns of delay margin against the 5 ns aimed for
   * - 3: pairs of standard threshold (nfet_01v8, same W and L)
     - -35.5
     - 116.3
     - -14.3
     - +102.6, -92.4
     - 13.5
     - the tail row at 1.0 V fails instead, and the tail drain sits at 136 mV

None of the three brings the pair into saturation at 1.3 V, and the two that come nearest give up the delay margin or the tail headroom at 1.0 V. The row stays open with its best figure of the present design, -105.8 mV. A wider common-mode range at 1.62 V needs a different load (for example a PMOS mirror whose diode is level-shifted, so that the pair drain sits above VDD - VSG), which is a change of the architecture.

Level-shifted PMOS load
-----------------------

The PMOS masters P1 and P2 and their copies are now pfet_01v8 of the same size, and the masters' gates sit on G1 and G2 instead of on their drains. An nfet_01v8 source follower (W = 4 um, L = 2 um) from each pair drain holds its master gate a VGS below the drain, and one tail unit on VTG sinks it with Ib/10. The pair drain therefore sits at VDD - VSG(P1) + VGS(F1), a follower's VGS (about 0.8 V) above the masters' gates. A 6 um MIM capacitor from each drain to its master gate passes fast steps that the sink alone would slew too slowly. The replica's loads follow with the same followers at half width on Ib/20 sinks, so RD1 sits at D1 and the loop sees the core's law. The standard-threshold master cannot take a larger shift, because at 125 C it leaves saturation once its gate sits more than about 0.8 V below its drain (document "Design failures", section "Follower shift too large when hot").

The figures below come from ``signoff sim signoff/window.toml threshold symmetric headroom delay loop supply model startup function tempco --corner tt,ss_cold,ss_hot,fs_hot,ff_hot --samples 0 -j 3`` with wc_core, wc_replica and wc_out extracted, on the working tree of commit 7c072d5 (2026-12-26). Margins are VDS - VDSAT in mV, the least over both trip points, and the load, follower and sink margins are also the least over 1.0, 1.1 and 1.3 V common mode, core and replica.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair at 1.0 V (mV)
     - Pair at 1.1 V (mV)
     - Pair at 1.3 V (mV)
     - Masters (mV)
     - Sinks (mV)
     - Thresholds at 1.3 V (mV)
     - Exit (ns)
   * - tt
     - 717.5
     - 628.7
     - 450.9
     - 185.4
     - 388.3
     - +98.8, -98.6
     - 9.8
   * - ss_cold
     - 458.0
     - 368.6
     - 189.7
     - 310.4
     - 61.8
     - +98.6, -98.2
     - 8.7
   * - ss_hot
     - 591.1
     - 503.2
     - 326.8
     - 81.7
     - 380.1
     - +99.8, -99.4
     - 15.6
   * - fs_hot
     - 674.4
     - 586.5
     - 410.0
     - 9.2
     - 436.5
     - +100.8, -100.6
     - 15.7
   * - ff_hot
     - 985.8
     - 897.8
     - 721.2
     - 16.4
     - 763.6
     - +100.8, -100.6
     - 13.9

Every row holds at every locked corner: pair_headroom_cm13 by 189.7 mV at worst, the stretch thresholds at 1.3 V between +98.6 and +100.8 mV and between -98.2 and -100.6 mV, and the new rows pair_headroom_clear, load_headroom, follower_headroom and sink_headroom. The exit delay does not grow (the slowest exit is 15.7 ns at fs_hot against 17.3 ns in the CI run of commit fd7d300). The cost is 14 uA more supply current at tt (267.3 uA), and 22 um of core height and 21 um of replica height.

The thin margin is the masters' at the hot corners: 9.2 mV at fs_hot and 16.4 mV at ff_hot. Doubling the sinks from Ib/20 to Ib/10, which the function testbench needed, raised the followers' VGS and took about 49 mV from the 58.0 mV that the masters had at fs_hot with Ib/20 sinks (document "Design failures", section "Level shift without a bypass"). Followers of twice the width would give it back at the cost of about 45 mV of pair margin at sf_cold and 1.3 V; this was not run. The mismatch of the masters and followers is not in these figures.

The local loop of each master (drain, follower, gate) rings little. A copy of the delay testbench that writes out D1, G1, D2 and G2 was run at ss_hot with the three drawn blocks extracted (signoff sim, working tree of commit 7c072d5, the copy not kept in the project). After the step from the band centre to 50 mV beyond the upper edge, D1 undershoots its new level by 129 mV and then overshoots by 9 mV, and every node is within 5 mV of its level 64 ns after the step. After the jump from +151 to -151 mV, D2 falls 412 mV below its new level while the sink brings G2 down, then the nodes swing by 18 mV and 6 mV about it, each half-period of about 30 ns four to twenty times smaller than the one before, and settle within 5 mV in 95 ns.

Other rows of the same run: thresholds 98.2 to 101.0 mV over the corners, symmetric thresholds 98.4 to 100.8 mV, drift 2.2 mV at worst, loop phase margin 71.8 degrees at tt and 80 to 86 degrees at the other corners, start-up 2.16 us at worst, model error 0.18 mV at worst, tail_headroom 81.7 mV and ea_headroom 41.0 mV (fs_hot), and no flag error in the function testbench at any corner. inband_entry stays open at 20.2 to 35.1 ns.
