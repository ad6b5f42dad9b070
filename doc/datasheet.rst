cuadra-window datasheet
=======================

cuadra-window is a window comparator for the differential current-sense signal of a motor-drive chip, on the SkyWater SKY130 1.8 V devices. It holds INBAND high while INP - INN lies within +/-100 mV, and raises ABOVE or BELOW within 20 ns of the signal leaving that band. A single OTA forms both edges, and a replica loop holds them at the window voltage WINP - WINN over process and temperature without trim. While VDD is within its operating range, the outputs are either right or all low at every instant, through wakes, jumps across the band, loss of bias and the 1 us power-up ramp of row startup. While VDD is below 1.62 V, on a slower power-up ramp, a droop or a brown-out, a flag can be wrongly high, so the flags must be ignored until the chip's own supply monitor reports VDD in range.

Every figure below names the run that made it. A figure comes from the transistors (wc_core, wc_replica and wc_out extracted from their layouts, wc_ea and wc_bias as schematics with estimated wire loads), from the schematic, or from the threshold model, as its table says.

Block diagram
-------------

.. code-block:: text

     INP, INN ----> wc_core* ----- UP, DN ------> wc_out* ---> ABOVE, BELOW, INBAND
                       ^                           |   ^
                       | TAIL, VTG           VTRIP |   | READY, PDB
                       |                           v   |
     WINP, WINN --> wc_replica* ----- X -------> wc_ea |
                       ^                           |   |
                       +---------- VTG <-----------+   |
                       ^                           ^   |
                       | I0 into VTG               | PB|
     IBIAS, PD ----> wc_bias ----------------------+---+

     * drawn in Magic and simulated extracted

An NMOS LVT pair splits the tail current Ib into I1 and I2. Standard-threshold PMOS mirrors copy both currents. The gate of each mirror (G1, G2) is held one NMOS gate-source voltage below its pair drain by a source follower sunk by half a tail unit on VTG, so the pair drain sits that shift above VDD - VGS of the PMOS, and the pair stays in saturation up to 1.3 V common mode at 1.62 V and -40 C. A 6.5 um MIM capacitor from each drain to its mirror gate carries fast edges past the follower. The replica's followers run on a quarter of a tail unit, too little to drive their mirror gates fast enough to close each follower's own loop with margin, so a 13 um capacitor bypasses each of them. 3:1 NMOS mirrors compare each copy with three times the other, so node UP rises where I1 = 3 I2 and DN where I2 = 3 I1. Each edge lies where one side of the pair carries three quarters of Ib. A replica pair, driven by the window voltage and loaded like the core, balances its node X at the same ratio. The error amplifier wc_ea holds X at VTRIP, the trip voltage of the first output inverter, by steering the tail master diode whose gate VTG the replica and main tails share. The main pair therefore trips where the replica balances, at the window voltage.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - wc_core
     - main pair, level-shifted PMOS mirrors (followers with their sinks on VTG and bypass capacitors), 3:1 NMOS mirrors, feedforward capacitors from each pair drain to the opposite ratio diode
   * - wc_replica
     - replica pair and its level-shifted mirrors to X (followers with their sinks on VTG and bypass capacitors), CX on X, tail master diode, main and replica tail sinks
   * - wc_ea
     - five-transistor error amplifier with a PMOS LVT pair, output current into VTG
   * - wc_out
     - first inverters and their buffers, trip reference, power-down pull-downs, INBAND hold, break-before-make output gates
   * - wc_bias
     - IBIAS diode, PMOS bias master, start-up current into VTG, READY detector, power-down switches

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - input
     - signal and reference, common mode 1.1 V
   * - WINP, WINN
     - input
     - window voltage, 100 mV, with its common mode at INN's
   * - IBIAS
     - input
     - 10 uA nominal, 7 to 13 uA, pushed into the IP by a bias current source
   * - PD
     - input
     - power-down, active high
   * - ABOVE
     - output
     - high while INP - INN is above the upper threshold
   * - BELOW
     - output
     - high while INP - INN is below the lower threshold
   * - INBAND
     - output
     - high while INP - INN lies between the thresholds

