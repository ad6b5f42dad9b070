Extracted against schematic
===========================

wc_core, wc_replica and wc_out are drawn in Magic by the scripts in layout/, and every row of the window run simulates the three of them extracted together, with wc_ea and wc_bias as schematics. Magic extracts the wiring as capacitance only (signoff's default "c"), to the substrate and between nets. The table below compares each row on the schematic netlists, where the drawn blocks carry no wire loads (wc_ea and wc_bias keep their estimates in both runs), with the same row on the extracted netlists. The second table runs the threshold and delay testbenches with one drawn block extracted at a time.

In the run named below, made on the design with sinks of a whole tail unit and 4/2 um followers before the sinks were halved, the wiring costs 2.7 to 4.7 ns of exit delay, and the slowest exit is 15.8 ns at fs_hot, 4.2 ns inside the 20 ns limit. wc_out costs most of it (1.7 to 3.0 ns), through the load on UP, DN and the first inverters' outputs, and wc_core 0.7 to 1.7 ns, through D1, D2, G1, G2, G4 and G5 and the bypass capacitors' plates. The replica's wiring costs at most 0.1 ns, and the three blocks together 2.2 to 3.4 degrees of phase margin, most at tt.

The threshold and temperature testbenches are DC searches, so capacitance does not move a threshold. Their shifts of up to 0.8 mV come from the extracted devices themselves: the replica pair is drawn as two units of W = 6 um where the schematic has one of 12 um, the main pair as fingers of 6.75 um, and the junction areas are those of the drawn diffusion. The replica's units narrow the window by 0.6 to 1.0 mV at ss_hot and fs_hot (second table), which leaves every threshold between 98.4 and 100.8 mV in magnitude. The drift falls by 0.4 to 1.0 mV on each edge.

.. extracted: written by scripts/run_tables.py

Figures from ``make extracted-compare``, run on 2026-12-26 on commit bee3070, on the schematic netlists and with wc_core, wc_out, wc_replica extracted.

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
     - 99.20
     - 99.00
     - -0.20
   * - thr_upper
     - ss_cold
     - >= 88 and <= 112 mV
     - 98.60
     - 98.80
     - +0.20
   * - thr_upper
     - ss_hot
     - >= 88 and <= 112 mV
     - 100.40
     - 99.60
     - -0.80
   * - thr_upper
     - fs_hot
     - >= 88 and <= 112 mV
     - 101.40
     - 100.60
     - -0.80
   * - thr_upper
     - ff_hot
     - >= 88 and <= 112 mV
     - 101.00
     - 100.80
     - -0.20
   * - thr_lower
     - tt
     - >= -112 and <= -88 mV
     - -99.00
     - -98.80
     - +0.20
   * - thr_lower
     - ss_cold
     - >= -112 and <= -88 mV
     - -98.20
     - -98.40
     - -0.20
   * - thr_lower
     - ss_hot
     - >= -112 and <= -88 mV
     - -100.00
     - -99.40
     - +0.60
   * - thr_lower
     - fs_hot
     - >= -112 and <= -88 mV
     - -101.20
     - -100.40
     - +0.80
   * - thr_lower
     - ff_hot
     - >= -112 and <= -88 mV
     - -100.80
     - -100.60
     - +0.20
   * - drift_upper
     - tt
     - >= -8 and <= 8 mV
     - 2.00
     - 1.20
     - -0.80
   * - drift_upper
     - ss_cold
     - >= -8 and <= 8 mV
     - 1.80
     - 0.80
     - -1.00
   * - drift_upper
     - ss_hot
     - >= -8 and <= 8 mV
     - 1.80
     - 0.80
     - -1.00
   * - drift_upper
     - fs_hot
     - >= -8 and <= 8 mV
     - 2.80
     - 1.80
     - -1.00
   * - drift_upper
     - ff_hot
     - >= -8 and <= 8 mV
     - 2.20
     - 1.80
     - -0.40
   * - drift_lower
     - tt
     - >= -8 and <= 8 mV
     - -2.00
     - -1.00
     - +1.00
   * - drift_lower
     - ss_cold
     - >= -8 and <= 8 mV
     - -1.80
     - -1.00
     - +0.80
   * - drift_lower
     - ss_hot
     - >= -8 and <= 8 mV
     - -1.80
     - -1.00
     - +0.80
   * - drift_lower
     - fs_hot
     - >= -8 and <= 8 mV
     - -2.80
     - -1.80
     - +1.00
   * - drift_lower
     - ff_hot
     - >= -8 and <= 8 mV
     - -2.20
     - -1.80
     - +0.40
   * - delay_upper
     - tt
     - <= 20 ns
     - 6.87
     - 9.61
     - +2.74
   * - delay_upper
     - ss_cold
     - <= 20 ns
     - 5.27
     - 8.30
     - +3.04
   * - delay_upper
     - ss_hot
     - <= 20 ns
     - 10.91
     - 15.33
     - +4.42
   * - delay_upper
     - fs_hot
     - <= 20 ns
     - 11.46
     - 15.55
     - +4.08
   * - delay_upper
     - ff_hot
     - <= 20 ns
     - 10.41
     - 13.73
     - +3.32
   * - delay_lower
     - tt
     - <= 20 ns
     - 7.02
     - 9.86
     - +2.84
   * - delay_lower
     - ss_cold
     - <= 20 ns
     - 5.18
     - 8.71
     - +3.52
   * - delay_lower
     - ss_hot
     - <= 20 ns
     - 10.96
     - 15.66
     - +4.70
   * - delay_lower
     - fs_hot
     - <= 20 ns
     - 11.50
     - 15.77
     - +4.27
   * - delay_lower
     - ff_hot
     - <= 20 ns
     - 10.44
     - 13.90
     - +3.46
   * - loop_pm
     - tt
     - >= 50 deg
     - 68.51
     - 65.15
     - -3.36
   * - loop_pm
     - ss_cold
     - >= 50 deg
     - 71.12
     - 68.59
     - -2.54
   * - loop_pm
     - ss_hot
     - >= 50 deg
     - 76.35
     - 74.16
     - -2.20
   * - loop_pm
     - fs_hot
     - >= 50 deg
     - 76.87
     - 74.66
     - -2.21
   * - loop_pm
     - ff_hot
     - >= 50 deg
     - 74.29
     - 71.88
     - -2.41
   * - startup
     - tt
     - <= 3 us
     - 1.90
     - 1.91
     - +0.01
   * - startup
     - ss_cold
     - <= 3 us
     - 2.16
     - 2.17
     - +0.01
   * - startup
     - ss_hot
     - <= 3 us
     - 2.05
     - 2.06
     - +0.01
   * - startup
     - fs_hot
     - <= 3 us
     - 1.96
     - 1.97
     - +0.01
   * - startup
     - ff_hot
     - <= 3 us
     - 1.65
     - 1.65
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
     - 101.40
     - +0.00
     - -0.60
     - +0.00
   * - thr_upper
     - ss_hot
     - 100.40
     - +0.00
     - -1.00
     - +0.00
   * - thr_upper
     - tt
     - 99.20
     - +0.00
     - -0.20
     - +0.00
   * - thr_lower
     - fs_hot
     - -101.20
     - +0.00
     - +0.80
     - +0.00
   * - thr_lower
     - ss_hot
     - -100.00
     - -0.20
     - +0.80
     - +0.00
   * - thr_lower
     - tt
     - -99.00
     - +0.00
     - +0.20
     - +0.00
   * - delay_upper
     - fs_hot
     - 11.46
     - +1.66
     - +0.08
     - +2.31
   * - delay_upper
     - ss_hot
     - 10.91
     - +1.48
     - +0.10
     - +2.73
   * - delay_upper
     - tt
     - 6.87
     - +0.96
     - -0.00
     - +1.73
   * - delay_lower
     - fs_hot
     - 11.50
     - +1.68
     - +0.08
     - +2.46
   * - delay_lower
     - ss_hot
     - 10.96
     - +1.50
     - +0.10
     - +2.98
   * - delay_lower
     - tt
     - 7.02
     - +0.74
     - -0.11
     - +1.98

.. end of extracted
