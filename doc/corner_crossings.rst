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

Figures from ``make crossings``, run on 2026-12-26 on commit abf106a, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics. Missed: supply_current at ss_cold_high_vdd, supply_current at sf_cold, supply_current at fs_cold.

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
     - 99.8
     - 98.6
     - 99.6
     - 98.8
     - 99.6
     - 100.8
   * - thr_lower
     - >= -112 and <= -88 mV
     - -99.0
     - -99.6
     - -98.4
     - -99.4
     - -98.6
     - -99.4
     - -100.6
   * - thr_upper_cm
     - >= 88 and <= 112 mV
     - 99.0
     - 99.8
     - 98.6
     - 99.6
     - 98.8
     - 99.6
     - 100.8
   * - thr_lower_cm
     - >= -112 and <= -88 mV
     - -98.8
     - -99.4
     - -98.0
     - -99.4
     - -98.6
     - -99.4
     - -100.6
   * - thr_upper_symmetric
     - >= 88 and <= 112 mV
     - 99.0
     - 99.6
     - 98.4
     - 99.6
     - 98.8
     - 99.4
     - 100.8
   * - thr_lower_symmetric
     - >= -112 and <= -88 mV
     - -99.0
     - -99.6
     - -98.4
     - -99.6
     - -98.8
     - -99.4
     - -100.8
   * - delay_upper
     - <= 20 ns
     - 7.4
     - 13.1
     - 7.9
     - 13.8
     - 7.5
     - 15.0
     - 14.0
   * - delay_lower
     - <= 20 ns
     - 7.7
     - 13.3
     - 8.4
     - 14.1
     - 7.7
     - 15.3
     - 14.1
   * - loop_pm
     - >= 50 deg
     - 67.1
     - 70.4
     - 69.8
     - 75.7
     - 68.8
     - 69.6
     - 75.9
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
     - 395.8 (missed)
     - 198.1
     - 399.2 (missed)
     - 193.8
     - 391.6 (missed)
     - 186.7
     - 201.8
   * - pair_headroom_cm10
     - >= 0 mV
     - 895.3
     - 558.5
     - 339.8
     - 474.6
     - 544.0
     - 591.5
     - 986.4
   * - pair_headroom
     - >= 0 mV
     - 806.0
     - 470.5
     - 250.2
     - 386.6
     - 454.9
     - 503.6
     - 898.3
   * - pair_headroom_cm13
     - >= 0 mV
     - 627.0
     - 293.9
     - 71.8
     - 210.1
     - 275.9
     - 327.3
     - 721.8
   * - tail_headroom
     - >= 0 mV
     - 83.5
     - 232.1
     - 120.0
     - 237.3
     - 75.3
     - 199.4
     - 236.4
   * - ea_headroom
     - >= 0 mV
     - 386.6
     - 148.4
     - 147.0
     - 343.3
     - 265.0
     - 306.1
     - 232.1

.. end of crossings

Findings
--------

The figures in this section come from the run named in the table above, on the design with follower sinks of a whole tail unit and followers of 4/2 um. The sinks were halved and the followers shortened to 4/1.5 um after it, and the table was not run again. On that design the headroom and threshold testbenches at sf_cold and sf_hot alone (signoff sim through runs/corners.toml on commit ce5395a) give the pair 188.7 mV at 1.1 V and 13.4 mV at 1.3 V at sf_cold, the follower sinks 29.1 mV there, and thresholds within 97.2 to 100.4 mV in magnitude at both crossings, at 1.0 to 1.3 V common mode and at 7 and 13 uA of IBIAS.

The main pair is in saturation at every crossing and every common mode, because the level-shifted mirrors hold each pair drain one NMOS gate-source voltage above the PMOS gate. sf at 1.62 V and -40 C is still the crossing with the least pair margin: 250.2 mV at 1.1 V and 71.8 mV at 1.3 V common mode, where the thresholds read +99.0 and -98.0 mV (were +201.8 and -73.2 mV with the LVT diode loads). The same crossing leaves the least margin to the follower sinks, 30.0 mV, because the fast standard-threshold PMOS lowers the mirror gates less than the slow NMOS raises the sinks' saturation voltage. At ff with 1.98 V and 125 C and high passives the PMOS masters keep 16.5 mV. Every threshold lies between 98.0 and 100.8 mV in magnitude.

The supply current exceeds 300 uA at the three cold crossings (395.8 uA at ss with 1.98 V, 399.2 uA at sf and 391.6 uA at fs), because the loop raises the tail current where the mobility is high and each follower sink is a tail unit. The specification states the supply current at typical process only, so these are listed and not held to the row.

ff at 1.98 V and -40 C, where the follower loops cross over highest, was added to runs/corners.toml after the table above and run with the short testbenches alone (signoff sim through runs/corners.toml on commit 2bcc303). Every row holds there but the supply current, 400.5 uA for the same reason as at the other cold crossings. The thresholds read +98.8 to +99.2 mV and -98.6 to -99.0 mV over the common modes and bias currents, the exits take 6.4 and 6.5 ns, the loop phase margin is 63.9 degrees, and start-up takes 1.74 us (2.06 us at 7 uA of IBIAS). The level-shift loops at this crossing are in the document "Characterisation", section "Level-shift loops".

Delay, loop phase margin and start-up meet their limits at every crossing. The lowest phase margin is 67.1 degrees (ss at 1.98 V and -40 C), the slowest exit 15.3 ns (ss at 125 C with low passives) and the slowest start-up 2.18 us (ss at 1.98 V and -40 C).