.. list-table::
   :header-rows: 1

   * - State
     - ABOVE
     - BELOW
     - INBAND
   * - in band
     - 0
     - 0
     - 1
   * - above the band
     - 1
     - 0
     - 0
   * - below the band
     - 0
     - 1
     - 0
   * - PD high, IBIAS absent, or waking
     - 0
     - 0
     - 0

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - a DC supply. Fast ripple on VDD moves the thresholds and can make the flags wrong near the band's edges; it is not characterised, so VDD must be filtered for the IP.
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - Input common mode
     - 1.0 V
     - 1.1 V
     - 1.2 V
     - 1.3 V is a stretch goal, met at every locked corner
   * - Window voltage WINP - WINN
     -
     - 100 mV
     -
     - sets both thresholds
   * - Window common mode less INN
     - -300 mV
     - 0
     - +300 mV
     - at ss_cold, the worst corner, with INN at 1.1 V; both limits are the ends of the sweep (``make window-cm`` on commit 2bcc303, wc_core, wc_out and wc_replica extracted, Characterisation document). With INN at 1.3 V the thresholds leave 100 +/- 12 mV at ss_cold once the window's common mode is more than 254 mV above INN, and with INN at 1.0 V once it is more than 256 mV below.
   * - IBIAS
     - 7 uA
     - 10 uA
     - 13 uA
     - from a current source at VDD; thresholds and start-up held at both ends (rows thr_upper_ibias, thr_lower_ibias, startup_ibias)
   * - Source impedance on each input
     -
     - 1 kohm
     -
     - the conditions of every row
   * - Output load
     -
     - one D input of sky130_fd_sc_hd__dfxtp_1
     -
     -

Electrical characteristics
--------------------------

The rows are those of the specification and the project's own rows in signoff/window.toml, at the five corners of the sign-off: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), fs_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), with the passives at their matching extremes. Min and max are taken over the corners that a row names, and over the common modes or temperatures of its points. A row with samples gives its statistic or its worst sample. The conditions are 1.1 V common mode, a 1 kohm source and 1 ns edges unless the parameter says otherwise.

.. characteristics: written by scripts/results_table.py

