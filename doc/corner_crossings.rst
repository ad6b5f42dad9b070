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

Figures from ``make crossings``, run on 2026-12-25 on commit c892f74, schematic netlists. Missed: thr_upper_cm at sf_cold, thr_lower_cm at sf_cold, supply_current at ss_cold_high_vdd, supply_current at sf_cold, supply_current at fs_cold, pair_headroom at sf_cold, pair_headroom_cm13 at sf_cold, pair_headroom_cm13 at sf_hot.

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
     - 98.6
     - 101.2
     - 105.0
     - 101.0
     - 98.2
     - 100.8
     - 102.1
   * - thr_lower
     - >= -112 and <= -88 mV
     - -98.4
     - -100.8
     - -90.6
     - -100.4
     - -97.8
     - -100.4
     - -101.8
   * - thr_upper_cm
     - >= 88 and <= 112 mV
     - 98.6
     - 101.4
     - 195.0 (missed)
     - 106.4
     - 98.2
     - 101.6
     - 102.2
   * - thr_lower_cm
     - >= -112 and <= -88 mV
     - -98.4
     - -100.8
     - -73.0 (missed)
     - -98.0
     - -96.8
     - -100.4
     - -101.8
   * - thr_upper_symmetric
     - >= 88 and <= 112 mV
     - 98.4
     - 101.0
     - 94.0
     - 100.6
     - 98.0
     - 100.6
     - 102.0
   * - thr_lower_symmetric
     - >= -112 and <= -88 mV
     - -98.4
     - -101.0
     - -94.0
     - -100.6
     - -98.0
     - -100.6
     - -102.0
   * - delay_upper
     - <= 20 ns
     - 6.2
     - 12.8
     - 6.9
     - 12.3
     - 6.6
     - 13.2
     - 13.1
   * - delay_lower
     - <= 20 ns
     - 6.2
     - 12.9
     - 7.0
     - 12.3
     - 6.7
     - 13.3
     - 13.1
   * - loop_pm
     - >= 50 deg
     - 72.1
     - 77.9
     - 62.7
     - 83.0
     - 72.7
     - 77.0
     - 83.9
   * - startup
     - <= 3 us
     - 2.2
     - 1.6
     - 2.0
     - 1.9
     - 2.1
     - 1.7
     - 2.0
   * - supply_current
     - <= 300 uA
     - 366.7 (missed)
     - 183.2
     - 306.7 (missed)
     - 178.9
     - 360.8 (missed)
     - 175.0
     - 188.5
   * - pair_headroom_cm10
     - >= 0 mV
     - 461.6
     - 423.9
     - 17.1
     - 218.7
     - 294.6
     - 310.8
     - 785.4
   * - pair_headroom
     - >= 0 mV
     - 373.1
     - 336.5
     - -53.7 (missed)
     - 131.8
     - 206.4
     - 223.8
     - 698.0
   * - pair_headroom_cm13
     - >= 0 mV
     - 195.6
     - 161.5
     - -193.0 (missed)
     - -33.3 (missed)
     - 33.9
     - 51.3
     - 522.5
   * - tail_headroom
     - >= 0 mV
     - 83.7
     - 230.0
     - 123.2
     - 234.3
     - 76.2
     - 196.4
     - 233.1
   * - ea_headroom
     - >= 0 mV
     - 395.0
     - 103.8
     - 171.1
     - 304.3
     - 274.2
     - 268.3
     - 175.6

.. end of crossings

Findings
--------

The figures in this section come from the run named in the table above.

sf at 1.62 V and -40 C is the worst crossing. With INN and the window at 1.1 V both thresholds hold (105.0 mV and -90.6 mV), but the main pair sits 53.7 mV below saturation at the upper trip point, so the window is already skewed by the triode compression of the conducting device. At 1.3 V common mode the thresholds read 195.0 mV and -73.0 mV. The symmetric drive, in which the input common mode follows the window's, reads +/-94.0 mV there. At sf, 1.62 V and 125 C the pair is 33.3 mV below saturation at the trip point at 1.3 V common mode, although both thresholds hold. Both crossings are on the open-items list, together with the same shortfall at ss_cold and 1.3 V on the locked corners. The fix is a lower PMOS gate drop at the cold corners, which costs either mirror area (delay) or overdrive (mismatch), and it is not made yet.

The supply current exceeds 300 uA at the three cold crossings (366.7 uA at ss with 1.98 V, 306.7 uA at sf and 360.8 uA at fs), because the loop raises the tail current where the mobility is high. The specification states the supply current at typical process only, so these are listed and not held to the row.

Delay, loop phase margin and start-up meet their limits at every crossing. The lowest phase margin is 62.7 degrees (sf at -40 C), the slowest exit 13.3 ns (ss at 125 C with low passives) and the slowest start-up 2.2 us (ss at 1.98 V and -40 C).
