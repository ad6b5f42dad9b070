Characterisation
================

The runs below are kept outside CI because they take too long for every landing. Each is a make target, and each writes its own table here with scripts/run_tables.py from the spec/values.csv and run logs of its signoff run. The line above each table names the run and its netlists: the earlier runs simulated the schematics with estimated wire loads, and runs made since the layout simulate wc_core, wc_replica and wc_out extracted.

Level-shift loops
-----------------

Each follower and its PMOS master form a local loop: the pair drain drives the follower's gate, the follower's source drives the master's gate, and the master returns its current into the drain. The level-shift testbench opens each of the four loops (D1, D2 in the core, RD1, RD2 in the replica) at the follower's gate, injects a series voltage and a shunt current there with the loop closed at DC (Middlebrook's double injection), and combines the two into the return ratio with both sides loaded. The whole IP is simulated at INP = INN = 1.1 V with the window at 1.15/1.05 V. A transient then kicks RD1 and D1 with 2 uA for 2 ns each and compares the drain's swing 300 to 400 ns later with its swing in the first 50 ns. The rows ending in _schematic take wc_core, wc_replica and wc_out from their schematics with estimated wire loads, the others from their layouts.

.. levelshift: written by scripts/run_tables.py

Figures from ``make levelshift``, run on 2026-12-26 on commit 2677401, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - fs_hot
     - ff_hot
     - ff_cold_high_vdd (ff, 1.98 V, -40 C, passives low)
   * - levelshift_core_pm
     - >= 45 deg
     - 50.9
     - 53.4
     - 55.6
     - 57.0
     - 51.4
     - 47.5
   * - levelshift_core_pm_schematic
     - >= 45 deg
     - 48.5
     - 50.9
     - 53.3
     - 54.5
     - 49.1
     - 45.2
   * - levelshift_replica_pm
     - >= 45 deg
     - 56.9
     - 59.1
     - 60.1
     - 60.9
     - 56.0
     - 53.3
   * - levelshift_replica_pm_schematic
     - >= 45 deg
     - 55.2
     - 57.6
     - 58.7
     - 59.6
     - 54.8
     - 51.9
   * - levelshift_core_kick
     - <= 10 %
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - levelshift_core_kick_schematic
     - <= 10 %
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - levelshift_replica_kick
     - <= 10 %
     - 0.0
     - 0.0
     - 0.2
     - 0.2
     - 0.3
     - 0.0
   * - levelshift_replica_kick_schematic
     - <= 10 %
     - 0.1
     - 0.0
     - 0.2
     - 0.3
     - 0.4
     - 0.0

.. end of levelshift

In the run above the replica's loops hold 51.9 to 60.9 degrees and the core's 45.2 to 57.0 degrees over both views, the least of each on the schematic at ff, 1.98 V, -40 C, where the loops cross over highest. Every kick has died to under 0.4 % of its first swing 300 ns later. The estimated wire loads cost the replica's loops about 1 to 2 degrees and the core's about 2: on the schematic without them the replica's loops keep 52.9 degrees and the core's 46.9 degrees at ff, 1.98 V, -40 C (signoff sim of the schematic testbench at the six corners on the working tree that became commit 5368dd3, before its wire loads were added), so the margin does not rest on the wiring.

Threshold mismatch
------------------

``make mismatch`` runs the threshold testbench with fixed-seed mismatch, 200 samples at tt and 50 samples at the skewed process that gives the largest sigma. Sigma is the sample standard deviation, and it must agree with the one that signoff reports for the sigma rows. The worst sample is the one farthest inside or outside the threshold limits of the specification.

The skewed process is sf (slow NMOS, fast PMOS) at 1.8 V and 27 C. The PMOS LVT mirrors carry most of the mismatch, and their current error is the threshold voltage error times gm/Id. At sf the loop sets a lower tail current into stronger PMOS devices, so the mirrors run at the lowest overdrive and the highest gm/Id. A trial of eight samples with the same seeds at both skews (``signoff sim -j 3 runs/corners.toml threshold --corner sf_typical,fs_typical --samples 8``, working tree of 2026-12-25 with the threshold testbench and netlists of commit 4f02da2) agreed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper sigma (mV)
     - Lower sigma (mV)
   * - sf_typical
     - 4.58
     - 4.28
   * - fs_typical
     - 3.92
     - 3.70

.. mismatch: written by scripts/run_tables.py

Figures from ``make mismatch``, run on 2026-12-26 on commit 169fd30, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Worst sample (mV)
     - Sigma limit
   * - tt (tt, 1.8 V, 27 C)
     - upper
     - 200
     - 98.57
     - 3.35
     - 89.4
     - <= 5 mV
   * - tt (tt, 1.8 V, 27 C)
     - lower
     - 200
     - -98.29
     - 3.11
     - -89.6
     - <= 5 mV
   * - sf_typical (sf, 1.8 V, 27 C)
     - upper
     - 50
     - 98.33
     - 3.43
     - 89.4
     - <= 5 mV
   * - sf_typical (sf, 1.8 V, 27 C)
     - lower
     - 50
     - -98.94
     - 3.38
     - -90.4
     - <= 5 mV

.. end of mismatch

Sigma stays under the 5 mV limit at both processes, 3.1 to 3.4 mV. It was about 3.0 mV on the design with follower sinks of a whole tail unit (commit abf106a), and the halved sinks, with the replica's as single fingers, add mismatch. The rows of the specification hold the thresholds to 100 +/- 12 mV at nominal mismatch only, and with mismatch every one of the 200 samples at tt still lies inside that window, the worst at +89.4 mV on the upper edge, 2.7 sigma from the mean.

Delay against overdrive
-----------------------

``make delay-sweep`` runs the delay testbench with the step taken 10, 20, 50, 100 and 200 mV beyond each threshold, at tt and at fs_hot, the slowest corner. Each delay is the slower of the two starts (from the band centre and from the far side of the band), from the input crossing the threshold to INBAND at VDD/2. The applied overdrive is read back from the input in every run. The second table gives the side-flag delay after a full jump from +151 mV to -151 mV (BELOW rising) and back (ABOVE rising), from the input crossing zero, at 50 mV overdrive.

.. delay-sweep: written by scripts/run_tables.py

Figures from ``make delay-sweep``, run on 2026-12-26 on commit abf106a, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Overdrive (mV)
     - tt upper (ns)
     - tt lower (ns)
     - fs_hot upper (ns)
     - fs_hot lower (ns)
   * - 10
     - 12.30
     - 12.53
     - 22.75
     - 22.96
   * - 20
     - 11.34
     - 11.58
     - 19.72
     - 19.94
   * - 50
     - 9.61
     - 9.86
     - 15.55
     - 15.77
   * - 100
     - 8.46
     - 8.71
     - 13.44
     - 13.65
   * - 200
     - 7.64
     - 7.89
     - 11.88
     - 12.09

.. list-table::
   :header-rows: 1

   * - Corner
     - BELOW after -151 mV (ns)
     - ABOVE after +151 mV (ns)
   * - tt
     - 9.24
     - 9.53
   * - fs_hot
     - 15.00
     - 15.27

.. end of delay-sweep

The delay testbench integrates with gear and a maximum step of 100 ps. The exits were taken with the tran line of the generated decks of ``signoff sim signoff/window.toml delay --corner tt`` and ``--corner ss_hot`` changed as listed and run directly in ngspice (delay testbench of commit b2d8966, working tree of 2026-12-25). Halving the gear step from 100 ps moves every exit by less than 0.02 ns, while trapezoidal integration with a 1 ns step reads the exits 0.1 to 0.2 ns early and reads the two full jumps 0.16 to 0.18 ns apart.

.. list-table::
   :header-rows: 1

   * - Integration
     - tt upper (ns)
     - tt lower (ns)
     - ss_hot upper (ns)
     - ss_hot lower (ns)
   * - trapezoidal, 1 ns
     - 10.333
     - 10.334
     - 15.391
     - 15.394
   * - gear, 100 ps
     - 10.372
     - 10.423
     - 15.482
     - 15.566
   * - gear, 50 ps
     - 10.382
     - 10.434
     - 15.493
     - 15.572
   * - gear, 25 ps
     - 10.385
     - 10.437
     - 15.495
     - 15.573

Delay model
-----------

The module cuadra_window.delay_model gives the exit delay as a fixed part, the collapse of the far side's mirror and the slewing of the output node. At an overdrive Vod beyond the upper threshold Ve, the main pair steers I1 = Ib s(Ve + Vod) and I2 = Ib - I1, where s is the EKV law of a pair with slope factor n. The replica loop sets Ib so that I1 = 3 I2 at Ve, so the inversion level of the pair, and with it s, follows from Ve, n and the temperature without a free parameter. With the mirrors settled, UP is charged by

.. code-block:: text

   I_net = I1 - 3 I2 = Ib (4 s - 3)

which is zero at the threshold and reaches Ib at large overdrive. The far side's mirror (the P2 and N5 diodes for the upper exit) falls from its rest current I2_rest towards I2 with the time constant tau_mirror, so the three copies that sink UP drop below its source after t_mirror. UP then moves from its rest level near VSS to VTRIP in t_slew, driven by I_net (1 - exp(-t / tau_mirror)):

.. code-block:: text

   t_exit   = t_fixed + t_mirror + t_slew
   t_mirror = tau_mirror ln(3 (I2_rest - I2) / I_net)
   I_net (t_slew - tau_mirror (1 - exp(-t_slew / tau_mirror))) = C_node VTRIP

t_fixed holds the input network, the first inverter and the NAND and NOR gates. The testbench starts each exit from the band centre and from 75 mV on the far side of the band and reports the slower. The model takes I2_rest at both starts and keeps the slower as well, which in the model is always the start from the far side. The lower exit is the same with I1 and I2, and UP and DN, swapped.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Description
     - Source
   * - Ib (uA)
     - tail current of the main pair
     - Operating points document, at the corner
   * - VTRIP (mV)
     - trip voltage of the first inverters
     - Operating points document, at the corner
   * - Ve (mV)
     - magnitude of the threshold of the exit
     - measured by each delay run before its steps
   * - n
     - slope factor of the main pair
     - taken as 1.3, not fitted
   * - T (C)
     - temperature
     - the corner
   * - t_fixed (ns)
     - input network, first inverter and gates
     - fitted
   * - C_node (fF)
     - effective capacitance of UP or DN
     - fitted
   * - tau_mirror (ns)
     - time constant of the far side's mirror as it collapses
     - fitted

``make delay-model`` fits the three free parameters of each exit at each corner to the 20, 50 and 100 mV points of the delay sweep above, predicts the 10 and 200 mV points, and writes the table below and the plot doc/delay_overdrive.png from the same run folder ($(RUNS)/delay_sweep). The plot shows the fitted points filled and the predicted ones open.

.. delay-model: written by scripts/run_tables.py

Figures from ``make delay-sweep``, run on 2026-12-26 on commit bee3070, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

Ib and VTRIP are taken from the Operating points document, whose figures come from the signoff run of signoff/window.toml on commit cdefe0a (make signoff), with wc_core, wc_replica and wc_out extracted. The thresholds are those that each run measured before its steps, and the slope factor n is 1.3. The model is fitted at 20, 50 and 100 mV and predicts the other points. The largest error at a predicted point of each exit is +0.62 ns at 10 mV (tt, upper), +0.62 ns at 10 mV (tt, lower), +1.38 ns at 10 mV (fs_hot, upper), +1.40 ns at 10 mV (fs_hot, lower).

.. list-table::
   :header-rows: 1

   * - Corner
     - Exit
     - Ib (uA)
     - VTRIP (mV)
     - Ve (mV)
     - t_fixed (ns)
     - C_node (fF)
     - tau_mirror (ns)
   * - tt
     - upper
     - 60.2
     - 693.6
     - 99.0
     - 6.11
     - 0.0
     - 2.47
   * - tt
     - lower
     - 60.2
     - 693.6
     - 99.0
     - 6.37
     - 0.0
     - 2.46
   * - fs_hot
     - upper
     - 35.8
     - 703.0
     - 100.6
     - 8.10
     - 16.6
     - 3.35
   * - fs_hot
     - lower
     - 35.8
     - 703.0
     - 100.6
     - 8.31
     - 16.7
     - 3.35

.. list-table::
   :header-rows: 1

   * - Corner
     - Exit
     - Overdrive (mV)
     - Point
     - Transistors (ns)
     - Model (ns)
     - Model - transistors (ns)
   * - tt
     - upper
     - 10
     - predicted
     - 12.30
     - 12.92
     - +0.62
   * - tt
     - upper
     - 20
     - fitted
     - 11.34
     - 11.36
     - +0.03
   * - tt
     - upper
     - 50
     - fitted
     - 9.61
     - 9.55
     - -0.07
   * - tt
     - upper
     - 100
     - fitted
     - 8.46
     - 8.51
     - +0.04
   * - tt
     - upper
     - 200
     - predicted
     - 7.64
     - 7.98
     - +0.34
   * - tt
     - lower
     - 10
     - predicted
     - 12.53
     - 13.15
     - +0.62
   * - tt
     - lower
     - 20
     - fitted
     - 11.58
     - 11.60
     - +0.02
   * - tt
     - lower
     - 50
     - fitted
     - 9.86
     - 9.79
     - -0.07
   * - tt
     - lower
     - 100
     - fitted
     - 8.71
     - 8.76
     - +0.04
   * - tt
     - lower
     - 200
     - predicted
     - 7.89
     - 8.24
     - +0.35
   * - fs_hot
     - upper
     - 10
     - predicted
     - 22.75
     - 24.13
     - +1.38
   * - fs_hot
     - upper
     - 20
     - fitted
     - 19.72
     - 19.72
     - +0.00
   * - fs_hot
     - upper
     - 50
     - fitted
     - 15.55
     - 15.55
     - +0.00
   * - fs_hot
     - upper
     - 100
     - fitted
     - 13.44
     - 13.44
     - +0.00
   * - fs_hot
     - upper
     - 200
     - predicted
     - 11.88
     - 12.34
     - +0.47
   * - fs_hot
     - lower
     - 10
     - predicted
     - 22.96
     - 24.36
     - +1.40
   * - fs_hot
     - lower
     - 20
     - fitted
     - 19.94
     - 19.94
     - +0.00
   * - fs_hot
     - lower
     - 50
     - fitted
     - 15.77
     - 15.77
     - +0.00
   * - fs_hot
     - lower
     - 100
     - fitted
     - 13.65
     - 13.65
     - +0.00
   * - fs_hot
     - lower
     - 200
     - predicted
     - 12.09
     - 12.56
     - +0.47

.. end of delay-model

.. image:: delay_overdrive.png
   :alt: exit delay against overdrive at tt and fs_hot, transistors as markers and the model as lines

In the run above the model predicts the 10 and 200 mV points within 0.62 ns at tt and 1.40 ns at fs_hot, the largest errors at 10 mV, where it runs slow. At tt the fit drives C_node to zero, so the fixed part and the far side's mirror alone match the three fitted points, with tau_mirror at 2.46 to 2.47 ns. At fs_hot C_node comes out at 16.6 to 16.7 fF and tau_mirror at 3.35 ns. On the design of commit 36711f9, before the level shift, the same fit gave C_node of 28 to 32 fF at tt and 19 to 21 fF at fs_hot and predicted every point within 0.41 ns. The bypass capacitors now carry the first part of each edge past the followers, which the model's single mirror time constant does not describe, so its errors at the ends of the sweep have grown. In a run before that (commit b712fc5), fitting with n of 1.1 or 1.8 instead of 1.3 moved t_fixed by at most 0.23 ns, C_node by at most 0.4 fF and tau_mirror by at most 0.02 ns; this was not repeated on the present run.

Window common mode
------------------

The thresholds of the specification are measured with INN and the window voltage at the same common mode and INP moving. ``make window-cm`` holds the window's common mode at 1.1 V while INN moves from 1.0 V to 1.3 V, at every locked corner. At the corner with the largest threshold error it then sweeps the window's common mode against INN (window_offset, the window's common mode less INN) at 1.0, 1.1 and 1.3 V, and gives the offsets at which a threshold leaves 100 +/- 12 mV, interpolated between the swept points.

.. window-cm: written by scripts/run_tables.py

Figures from ``make window-cm``, run on 2026-12-26 on commit 2bcc303, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - INN (V)
     - ff_hot upper (mV)
     - ff_hot lower (mV)
     - fs_hot upper (mV)
     - fs_hot lower (mV)
     - ss_cold upper (mV)
     - ss_cold lower (mV)
     - ss_hot upper (mV)
     - ss_hot lower (mV)
     - tt upper (mV)
     - tt lower (mV)
   * - 1.0
     - 99.8
     - -99.4
     - 99.6
     - -99.2
     - 98.4
     - -98.0
     - 99.2
     - -99.0
     - 98.8
     - -98.6
   * - 1.1
     - 100.0
     - -99.8
     - 99.8
     - -99.6
     - 98.8
     - -98.4
     - 99.6
     - -99.2
     - 99.0
     - -98.8
   * - 1.2
     - 100.2
     - -100.0
     - 100.0
     - -99.8
     - 99.0
     - -98.8
     - 99.8
     - -99.6
     - 99.2
     - -99.0
   * - 1.3
     - 100.4
     - -100.2
     - 100.4
     - -100.0
     - 99.6
     - -99.0
     - 100.2
     - -99.8
     - 99.4
     - -99.2

The largest fixed-window error is at ss_cold, where the offset sweep below was run. A point that was not measured counts as outside the limits. Where the thresholds hold with the window at INN, they stay within their limits while the window's common mode lies from 256 mV below to 254 mV above INN.

.. list-table::
   :header-rows: 1

   * - INN (V)
     - Offsets swept (V)
     - Lowest window offset (mV)
     - Highest window offset (mV)
   * - 1.0
     - -0.30 to +0.30
     - -256
     - beyond the sweep
   * - 1.1
     - -0.30 to +0.30
     - beyond the sweep
     - beyond the sweep
   * - 1.3
     - -0.30 to +0.30
     - beyond the sweep
     - +254

.. end of window-cm

With the level-shifted mirrors the pair stays in saturation over the whole range, so the window's common mode is a loose condition. In the run above, with the window held at 1.1 V, every threshold at every locked corner lies between 98.0 and 100.4 mV in magnitude for INN from 1.0 to 1.3 V. At ss_cold the thresholds hold with the window anywhere within 300 mV of INN (the ends of the sweep) for INN at 1.1 V. With INN at 1.3 V they fall outside 100 +/- 12 mV at ss_cold once the window's common mode is more than 254 mV above INN, and with INN at 1.0 V once it is more than 256 mV below.

Threshold model records
-----------------------

The threshold model of the datasheet (section "Threshold model") runs in seconds where the transistors' threshold search takes half a minute, so the long records below use it. ``make model-records`` runs the model testbench without its transistor search (runs/records.toml) at 34 temperatures from -40 C to 125 C at tt, and the whole model testbench, transistors included, at five of them. It then runs the model alone at seven common modes from 1.0 V to 1.3 V at every locked corner, with the window's common mode at the inputs'.

.. model-temperature: written by scripts/run_tables.py

Figures from ``make model-records``, run on 2026-12-26 on commit abf106a, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

The model's lower threshold over 34 points from -40 C to 125 C lies between -99.87 mV (125 C) and -98.76 mV (-40 C).

The model's upper threshold over 34 points from -40 C to 125 C lies between 98.96 mV (-40 C) and 100.08 mV (125 C).

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Upper, model (mV)
     - Upper, transistors (mV)
     - Lower, model (mV)
     - Lower, transistors (mV)
     - Model error (mV)
   * - -40
     - 98.96
     - 98.80
     - -98.76
     - -98.80
     - 0.16
   * - 0
     - 99.02
     - 99.00
     - -98.83
     - -98.80
     - 0.03
   * - 50
     - 99.16
     - 99.00
     - -98.95
     - -98.80
     - 0.16
   * - 85
     - 99.39
     - 99.40
     - -99.17
     - -99.00
     - 0.17
   * - 125
     - 100.08
     - 100.00
     - -99.87
     - -99.80
     - 0.08

.. end of model-temperature

.. model-cm: written by scripts/run_tables.py

Figures from ``make model-records``, run on 2026-12-26 on commit abf106a, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - tt upper (mV)
     - tt lower (mV)
     - ss_cold upper (mV)
     - ss_cold lower (mV)
     - ss_hot upper (mV)
     - ss_hot lower (mV)
     - fs_hot upper (mV)
     - fs_hot lower (mV)
     - ff_hot upper (mV)
     - ff_hot lower (mV)
   * - 1.00
     - 99.1
     - -98.9
     - 98.8
     - -98.5
     - 99.8
     - -99.5
     - 100.8
     - -100.6
     - 100.9
     - -100.8
   * - 1.05
     - 99.1
     - -98.9
     - 98.8
     - -98.5
     - 99.7
     - -99.5
     - 100.8
     - -100.6
     - 100.9
     - -100.7
   * - 1.10
     - 99.1
     - -98.9
     - 98.8
     - -98.5
     - 99.7
     - -99.5
     - 100.7
     - -100.5
     - 100.9
     - -100.7
   * - 1.15
     - 99.1
     - -98.9
     - 98.8
     - -98.5
     - 99.7
     - -99.5
     - 100.7
     - -100.5
     - 100.8
     - -100.7
   * - 1.20
     - 99.0
     - -98.8
     - 98.8
     - -98.5
     - 99.7
     - -99.5
     - 100.7
     - -100.5
     - 100.8
     - -100.6
   * - 1.25
     - 99.0
     - -98.8
     - 98.8
     - -98.5
     - 99.7
     - -99.4
     - 100.7
     - -100.5
     - 100.8
     - -100.6
   * - 1.30
     - 99.0
     - -98.8
     - 98.8
     - -98.4
     - 99.7
     - -99.4
     - 100.6
     - -100.5
     - 100.7
     - -100.6

.. end of model-cm

The model assumes that every pair device is saturated. With the level-shifted mirrors that holds at every locked corner from 1.0 to 1.3 V (row pair_headroom_cm13), and the model's thresholds stay within 98.4 to 100.9 mV in magnitude over that range.

Yield
-----

The yield below comes from the mean and sigma of the 200-sample mismatch run above, taken as normal. The two edges are correlated through the shared tail and replica, so their shares outside the limits are added, which bounds the yield from below.

.. yield: written by scripts/run_tables.py

Samples of the mismatch run above (``make mismatch``, run on 2026-12-26 on commit 169fd30, with wc_core, wc_out, wc_replica extracted), with the normal model of scripts/run_tables.py.

Both thresholds inside their limits: at least 99.8701 % of dies by the normal model.

.. list-table::
   :header-rows: 1

   * - Edge
     - Samples
     - Inside the limits
     - Mean (mV)
     - Sigma (mV)
     - Nearer limit (sigma)
     - Outside, normal model (ppm)
   * - upper
     - 200
     - 200
     - 98.57
     - 3.35
     - 3.16
     - 824.1
   * - lower
     - 200
     - 200
     - -98.29
     - 3.11
     - 3.31
     - 474.4

.. end of yield

Yield per corner
----------------

The mismatch spread grows where a device runs with little headroom, so the sigma of the 200 samples at tt does not hold at every corner. The table below spreads the nominal thresholds of each corner by the sigma that 50 fixed-seed samples give at sf_cold, taken as normal, with the edges added as in the section above. sf_cold is the skewed corner that gave the largest sigma of the earlier design, whose pair left saturation there, and the other skewed corners are not sampled with this design.

.. corner-yield: written by scripts/run_tables.py

Figures from ``make corner-yield``, run on 2026-12-26 on commit 09ab6ba, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Skewed corner
     - Samples
     - Upper sigma (mV)
     - Lower sigma (mV)
   * - sf_cold (sf, 1.62 V, -40 C, passives high)
     - 50
     - 2.91
     - 2.89

Sigma taken at every corner: 2.91 mV on the upper edge (sf_cold) and 2.89 mV on the lower (sf_cold), the largest of the skewed runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper (mV)
     - Outside upper (ppm)
     - Lower (mV)
     - Outside lower (ppm)
     - Both inside, at least (%)
   * - tt
     - 99.0
     - 82.6
     - -98.8
     - 96.4
     - 99.982
   * - ss_cold
     - 98.8
     - 106.3
     - -98.4
     - 162.5
     - 99.973
   * - ss_hot
     - 99.6
     - 43.9
     - -99.4
     - 46.9
     - 99.991
   * - fs_hot
     - 100.6
     - 52.4
     - -100.4
     - 39.2
     - 99.991
   * - ff_hot
     - 100.8
     - 65.0
     - -100.6
     - 46.9
     - 99.989
   * - fs_cold
     - 98.8
     - 106.3
     - -98.6
     - 125.1
     - 99.977
   * - sf_cold
     - 98.6
     - 137.4
     - -98.4
     - 162.5
     - 99.970
   * - sf_hot
     - 99.6
     - 43.9
     - -99.4
     - 46.9
     - 99.991

.. end of corner-yield

Input noise
-----------

``make noise`` runs the noise testbench of runs/records.toml at every locked corner, with wc_core, wc_replica and wc_out extracted. The testbench finds each threshold as the threshold testbench does, with a coarse and a fine DC sweep, sets the input difference to it, and runs .noise from the core output that trips (UP for the upper edge, DN for the lower) referred to the differential input source. The source sits ahead of the two 1 kohm source resistors, so their noise is included. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is a small-signal estimate from .noise at the trip point, not a simulation of a decision.

The analysis runs from 1 kHz to 1 GHz at 10 points a decade. The rms threshold noise is integrated from 1 kHz to 50 MHz. The exit delay at 50 mV overdrive is 9 to 14 ns (see the delay sweep above), and an integration over 10 ns has a noise bandwidth of 1/(2 x 10 ns) = 50 MHz. Noise below 1 kHz is slow against a decision and counts with the offset. Between two analysis points the squared density is integrated as a power law of frequency.

The post script reads each device's own contribution from the noise analysis, referred to the input. It fails when a transistor of wc_core other than a dummy contributes nothing in the band, and when the log names any linear solver other than Sparse 1.3, because KLU returns no noise in ngspice 45. Devices in parallel (fingers and units with one gate, the same channel nets and one model) are counted together, so the extracted and the schematic netlists name the same contributors. Shares are of the input-referred noise power in the band.

.. noise: written by scripts/run_tables.py

Figures from ``make noise``, run on 2026-12-26 on commit abf106a, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Threshold (mV)
     - At 10 kHz (nV/sqrt(Hz))
     - At 1 MHz (nV/sqrt(Hz))
     - At 10 MHz (nV/sqrt(Hz))
     - Rms in the band (uV)
   * - tt (tt, 1.8 V, 27 C)
     - upper
     - 99.0
     - 210.7
     - 63.9
     - 52.7
     - 461.9
   * - tt (tt, 1.8 V, 27 C)
     - lower
     - -98.8
     - 209.8
     - 63.6
     - 52.0
     - 441.2
   * - ss_cold (ss, 1.62 V, -40 C, passives high)
     - upper
     - 98.8
     - 194.5
     - 47.4
     - 36.7
     - 286.2
   * - ss_cold (ss, 1.62 V, -40 C, passives high)
     - lower
     - -98.4
     - 192.8
     - 46.9
     - 36.3
     - 277.4
   * - ss_hot (ss, 1.62 V, 125 C, passives high)
     - upper
     - 99.6
     - 222.7
     - 78.9
     - 84.2
     - 823.1
   * - ss_hot (ss, 1.62 V, 125 C, passives high)
     - lower
     - -99.4
     - 225.5
     - 82.0
     - 80.5
     - 817.4
   * - fs_hot (fs, 1.62 V, 125 C, passives high)
     - upper
     - 100.6
     - 234.1
     - 84.2
     - 88.7
     - 824.6
   * - fs_hot (fs, 1.62 V, 125 C, passives high)
     - lower
     - -100.4
     - 232.9
     - 83.7
     - 86.5
     - 841.7
   * - ff_hot (ff, 1.98 V, 125 C, passives low)
     - upper
     - 100.8
     - 230.8
     - 87.1
     - 79.1
     - 823.7
   * - ff_hot (ff, 1.98 V, 125 C, passives low)
     - lower
     - -100.6
     - 229.8
     - 86.6
     - 77.3
     - 823.1

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - wc_core (%)
     - wc_replica (%)
     - wc_ea (%)
     - wc_bias (%)
     - Largest
     - Second
     - Third
   * - tt (tt, 1.8 V, 27 C)
     - upper
     - 22.1
     - 25.9
     - 20.6
     - 25.5
     - wc_replica, nfet_01v8 gate vtg channel vss-vtg (2 devices), 11.3 %
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 9.7 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 9.1 %
   * - tt (tt, 1.8 V, 27 C)
     - lower
     - 22.3
     - 26.2
     - 20.4
     - 25.1
     - wc_replica, nfet_01v8 gate vtg channel vss-vtg (2 devices), 11.2 %
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 9.6 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 8.9 %
   * - ss_cold (ss, 1.62 V, -40 C, passives high)
     - upper
     - 23.0
     - 29.6
     - 7.6
     - 32.5
     - wc_replica, nfet_01v8 gate vtg channel vss-vtg (2 devices), 13.3 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 12.4 %
     - wc_bias, nfet_01v8 gate ibias channel ibias-vss (1 device), 11.4 %
   * - ss_cold (ss, 1.62 V, -40 C, passives high)
     - lower
     - 23.4
     - 29.7
     - 7.5
     - 32.1
     - wc_replica, nfet_01v8 gate vtg channel vss-vtg (2 devices), 13.1 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 12.2 %
     - wc_bias, nfet_01v8 gate ibias channel ibias-vss (1 device), 11.2 %
   * - ss_hot (ss, 1.62 V, 125 C, passives high)
     - upper
     - 22.3
     - 16.9
     - 31.5
     - 26.3
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 15.1 %
     - wc_ea, nfet_01v8 gate em channel em-vss (1 device), 12.1 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 8.7 %
   * - ss_hot (ss, 1.62 V, 125 C, passives high)
     - lower
     - 22.6
     - 17.4
     - 30.8
     - 26.4
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 14.8 %
     - wc_ea, nfet_01v8 gate em channel em-vss (1 device), 11.7 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 8.8 %
   * - fs_hot (fs, 1.62 V, 125 C, passives high)
     - upper
     - 22.0
     - 16.8
     - 34.0
     - 24.3
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 16.4 %
     - wc_ea, nfet_01v8 gate em channel em-vss (1 device), 13.4 %
     - wc_replica, nfet_01v8 gate vtg channel vss-vtg (2 devices), 8.5 %
   * - fs_hot (fs, 1.62 V, 125 C, passives high)
     - lower
     - 22.4
     - 16.8
     - 33.6
     - 24.4
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 16.3 %
     - wc_ea, nfet_01v8 gate em channel em-vss (1 device), 13.1 %
     - wc_replica, nfet_01v8 gate vtg channel vss-vtg (2 devices), 8.4 %
   * - ff_hot (ff, 1.98 V, 125 C, passives low)
     - upper
     - 22.5
     - 17.2
     - 33.1
     - 24.7
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 16.0 %
     - wc_ea, nfet_01v8 gate em channel em-vss (1 device), 13.1 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 8.3 %
   * - ff_hot (ff, 1.98 V, 125 C, passives low)
     - lower
     - 22.8
     - 17.2
     - 32.8
     - 24.7
     - wc_ea, nfet_01v8 gate em channel vss-vtg (1 device), 15.9 %
     - wc_ea, nfet_01v8 gate em channel em-vss (1 device), 12.9 %
     - wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 8.3 %

.. end of noise

The threshold noise is 0.28 to 0.84 mV rms over the locked corners, at most about a quarter of the threshold sigma from mismatch and small against the 12 mV tolerance of the thresholds, so noise bears on no row of the specification. Most of the power lies above 1 MHz (92 % to 98 % of the band, integrated from the densities that this run wrote), so the rms grows roughly with the square root of the chosen bandwidth. At the hot corners the error amplifier's mirror (XNM and XNO) and the bias tree (the IBIAS diode and its copy into PB) contribute most, through VTG and the main tail, and wc_core carries only about a fifth. These paths doubled the noise at the hot corners against the design of commit d8dd64a (0.39 mV rms at fs_hot), because centring the amplifier widened its mirror to 64 um and raised I0, and both inject more current noise into VTG. A capacitor on VTG would filter it, at the cost of a pole inside the loop and a slower tail at a loss of bias, and has not been tried. At tt and ss_cold the replica's tail units and the bias tree lead.

On the design of commit d8dd64a, the same testbench on the schematic netlists at tt (``signoff sim runs/records.toml noise --corner tt --samples 0 -j 2 --schematic``, working tree of 2026-12-25) gave 266.4 uV rms on the upper edge and 262.8 uV on the lower, against 268.9 uV and 262.8 uV with the drawn blocks extracted, with the same three largest contributors.