Figures from the signoff run of signoff/window.toml on commit 8878573 (make signoff), with wc_core, wc_replica and wc_out extracted, with wc_core, wc_out, wc_replica extracted from their layouts and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Source
   * - function_tt
     - flag errors over the step and two-sine sequence, typical corner
     - 0
     - 0
     - 0
     - <= 0
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - function
     - flag errors over the step and two-sine sequence
     - 0
     - 0
     - 0
     - <= 0
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_upper
     - upper threshold
     - 98.8
     - 99
     - 100
     - >= 88 and <= 112 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_lower
     - lower threshold
     - -99.8
     - -98.8
     - -98.4
     - >= -112 and <= -88 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_upper_sigma
     - upper threshold sigma, 50 mismatch samples (sigma of 50 samples)
     - 3.411
     - 3.411
     - 3.411
     - <= 5 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_lower_sigma
     - lower threshold sigma, 50 mismatch samples (sigma of 50 samples)
     - 3.145
     - 3.145
     - 3.145
     - <= 5 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - drift_upper
     - upper threshold change from -40 C to 125 C
     - 0.8
     - 0.8
     - 0.8
     - >= -8 and <= 8 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - drift_lower
     - lower threshold change from -40 C to 125 C
     - -0.8
     - -0.8
     - -0.8
     - >= -8 and <= 8 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - delay_upper
     - delay, exit above the band, 50 mV overdrive
     - 8.551
     - 9.916
     - 15.83
     - <= 20 ns
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - delay_lower
     - delay, exit below the band, 50 mV overdrive
     - 8.934
     - 10.16
     - 16.16
     - <= 20 ns
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - loop_pm
     - replica loop phase margin
     - 67.31
     - 67.31
     - 76.81
     - >= 50 deg
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - startup
     - flag valid after the supply ramp
     - 1.651
     - 1.908
     - 2.167
     - <= 3 us
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - supply_current
     - supply current, inputs in band
     - 266
     - 266
     - 266
     - <= 300 uA
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - model_error
     - model threshold error against the transistors, worst edge
     - 0.02733
     - 0.06395
     - 0.157
     - <= 3 mV
     - model against transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_upper_cm (stretch)
     - upper threshold at 1.0 V and 1.3 V common mode
     - 98.8
     - 99
     - 100
     - >= 88 and <= 112 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_lower_cm (stretch)
     - lower threshold at 1.0 V and 1.3 V common mode
     - -99.8
     - -98.8
     - -98.4
     - >= -112 and <= -88 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - delay_upper_fast (stretch) (missed)
     - delay, exit above the band, stretch
     - 8.551
     - 9.916
     - 15.83
     - <= 10 ns
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - delay_lower_fast (stretch) (missed)
     - delay, exit below the band, stretch
     - 8.934
     - 10.16
     - 16.16
     - <= 10 ns
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_upper_symmetric
     - upper threshold, both inputs moving around 1.1 V
     - 98.6
     - 98.8
     - 99.8
     - >= 88 and <= 112 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_lower_symmetric
     - lower threshold, both inputs moving around 1.1 V
     - -99.8
     - -98.8
     - -98.6
     - >= -112 and <= -88 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_upper_ibias
     - upper threshold at 7 uA and 13 uA of IBIAS
     - 98.4
     - 98.8
     - 100.2
     - >= 88 and <= 112 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - thr_lower_ibias
     - lower threshold at 7 uA and 13 uA of IBIAS
     - -100
     - -98.6
     - -98.2
     - >= -112 and <= -88 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - startup_ibias
     - flags valid after the supply ramp, 7 uA of IBIAS
     - 1.995
     - 2.285
     - 2.556
     - <= 3 us
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - startup_false_ibias
     - wrong high flags over the supply ramp, the PD pulse and both wakes, 7 uA of IBIAS
     - 0
     - 0
     - 0
     - <= 0
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - ea_steering
     - error amplifier pair, larger branch current over the tail
     - 57.28
     - 73.48
     - 89.76
     - <= 92 %
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - pair_headroom_cm10
     - least main pair VDS - VDSAT at the trip points, 1.0 V common mode
     - 398.8
     - 655.2
     - 922.4
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - pair_headroom
     - least main pair VDS - VDSAT at the trip points, 1.1 V common mode
     - 309.7
     - 566.6
     - 834.5
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - pair_headroom_cm13
     - least main pair VDS - VDSAT at the trip points, 1.3 V common mode
     - 131.5
     - 388.8
     - 658.3
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - tail_headroom
     - tail drain above 150 mV at the trip points, 1.0 V common mode
     - 80.98
     - 150.8
     - 234.5
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - ea_headroom
     - least VDS - VDSAT of the error amplifier devices
     - 103
     - 442.9
     - 442.9
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - pair_headroom_clear
     - least main pair VDS - VDSAT at the trip points, 1.1 V common mode, with 50 mV to spare
     - 309.7
     - 566.6
     - 834.5
     - >= 50 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - load_headroom
     - least VDS - VDSAT of the pmos mirror masters P1, P2, PR1 and PR2
     - 69.62
     - 248.4
     - 370.5
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - follower_headroom
     - least VDS - VDSAT of the level-shift followers F1, F2, FR1 and FR2
     - 841.5
     - 1080
     - 1235
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - sink_headroom
     - least VDS - VDSAT of the follower sinks S1, S2, SR1 and SR2
     - 63.34
     - 387.5
     - 759.3
     - >= 0 mV
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - inband_entry (missed)
     - slowest INBAND rise after the input enters |vid| <= 75 mV
     - 20.79
     - 23.22
     - 36.19
     - <= 20 ns
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - wake
     - flags valid after a short PD pulse
     - 1.211
     - 1.258
     - 1.452
     - <= 3 us
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - cold_wake
     - flags valid after release from a long PD
     - 1.212
     - 1.259
     - 1.451
     - <= 3 us
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - startup_false
     - wrong high flags over the supply ramp, the PD pulse and both wakes
     - 0
     - 0
     - 0
     - <= 0
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - ramp_false_samples
     - wrong high flags over the supply ramp, every one of 30 mismatch samples (worst of 30 samples)
     - 
     - 
     - 0
     - <= 0
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - ramp_peak_samples
     - highest flag level over the supply ramp above 0.4 V, in percent of the supply, every one of 30 mismatch samples (worst of 30 samples)
     - 
     - 
     - 15.4
     - <= 25 %
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - supply_samples
     - supply current, inputs in band, every one of 30 mismatch samples (worst of 30 samples)
     - 
     - 
     - 284.6
     - <= 300 uA
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - startup_samples
     - flags valid after the supply ramp, every one of 30 mismatch samples (worst of 30 samples)
     - 
     - 
     - 2.12
     - <= 3 us
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - cold_wake_samples
     - flags valid after release from a long PD, every one of 30 mismatch samples (worst of 30 samples)
     - 
     - 
     - 1.481
     - <= 3 us
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - levelshift_core_pm
     - least phase margin of the core's follower loops (D1 to G1, D2 to G2), opened at the follower's gate, extracted
     - 50.94
     - 50.94
     - 57.03
     - >= 45 deg
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - levelshift_replica_pm
     - least phase margin of the replica's follower loops (RD1 to RG1, RD2 to RG2), opened at the follower's gate, extracted
     - 55.99
     - 56.87
     - 60.89
     - >= 45 deg
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - levelshift_core_pm_schematic
     - least phase margin of the core's follower loops, schematics with estimated wire loads in wc_core and wc_replica
     - 48.49
     - 48.49
     - 54.51
     - >= 45 deg
     - transistors (schematic, wc_core and wc_replica with estimated wire loads)
   * - levelshift_replica_pm_schematic
     - least phase margin of the replica's follower loops, schematics with estimated wire loads in wc_core and wc_replica
     - 54.84
     - 55.18
     - 59.63
     - >= 45 deg
     - transistors (schematic, wc_core and wc_replica with estimated wire loads)
   * - levelshift_replica_kick
     - swing of RD1 300 to 400 ns after a 2 uA, 2 ns kick, over its swing in the first 50 ns, extracted
     - 0.01558
     - 0.0344
     - 0.3118
     - <= 10 %
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - levelshift_core_kick
     - swing of D1 300 to 400 ns after a 2 uA, 2 ns kick, over its swing in the first 50 ns, extracted
     - 3.27e-07
     - 5.855e-06
     - 0.02215
     - <= 10 %
     - transistors (wc_core, wc_out, wc_replica extracted)
   * - levelshift_replica_kick_schematic
     - swing of RD1 after the kick, as levelshift_replica_kick, schematics with estimated wire loads in wc_core and wc_replica
     - 0.01355
     - 0.08269
     - 0.3984
     - <= 10 %
     - transistors (schematic, wc_core and wc_replica with estimated wire loads)
   * - levelshift_core_kick_schematic
     - swing of D1 after the kick, as levelshift_core_kick, schematics with estimated wire loads in wc_core and wc_replica
     - 1.674e-07
     - 8.095e-06
     - 0.01812
     - <= 10 %
     - transistors (schematic, wc_core and wc_replica with estimated wire loads)

