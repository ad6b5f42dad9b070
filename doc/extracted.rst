Extracted against schematic
===========================

wc_core, wc_replica and wc_out are drawn in Magic by the scripts in layout/, and every row of the window run simulates the three of them extracted together, with wc_ea and wc_bias as schematics. Magic extracts the wiring as capacitance only (signoff's default "c"), to the substrate and between nets. The table below compares each row on the schematic netlists, where the drawn blocks carry no wire loads (wc_ea and wc_bias keep their estimates in both runs), with the same row on the extracted netlists. The second table runs the threshold and delay testbenches with one drawn block extracted at a time.

In the run named below, the wiring costs 2.2 to 3.7 ns of exit delay, and the slowest exit is 15.7 ns at fs_hot, 4.3 ns inside the 20 ns limit. wc_out costs most of it (1.5 to 2.5 ns), through the load on UP, DN and the first inverters' outputs, and wc_core 0.7 to 1.1 ns, through D1, D2, G4 and G5. The replica's wiring costs no delay, and 2.3 degrees of phase margin at tt, where the margin is least.

The threshold and temperature testbenches are DC searches, so capacitance does not move a threshold. Their shifts of up to 0.8 mV come from the extracted devices themselves: the replica pair is drawn as two units of W = 6 um where the schematic has one of 12 um, the main pair as fingers of 6.75 um, and the junction areas are those of the drawn diffusion. The replica's units narrow the window by 0.6 to 0.8 mV at ss_hot and fs_hot (second table), which leaves every threshold between 96.0 and 101.5 mV in magnitude. The drift falls by about 1 mV on each edge.

.. extracted: written by scripts/run_tables.py

Figures from ``make extracted-compare``, run on 2026-12-25 on commit 4f9de34, on the schematic netlists and with wc_core, wc_out, wc_replica extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Schematic
     - Extracted
     - Extracted - schematic
   * - thr_upper
     - tt
     - >= 88 and <= 112 mV
     - 99.40
     - 99.20
     - -0.20
   * - thr_upper
     - ss_cold
     - >= 88 and <= 112 mV
     - 98.80
     - 99.00
     - +0.20
   * - thr_upper
     - ss_hot
     - >= 88 and <= 112 mV
     - 100.80
     - 100.00
     - -0.80
   * - thr_upper
     - fs_hot
     - >= 88 and <= 112 mV
     - 101.39
     - 100.60
     - -0.79
   * - thr_upper
     - ff_hot
     - >= 88 and <= 112 mV
     - 102.09
     - 101.46
     - -0.63
   * - thr_lower
     - tt
     - >= -112 and <= -88 mV
     - -99.20
     - -99.00
     - +0.20
   * - thr_lower
     - ss_cold
     - >= -112 and <= -88 mV
     - -95.80
     - -96.00
     - -0.20
   * - thr_lower
     - ss_hot
     - >= -112 and <= -88 mV
     - -100.40
     - -99.65
     - +0.75
   * - thr_lower
     - fs_hot
     - >= -112 and <= -88 mV
     - -101.01
     - -100.39
     - +0.61
   * - thr_lower
     - ff_hot
     - >= -112 and <= -88 mV
     - -101.81
     - -101.22
     - +0.59
   * - drift_upper
     - tt
     - >= -8 and <= 8 mV
     - 3.20
     - 2.39
     - -0.80
   * - drift_upper
     - ss_cold
     - >= -8 and <= 8 mV
     - 2.00
     - 1.00
     - -1.00
   * - drift_upper
     - ss_hot
     - >= -8 and <= 8 mV
     - 2.00
     - 1.00
     - -1.00
   * - drift_upper
     - fs_hot
     - >= -8 and <= 8 mV
     - 3.19
     - 2.40
     - -0.79
   * - drift_upper
     - ff_hot
     - >= -8 and <= 8 mV
     - 3.28
     - 2.46
     - -0.82
   * - drift_lower
     - tt
     - >= -8 and <= 8 mV
     - -3.19
     - -2.21
     - +0.98
   * - drift_lower
     - ss_cold
     - >= -8 and <= 8 mV
     - -4.60
     - -3.65
     - +0.95
   * - drift_lower
     - ss_hot
     - >= -8 and <= 8 mV
     - -4.60
     - -3.65
     - +0.95
   * - drift_lower
     - fs_hot
     - >= -8 and <= 8 mV
     - -3.21
     - -2.59
     - +0.61
   * - drift_lower
     - ff_hot
     - >= -8 and <= 8 mV
     - -3.01
     - -2.22
     - +0.79
   * - delay_upper
     - tt
     - <= 20 ns
     - 7.71
     - 9.96
     - +2.25
   * - delay_upper
     - ss_cold
     - <= 20 ns
     - 5.66
     - 7.86
     - +2.20
   * - delay_upper
     - ss_hot
     - <= 20 ns
     - 11.54
     - 15.09
     - +3.54
   * - delay_upper
     - fs_hot
     - <= 20 ns
     - 12.31
     - 15.54
     - +3.23
   * - delay_upper
     - ff_hot
     - <= 20 ns
     - 11.53
     - 14.33
     - +2.81
   * - delay_lower
     - tt
     - <= 20 ns
     - 7.76
     - 10.10
     - +2.34
   * - delay_lower
     - ss_cold
     - <= 20 ns
     - 5.73
     - 8.14
     - +2.41
   * - delay_lower
     - ss_hot
     - <= 20 ns
     - 11.60
     - 15.28
     - +3.67
   * - delay_lower
     - fs_hot
     - <= 20 ns
     - 12.36
     - 15.65
     - +3.29
   * - delay_lower
     - ff_hot
     - <= 20 ns
     - 11.56
     - 14.40
     - +2.84
   * - loop_pm
     - tt
     - >= 50 deg
     - 67.17
     - 64.87
     - -2.30
   * - loop_pm
     - ss_cold
     - >= 50 deg
     - 75.10
     - 73.96
     - -1.14
   * - loop_pm
     - ss_hot
     - >= 50 deg
     - 81.58
     - 81.25
     - -0.33
   * - loop_pm
     - fs_hot
     - >= 50 deg
     - 82.13
     - 81.86
     - -0.27
   * - loop_pm
     - ff_hot
     - >= 50 deg
     - 82.17
     - 82.06
     - -0.11
   * - startup
     - tt
     - <= 3 us
     - 1.89
     - 1.90
     - +0.01
   * - startup
     - ss_cold
     - <= 3 us
     - 2.15
     - 2.15
     - +0.01
   * - startup
     - ss_hot
     - <= 3 us
     - 2.04
     - 2.05
     - +0.01
   * - startup
     - fs_hot
     - <= 3 us
     - 1.95
     - 1.96
     - +0.01
   * - startup
     - ff_hot
     - <= 3 us
     - 1.64
     - 1.64
     - +0.01

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - wc_core alone - schematic
     - wc_replica alone - schematic
     - wc_out alone - schematic
   * - thr_upper
     - fs_hot
     - 101.39
     - -0.18
     - -0.62
     - +0.00
   * - thr_upper
     - ss_hot
     - 100.80
     - +0.00
     - -0.80
     - +0.00
   * - thr_upper
     - tt
     - 99.40
     - -0.20
     - -0.20
     - +0.00
   * - thr_lower
     - fs_hot
     - -101.01
     - +0.01
     - +0.61
     - -0.00
   * - thr_lower
     - ss_hot
     - -100.40
     - -0.00
     - +0.80
     - +0.00
   * - thr_lower
     - tt
     - -99.20
     - +0.20
     - +0.20
     - -0.00
   * - delay_upper
     - fs_hot
     - 12.31
     - +1.08
     - +0.09
     - +1.96
   * - delay_upper
     - ss_hot
     - 11.54
     - +1.05
     - +0.11
     - +2.26
   * - delay_upper
     - tt
     - 7.71
     - +0.71
     - +0.00
     - +1.47
   * - delay_lower
     - fs_hot
     - 12.36
     - +1.02
     - +0.10
     - +2.08
   * - delay_lower
     - ss_hot
     - 11.60
     - +1.00
     - +0.11
     - +2.45
   * - delay_lower
     - tt
     - 7.76
     - +0.67
     - +0.00
     - +1.60

.. end of extracted
