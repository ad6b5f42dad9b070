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