.. end of characteristics

Threshold model
---------------

The model (cuadra_window/model.py) explains each threshold from the devices. A pair device follows the EKV interpolation between weak and strong inversion, at the source and body voltages of its operating point:

.. code-block:: text

   I = IS * ln(1 + exp((VGS - VT) / (2 n UT)))^2 * (1 + lambda VDS)

An edge lies where the heavy side carries m/(m+1) of the tail current, so the threshold is VGS(m Ib/(m+1)) - VGS(Ib/(m+1)). It grows from n UT ln(m) in weak inversion towards a square-root law in strong inversion. The ratio m is not exactly 3: at the trip point the PMOS copy and the NMOS copies sit at other drain voltages than their diodes, and m is the product of the three current ratios there. The replica loop sets the replica tail current at which the replica pair's edge equals the window voltage, with the replica's own ratio at X, and the main tail copies it through the tail mirror at the main tail's drain voltage.

The model testbench (cuadra_window/model_bench.py, the bench model of signoff/window.toml) runs at every corner in CI, on the same extracted netlists as every other row. It simulates the whole IP at plus and minus the window voltage for the operating point, then copies the pair devices and the mirror units out of the netlist under test and simulates them on their own: each pair device swept in VGS at the drain voltages of both sides of the pair, each mirror unit and tail unit at its operating point. It fits IS, VT, n and lambda to each sweep, predicts both thresholds, and compares them with the transistors' thresholds from the threshold testbench's search in the same run. Its figure thr_error_mv is the larger difference of the two edges, held to 3 mV by the row model_error.

The steps from the window voltage to each threshold are switched on one at a time, and add up to the threshold less the window voltage:

