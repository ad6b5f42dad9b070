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

Figures from ``make crossings``, run on 2026-12-26 on commit 8124431, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics. Missed: supply_current at ss_cold_high_vdd, supply_current at sf_cold, supply_current at fs_cold.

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
     - 99.2
     - 100.2
     - 98.6
     - 100.4
     - 99.0
     - 100.2
     - 101.2
   * - thr_lower
     - >= -112 and <= -88 mV
     - -99.0
     - -100.0
     - -98.4
     - -100.2
     - -98.6
     - -99.8
     - -101.0
   * - thr_upper_cm
     - >= 88 and <= 112 mV
     - 99.0
     - 100.2
     - 98.6
     - 100.6
     - 98.8
     - 100.2
     - 101.4
   * - thr_lower_cm
     - >= -112 and <= -88 mV
     - -98.8
     - -100.0
     - -98.0
     - -100.2
     - -98.6
     - -99.8
     - -101.2
   * - thr_upper_symmetric
     - >= 88 and <= 112 mV
     - 99.0
     - 100.2
     - 98.4
     - 100.2
     - 98.8
     - 100.0
     - 101.2
   * - thr_lower_symmetric
     - >= -112 and <= -88 mV
     - -99.0
     - -100.2
     - -98.4
     - -100.2
     - -98.8
     - -100.0
     - -101.2
   * - delay_upper
     - <= 20 ns
     - 7.4
     - 13.0
     - 7.9
     - 13.7
     - 7.5
     - 14.9
     - 13.9
   * - delay_lower
     - <= 20 ns
     - 7.7
     - 13.2
     - 8.4
     - 14.0
     - 7.7
     - 15.2
     - 14.1
   * - loop_pm
     - >= 50 deg
     - 67.5
     - 83.2
     - 69.2
     - 90.0
     - 68.7
     - 83.4
     - 87.7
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
     - 400.0 (missed)
     - 203.5
     - 403.3 (missed)
     - 200.3
     - 395.6 (missed)
     - 192.0
     - 207.0
   * - pair_headroom_cm10
     - >= 0 mV
     - 895.2
     - 557.2
     - 339.6
     - 472.2
     - 543.8
     - 589.9
     - 984.9
   * - pair_headroom
     - >= 0 mV
     - 805.8
     - 469.1
     - 250.0
     - 384.1
     - 454.5
     - 502.0
     - 897.1
   * - pair_headroom_cm13
     - >= 0 mV
     - 626.9
     - 292.4
     - 71.3
     - 207.2
     - 275.7
     - 325.5
     - 720.3
   * - tail_headroom
     - >= 0 mV
     - 83.4
     - 230.9
     - 119.8
     - 235.4
     - 75.1
     - 198.3
     - 235.4
   * - ea_headroom
     - >= 0 mV
     - 396.4
     - 88.0
     - 155.4
     - 288.9
     - 274.3
     - 246.3
     - 151.9

.. end of crossings

Findings
--------

The figures in this section come from the run named in the table above.

The main pair is in saturation at every crossing and every common mode, because the level-shifted mirrors hold each pair drain one NMOS gate-source voltage above the PMOS gate. sf at 1.62 V and -40 C is still the crossing with the least pair margin: 250.0 mV at 1.1 V and 71.3 mV at 1.3 V common mode, where the thresholds read +99.2 and -98.0 mV (were +201.8 and -73.2 mV with the LVT diode loads). The same crossing leaves the least margin to the follower sinks, 29.6 mV, because the fast standard-threshold PMOS lowers the mirror gates less than the slow NMOS raises the sinks' saturation voltage. At ff with 1.98 V and 125 C and high passives the PMOS masters keep 16.1 mV. Every threshold lies between 98.0 and 101.4 mV in magnitude.

The supply current exceeds 300 uA at the three cold crossings (400.0 uA at ss with 1.98 V, 403.3 uA at sf and 395.6 uA at fs), because the loop raises the tail current where the mobility is high and each follower sink is a tail unit. The specification states the supply current at typical process only, so these are listed and not held to the row.

Delay, loop phase margin and start-up meet their limits at every crossing. The lowest phase margin is 67.5 degrees (ss at 1.98 V and -40 C), the slowest exit 15.2 ns (ss at 125 C with low passives) and the slowest start-up 2.17 us (ss at 1.98 V and -40 C).
