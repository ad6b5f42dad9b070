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

Figures from ``make crossings``, run on 2026-12-25 on commit d0775fb, schematic netlists. Missed: thr_upper at sf_cold, supply_current at ss_cold_high_vdd, supply_current at sf_cold, supply_current at fs_cold, pair_headroom_cm13 at sf_hot. Not measured: thr_upper_cm at sf_cold, thr_lower_cm at sf_cold, pair_headroom_cm10 at sf_cold, pair_headroom at sf_cold, pair_headroom_cm13 at sf_cold, tail_headroom at sf_cold, ea_headroom at sf_cold.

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
     - 99.8
     - 101.2
     - 116.4 (missed)
     - 101.4
     - 99.8
     - 101.2
     - 101.2
   * - thr_lower
     - >= -112 and <= -88 mV
     - -99.6
     - -100.8
     - -95.0
     - -100.8
     - -99.4
     - -100.8
     - -100.8
   * - thr_upper_cm
     - >= 88 and <= 112 mV
     - 99.8
     - 101.4
     - not measured
     - 108.2
     - 101.6
     - 102.2
     - 101.2
   * - thr_lower_cm
     - >= -112 and <= -88 mV
     - -99.4
     - -100.8
     - not measured
     - -99.1
     - -99.0
     - -100.8
     - -100.8
   * - thr_upper_symmetric
     - >= 88 and <= 112 mV
     - 99.8
     - 101.0
     - 99.8
     - 101.1
     - 99.6
     - 101.0
     - 101.0
   * - thr_lower_symmetric
     - >= -112 and <= -88 mV
     - -99.8
     - -101.0
     - -99.8
     - -101.1
     - -99.6
     - -101.0
     - -101.0
   * - delay_upper
     - <= 20 ns
     - 7.1
     - 15.3
     - 7.7
     - 14.4
     - 7.7
     - 15.5
     - 15.9
   * - delay_lower
     - <= 20 ns
     - 7.1
     - 15.4
     - 7.8
     - 14.5
     - 7.7
     - 15.6
     - 15.9
   * - loop_pm
     - >= 50 deg
     - 76.7
     - 70.4
     - 71.7
     - 73.3
     - 76.7
     - 67.3
     - 72.9
   * - startup
     - <= 3 us
     - 1.7
     - 1.2
     - 1.5
     - 1.7
     - 2.2
     - 1.7
     - 1.6
   * - supply_current
     - <= 300 uA
     - 424.3 (missed)
     - 202.3
     - 376.0 (missed)
     - 201.3
     - 422.1 (missed)
     - 197.0
     - 202.8
   * - pair_headroom_cm10
     - >= 0 mV
     - 456.6
     - 424.7
     - not measured
     - 218.9
     - 285.4
     - 310.4
     - 790.6
   * - pair_headroom
     - >= 0 mV
     - 368.5
     - 337.8
     - not measured
     - 132.8
     - 197.6
     - 223.9
     - 703.6
   * - pair_headroom_cm13
     - >= 0 mV
     - 191.5
     - 163.8
     - not measured
     - -35.4 (missed)
     - 23.1
     - 51.6
     - 528.9
   * - tail_headroom
     - >= 0 mV
     - 83.1
     - 231.9
     - not measured
     - 235.3
     - 74.8
     - 197.7
     - 237.1
   * - ea_headroom
     - >= 0 mV
     - 462.6
     - 30.2
     - not measured
     - 237.9
     - 315.4
     - 205.1
     - 118.8

.. end of crossings

Findings
--------

The figures in this section come from the run named in the table above.

sf at 1.62 V and -40 C is the worst crossing. With INN and the window at 1.1 V the upper threshold reads 116.4 mV, outside 100 +/- 12 mV, while the symmetric drive still reads 99.8 mV. At 1.3 V common mode the upper edge does not appear within the +/-250 mV sweep of the threshold testbench, so the common-mode rows and the whole headroom testbench have no figure there. At 1.1 V the main pair sits 74 mV below saturation at the upper trip point (printed by the headroom testbench before its 1.3 V measure failed). The symmetric drive, in which the input common mode follows the window's, does not show this failure.

At sf, 1.62 V and 125 C the pair is 35 mV below saturation at the trip point at 1.3 V common mode (row pair_headroom_cm13), although both thresholds hold there.

The supply current exceeds 300 uA at the three cold crossings (424 uA at ss with 1.98 V, 376 uA at sf, 422 uA at fs). The specification states the supply current at typical process only, so these are listed and not held to the row.

Delay, loop phase margin and start-up meet their limits at every crossing. The lowest phase margin is 67.3 degrees (ss at 125 C with low passives), the slowest exit 15.9 ns (ff at 1.98 V and 125 C with high passives) and the slowest start-up 2.2 us (fs at -40 C).