.. list-table::
   :header-rows: 1

   * - Term
     - Cause
   * - pair law
     - the main pair's devices (fingers of W 6.75 um, L 3.6 um) against the replica's (W 6 um, L 8 um), at equal ratios and with the tail copied by its unit count
   * - mirror ratios
     - the replica's mirror ratio at X against the core's at UP or DN
   * - error amplifier gain
     - X away from VTRIP by the error amplifier's finite gain
   * - common mode
     - the main pair at its own common mode (1.15 V at the upper trip point, 1.05 V at the lower) instead of the window's
   * - tail mirror VDS
     - the main tail's copy at its own drain voltage against the replica tail's

.. model: written by scripts/results_table.py

Figures of the model testbench in the signoff run of signoff/window.toml on commit 8878573 (make signoff), with wc_core, wc_replica and wc_out extracted.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ss_hot
     - fs_hot
     - ff_hot
   * - window voltage (mV)
     - 100
     - 100
     - 100
     - 100
     - 100
   * - upper edge: core ratio m at the trip point
     - 2.971
     - 2.932
     - 2.98
     - 3.013
     - 3.032
   * - lower edge: core ratio m at the trip point
     - 2.972
     - 2.932
     - 2.98
     - 3.014
     - 3.032
   * - upper edge: replica ratio at X
     - 2.976
     - 2.966
     - 2.961
     - 2.983
     - 2.992
   * - lower edge: replica ratio at X
     - 2.976
     - 2.966
     - 2.961
     - 2.983
     - 2.992
   * - upper edge: main pair slope factor n
     - 1.151
     - 1.276
     - 1.01
     - 1.014
     - 1.022
   * - lower edge: main pair slope factor n
     - 1.158
     - 1.29
     - 1.016
     - 1.02
     - 1.028
   * - upper edge: replica pair slope factor n
     - 1.162
     - 1.289
     - 1.014
     - 1.018
     - 1.025
   * - lower edge: replica pair slope factor n
     - 1.162
     - 1.289
     - 1.014
     - 1.018
     - 1.025
   * - upper edge: inversion coefficient of the heavy side
     - 14.32
     - 20.34
     - 9.782
     - 9.58
     - 9.451
   * - lower edge: inversion coefficient of the heavy side
     - 14.13
     - 19.83
     - 9.59
     - 9.397
     - 9.292
   * - upper edge: tail current, model (uA)
     - 59.69
     - 94.05
     - 36.48
     - 36.18
     - 36.92
   * - lower edge: tail current, model (uA)
     - 58.99
     - 92.75
     - 36.1
     - 35.8
     - 36.54
   * - upper edge: tail current set by the loop (uA)
     - 60.15
     - 94.57
     - 37.08
     - 36.79
     - 37.53
   * - lower edge: tail current set by the loop (uA)
     - 59.43
     - 93.26
     - 36.69
     - 36.4
     - 37.15
   * - upper edge: pair law, main against replica (mV)
     - -0.8714
     - -0.3179
     - -0.9709
     - -0.9958
     - -1.101
   * - lower edge: pair law, main against replica (mV)
     - 0.96
     - 0.411
     - 1.087
     - 1.106
     - 1.205
   * - upper edge: mirror ratios, replica against core (mV)
     - -0.3774
     - -0.9006
     - -0.2659
     - 0.1282
     - 0.4086
   * - lower edge: mirror ratios, replica against core (mV)
     - 0.3596
     - 0.8746
     - 0.2424
     - -0.1496
     - -0.4179
   * - upper edge: error amplifier gain (mV)
     - 0.2605
     - -0.07332
     - 0.78
     - 0.714
     - 0.6676
   * - lower edge: error amplifier gain (mV)
     - -0.2573
     - 0.07263
     - -0.7603
     - -0.6957
     - -0.6508
   * - upper edge: common mode of the pair (mV)
     - -0.1612
     - -0.166
     - -0.09404
     - -0.1026
     - -0.1176
   * - lower edge: common mode of the pair (mV)
     - -0.1942
     - -0.2111
     - -0.1469
     - -0.1547
     - -0.1659
   * - upper edge: tail mirror VDS (mV)
     - 0.2135
     - 0.2555
     - 0.1721
     - 0.1732
     - 0.17
   * - lower edge: tail mirror VDS (mV)
     - 0.2721
     - 0.35
     - 0.2204
     - 0.2239
     - 0.2076
   * - upper threshold, model (mV)
     - 99.06
     - 98.8
     - 99.62
     - 99.92
     - 100
   * - lower threshold, model (mV)
     - -98.86
     - -98.5
     - -99.36
     - -99.67
     - -99.82
   * - upper threshold, transistors (mV)
     - 99
     - 98.8
     - 99.6
     - 99.8
     - 100
   * - lower threshold, transistors (mV)
     - -98.8
     - -98.4
     - -99.2
     - -99.6
     - -99.8

