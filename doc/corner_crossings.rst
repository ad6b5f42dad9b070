Corner crossings
================

The sign-off corners are tt, ss_cold, ss_hot, fs_hot and ff_hot. The ranges of the specification allow more combinations than these, and each short testbench (threshold, symmetric, delay, loop, startup, supply and headroom) is run once at each of them outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high_vdd
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 125
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - -40, 125
     - high
   * - fs_cold
     - fs
     - 1.62
     - -40
     - high
   * - ss_hot_low_passives
     - ss
     - 1.62
     - 125
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98
     - 125
     - high

fs at 1.62 V and 125 C is the locked corner fs_hot, so CI covers it. The passive crossings differ from ss_hot and ff_hot only in the resistor and capacitor models.

The locked limits file cannot take more corners, and every configuration under signoff/ is run whole by CI. The crossings are therefore [[corner]] entries of runs/corners.toml, which includes signoff/window.toml and with it the locked limits, so the rows and testbenches are exactly those of the sign-off. ``make crossings`` runs ``signoff sim runs/corners.toml threshold symmetric delay loop startup supply headroom --corner NAME`` once for each crossing and writes the table below. One call per crossing is needed because signoff leaves a row out of values.csv at every corner of a call when one of its runs fails. A supply crossing alone can also be run on a locked corner with ``--at vdd=...``.

Each cell is the worst value of the row at that crossing, where a row has several points (the common-mode rows at 1.0 V and 1.3 V). Rows with a single corner in the sign-off (supply current) are run at every crossing here.

.. crossings: written by scripts/run_tables.py

Figures from ``make crossings``, run on 2026-12-25 on commit eda66d4, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics. Missed: thr_upper_cm at sf_cold, thr_lower_cm at sf_cold, supply_current at ss_cold_high_vdd, supply_current at sf_cold, supply_current at fs_cold, pair_headroom at sf_cold, pair_headroom_cm13 at sf_cold, pair_headroom_cm13 at sf_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high_vdd (ss, 1.98 V, -40 C, passives high)
     - ff_hot_low_vdd (ff, 1.62 V, 125 C, passives low)
     - sf_cold (sf, 1.62 V, -40 C, passives high)
     - sf_hot (sf, 1.62 V, 125 C, passives high)
     - fs_cold (fs, 1.62 V, -40 C, passives high)
     - ss_hot_low_passives (ss, 1.62 V, 125 C, passives low)
     - ff_hot_high_passives (ff, 1.98 V, 125 C, passives high)
   * - thr_upper
     - >= 88 and <= 112 mV
     - 98.8
     - 100.6
     - 105.8
     - 100.4
     - 98.2
     - 100.0
     - 101.6
   * - thr_lower
     - >= -112 and <= -88 mV
     - -98.6
     - -100.2
     - -90.8
     - -99.8
     - -97.8
     - -99.8
     - -101.2
   * - thr_upper_cm
     - >= 88 and <= 112 mV
     - 98.8
     - 100.6
     - 201.8 (missed)
     - 106.0
     - 98.2
     - 100.8
     - 101.6
   * - thr_lower_cm
     - >= -112 and <= -88 mV
     - -98.4
     - -100.2
     - -73.2 (missed)
     - -97.6
     - -96.8
     - -99.4
     - -101.4
   * - thr_upper_symmetric
     - >= 88 and <= 112 mV
     - 98.6
     - 100.4
     - 94.2
     - 100.0
     - 98.0
     - 99.8
     - 101.4
   * - thr_lower_symmetric
     - >= -112 and <= -88 mV
     - -98.6
     - -100.4
     - -94.2
     - -100.0
     - -98.0
     - -99.8
     - -101.4
   * - delay_upper
     - <= 20 ns
     - 7.9
     - 15.5
     - 9.6
     - 15.4
     - 8.7
     - 16.6
     - 15.7
   * - delay_lower
     - <= 20 ns
     - 8.2
     - 15.7
     - 10.1
     - 15.7
     - 8.9
     - 16.8
     - 15.8
   * - loop_pm
     - >= 50 deg
     - 72.1
     - 78.4
     - 62.7
     - 83.6
     - 72.9
     - 78.0
     - 84.6
   * - startup
     - <= 3 us
     - 2.2
     - 1.6
     - 2.0
     - 1.9
     - 2.1
     - 1.8
     - 2.0
   * - supply_current
     - <= 300 uA
     - 368.4 (missed)
     - 181.5
     - 309.3 (missed)
     - 176.9
     - 363.3 (missed)
     - 172.4
     - 186.6
   * - pair_headroom_cm10
     - >= 0 mV
     - 460.5
     - 426.8
     - 15.3
     - 220.8
     - 294.3
     - 313.9
     - 788.4
   * - pair_headroom
     - >= 0 mV
     - 372.1
     - 339.5
     - -55.8 (missed)
     - 133.8
     - 206.2
     - 226.9
     - 700.9
   * - pair_headroom_cm13
     - >= 0 mV
     - 194.8
     - 164.6
     - -199.8 (missed)
     - -32.3 (missed)
     - 33.8
     - 53.9
     - 525.5
   * - tail_headroom
     - >= 0 mV
     - 81.8
     - 231.2
     - 121.8
     - 235.4
     - 74.4
     - 196.9
     - 234.3
   * - ea_headroom
     - >= 0 mV
     - 393.9
     - 100.5
     - 170.0
     - 300.1
     - 273.2
     - 262.4
     - 171.5

.. end of crossings

Findings
--------

The figures in this section come from the run named in the table above.

sf at 1.62 V and -40 C is the worst crossing. With INN and the window at 1.1 V both thresholds hold (105.8 mV and -90.8 mV), but the main pair sits 55.8 mV below saturation at the upper trip point, so the window is already skewed by the triode compression of the conducting device. At 1.3 V common mode the thresholds read 201.8 mV and -73.2 mV. The symmetric drive, in which the input common mode follows the window's, reads +/-94.2 mV there. At sf, 1.62 V and 125 C the pair is 32.3 mV below saturation at the trip point at 1.3 V common mode, although both thresholds hold (106.0 mV and -97.6 mV there). Both crossings are on the open-items list, together with the same shortfall at ss_cold and 1.3 V on the locked corners. The fix is a mirror load that leaves the pair's drain higher, in core and replica alike, and it is not made yet.

The supply current exceeds 300 uA at the three cold crossings (368.4 uA at ss with 1.98 V, 309.3 uA at sf and 363.3 uA at fs), because the loop raises the tail current where the mobility is high. The specification states the supply current at typical process only, so these are listed and not held to the row.

Delay, loop phase margin and start-up meet their limits at every crossing. The lowest phase margin is 62.7 degrees (sf at -40 C), the slowest exit 16.8 ns (ss at 125 C with low passives) and the slowest start-up 2.2 us (ss at 1.98 V and -40 C).