.. end of model

The slope factor n is the one that fits the operating range from about a fifth to one and a half times the tail current. It absorbs the mobility reduction of the devices there, so it is not the subthreshold slope, and it falls to about 1.0 at 125 C (model table above).

Typical characteristics
-----------------------

Each curve is drawn by a committed script from the run named on the plot and in its PNG text chunk (scripts/plots.py and scripts/plot_delay.py). The curves, the delay model, the noise estimate and the power-down table below come from commit abf106a or bee3070, whose design had follower sinks of a whole tail unit and 4/2 um followers. The sinks were halved and the followers shortened in commit ce5395a, which moved the exits by up to 0.5 ns and the thresholds by up to 0.8 mV between the signoff runs of commits cdefe0a and ce5395a, and these records have not been repeated since, nor after the replica's bypass capacitors were added in commit 5368dd3.

.. figure:: corners.png

   Thresholds at the five locked corners, from the threshold testbench of ``make plots`` (commit abf106a, wc_core, wc_replica and wc_out extracted).

.. figure:: threshold_temperature.png

   Thresholds against temperature at tt: the threshold model in 5 C steps and the transistors at five temperatures, from ``make model-records`` (commit abf106a, extracted). Over -40 C to 125 C the model's upper threshold moves from 99.0 to 100.1 mV and its lower from -98.8 to -99.9 mV, and the model stays within 0.17 mV of the transistors at the five checked temperatures.

.. figure:: delay_overdrive.png

   Exit delay against overdrive at tt and fs_hot, the slowest corner: transistors from ``make delay-sweep`` (commit abf106a, extracted) and the delay model fitted at 20, 50 and 100 mV.

.. figure:: startup.png

   Start-up at tt: the supply ramps from 0 in 1 us, and the flags of three instances (above, inside and below the band) stay low until they are valid, from ``make plots`` (commit abf106a, extracted).

.. figure:: cm.png

   Thresholds against the common mode of INN and the window, from ``make plots`` (commit abf106a, extracted). The level-shifted mirrors keep the main pair in saturation over the whole range at every locked corner.

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

The exit delay follows t_fixed + t_mirror + t_slew: the input network and the gates, the collapse of the far side's mirror diode, and the slewing of UP or DN to VTRIP by the pair's imbalance current Ib (4 s - 3), where s is the heavy side's share of the tail from the EKV pair law (Characterisation document, section "Delay model"). Fitted at 20, 50 and 100 mV at tt and fs_hot, it predicts the 10 mV and 200 mV points of both exits within 0.62 ns of the transistors at tt and 1.40 ns at fs_hot (``make delay-sweep`` on commit abf106a and ``make delay-model`` on commit bee3070, extracted). At 10 mV overdrive the exits at fs_hot take 22.8 and 23.0 ns in that run, beyond the 20 ns that the specification asks at 50 mV. A slow input near an edge therefore moves a flag late. The function records of the signoff run of signoff/window.toml on commit ce5395a (extracted) were judged again against the edges that the threshold testbench measured in the same run, with the allowances of the function row, by a script that is not kept. In the two-sine segments a flag stays high up to 7.6 ns beyond the 20 ns allowance after the input has crossed back over the measured edge (BELOW at ss_hot, 23 such intervals there and 1 to 20 at the other corners). After the jumps from a settled +/-150 mV to -/+106 mV, 6 to 7 mV beyond the measured edges, INBAND rises and stays high for 13.1 to 31.6 ns (31.6 ns at fs_hot) before the side flag takes over, because the far side decides slowly at that overdrive and INBAND's hold lasts only for a jump's usual decision time. The function row, which judges against the threshold limits of 100 +/- 12 mV, counts no error, and the item flags_measured_edges in signoff/pending lists the lapse.

Input noise
~~~~~~~~~~~

The input-referred noise at each threshold is an estimate from .noise: ngspice has no periodic noise analysis, and its devices are silent in transient. ``make noise`` runs the noise testbench (runs/records.toml) at every locked corner with the drawn blocks extracted and integrates the density from 1 kHz to 50 MHz, the noise bandwidth of a 10 ns average, which is about the exit delay. In that run (commit abf106a, extracted) the rms threshold noise is 0.28 to 0.84 mV, at most a quarter of the threshold sigma from mismatch, and the density is 190 to 235 nV/sqrt(Hz) at 10 kHz and 36 to 89 nV/sqrt(Hz) at 10 MHz. The error amplifier's mirror and the bias tree contribute most at the hot corners, through VTG and the main tail, and the noise there is twice that of the design before the amplifier was centred (Characterisation document, section "Input noise"). The testbench fails when a transistor of wc_core other than a dummy makes no noise (Characterisation document, section "Input noise").

Mismatch and yield
~~~~~~~~~~~~~~~~~~

Over 200 fixed-seed mismatch samples at tt (``make mismatch`` on commit 169fd30, wc_core, wc_replica and wc_out extracted) the threshold sigma is 3.35 mV on the upper edge and 3.11 mV on the lower, and all 200 samples hold both thresholds inside 100 +/- 12 mV. Taken as normal, at least 99.87 % of dies hold both (Characterisation document, section "Yield"). At sf_typical 50 samples give 3.43 and 3.38 mV. The follower sinks were halved before this run, which raised the sigma from 3.14 and 2.97 mV (commit abf106a). At sf_cold, where the pair left saturation before the level shift and gave 7.68 mV, 50 samples gave 2.91 and 2.89 mV on the design with whole-unit sinks (``make corner-yield`` on commit 09ab6ba, extracted), and that run has not been repeated since the sinks were halved. Spread by that sigma, the nominal thresholds of every locked corner and of the sf and fs crossings at 1.62 V leave at least 99.970 % of dies inside both limits, the least at sf_cold (Characterisation document, section "Yield per corner"). The rows of the specification hold the thresholds at nominal mismatch, and the sigma rows hold the spread.

Power-up, power-down and bias
-----------------------------

READY gates all three outputs and rises only after a settling time, from a timer capacitor charged by a copy of the bias current, once the supply is good, IBIAS is present at its own diode, the tail master carries current and PD is low. While any of these is missing, and until the timer capacitor passes one NMOS threshold, about the first half of the settling time, a transmission gate ties X to VTRIP, and a copy of the trip reference twenty times wider drives VTRIP, so the error amplifier is balanced and the master current sits at I0. The tie outlasts the reset because the bias-good terms are met early in a supply ramp at the fast corners (0.77 V at fs_hot), before X has followed VTRIP up. A wake therefore starts the loop at I0, which lies between the master currents that the corners need (7.4 uA at the hot corners, 19.1 uA at ss_cold), and the loop reaches 2.5 to 32.5 uA at 10 uA of IBIAS (I0 of 3.5 PB units over an amplifier tail of 3). The flags become valid within the times of rows startup (supply ramp from 0 in 1 us), wake (a short PD pulse) and cold_wake (release from a long PD) above, and no flag is high wrongly over the ramp, the PD pulse or either wake at nominal mismatch (row startup_false). Over 30 fixed-seed samples at fs_hot no flag is wrongly high, and the highest flag level before READY is 8.6 to 15.4 % of the supply (rows ramp_false_samples and ramp_peak_samples, the signoff run of signoff/window.toml on commit 8878573, extracted). After a loss of IBIAS with PD low, all three outputs are low within 11.6 to 27.3 ns over the locked corners, also with the input at +86 and -86 mV, 10 mV inside the lowest threshold, where no side flag rises (bias_loss_ns of the function testbench, the signoff run of signoff/window.toml on commit 8878573).

In power-down the tail, the replica, the error amplifier and the READY detector carry no current. The IBIAS diode is not switched, so a bias current source that stays on keeps its 10 uA flowing into the IP through that diode to VSS. That current is drawn from the bias source, not from VDD, and is not in the table below. Without IBIAS and with PD low, the IP draws only its leakage and the start-up current, and all three outputs are low.

.. power-down: written by scripts/run_tables.py

Figures from ``make power-down``, run on 2026-12-26 on commit abf106a, with wc_core, wc_out, wc_replica extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Supply current (uA)
     - tt
     - ss_cold
     - ss_hot
     - fs_hot
     - ff_hot
   * - PD low, IBIAS 10 uA
     - 274
     - 387
     - 187
     - 190
     - 202
   * - PD high, IBIAS 10 uA
     - 0.0798
     - 0.0811
     - 0.131
     - 1.22
     - 1.16
   * - PD low, IBIAS absent
     - 4.1
     - 1.3
     - 2.61
     - 11.4
     - 12.3
   * - PD high, IBIAS absent
     - 0.00599
     - 0.00149
     - 0.0984
     - 1.17
     - 1.01

.. end of power-down

In the same run, in power-down, the IP draws 0.08 to 1.2 uA from VDD, most of it leakage at 125 C, and the bias source adds its own 10 uA when it stays on. The in-band current at tt is 274 uA, and 387 uA at ss_cold, where the loop sets the largest tail current. The specification holds it to 300 uA at typical only. With IBIAS absent and PD low the IP draws 1.3 to 12.3 uA, most of it at 125 C, and READY keeps all three outputs low.

Layout
------

wc_core, wc_replica and wc_out are drawn in Magic by the scripts in layout/ (Layout document). Each passes DRC (Magic and KLayout) and LVS in its own configuration, with a function row on the block alone that counts no error at any locked corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
   * - wc_core
     - 3596
     - 223
   * - wc_replica
     - 8854
     - 531
   * - wc_out
     - 4906
     - 455

The areas and wiring capacitances come from the signoff runs of the block configurations on commit 8878573 (make signoff). wc_ea, wc_bias and the top level are not drawn.

.. image:: layout_wc_core.png
.. image:: layout_wc_replica.png
.. image:: layout_wc_out.png

Planted faults
--------------

CI plants each fault in a copy of the project and requires the named check to fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tests/faults/ea_inputs_swapped.patch
     - the error amplifier's inputs swapped, so the replica loop's feedback is positive
     - thr_upper at every corner (signoff/window.toml)
   * - tests/faults/replica_ratio_unit_off.patch
     - the third copy of the replica's 3:1 mirror with its gate on VSS, in the schematic and the layout, so the replica balances at about 2:1: at tt the model's replica ratio falls from 2.98 to 2.13 and the thresholds read +138.0 and -137.0 mV (threshold and model testbenches on a patched copy of commit 21743a7, extracted)
     - thr_lower at every corner (signoff/window.toml)
   * - tests/faults/core_ratio_unit_misplaced.patch
     - a ratio unit of wc_core's layout drawn on the other side, so UP has four units and DN two
     - LVS of signoff/wc_core.toml

Open items
----------

Every item of signoff/pending, which CI prints, is listed here with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - inband_entry
     - INBAND's rising edge is held so that a jump across the band never reads in band while the far side's diodes collapse, and the feedforward capacitors of wc_core shorten that wait. INBAND still rises 20.8 to 36.2 ns after the input enters the band over the locked corners (row inband_entry, signoff run of signoff/window.toml on commit 8878573, extracted), against the 20 ns exit allowance. The near side of an entry reaches the trip point 10 to 11 ns after the input at the hot corners, and the hold must outlast the far side of a jump to -/+113 mV, which decides 10 to 12 ns after that jump's near side. Three recorded attempts of new levers came no nearer (document "INBAND entry time"). The function rows, which give INBAND 40 ns and judge every other instant, hold at every corner.
   * - flags_measured_edges
     - Judged against the edges that the threshold testbench measured in the same run instead of the 100 +/- 12 mV limits, INBAND is high for 13.1 to 31.6 ns after the jumps to -/+106 mV, and a side flag stays up to 7.6 ns beyond the 20 ns allowance in the two-sine segments (section "Delay against overdrive"). The function row counts no error. No fix has been run.
   * - stretch rows
     - The stretch delay of 10 ns is missed at ss_hot, fs_hot and ff_hot and at tt on the lower exit (15.8 and 16.2 ns at ss_hot, same run).
   * - layout_wc_ea, layout_wc_bias, layout_top
     - wc_ea, wc_bias and the top level are not drawn. The specification asks for the core, the replica pair with its tail mirrors and the output stage to be drawn, and those are.
   * - programmable_width
     - The window width programmed by switching the mirror ratio is later work of the specification and is not built.
