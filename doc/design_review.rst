Design review
=============

The plan of cuadra-window was read against its requirements by reviewers who took no part in it. Each finding below came with a failing case worked through by hand, and the plan was changed for every one. The table gives the fix as it stands in the circuit and the bench or run that holds it. A run marked "to come" does not exist yet and is on the open-items list (signoff/pending).

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
     - Run
   * - R1
     - serious
     - At ss, 1.62 V and -40 C with 1.1 V common mode, a standard-threshold PMOS diode drops about 1.3 V and leaves the pair drain near 0.3 V, so the pair falls into triode and the threshold moves.
     - PMOS mirrors in pfet_01v8_lvt. The headroom bench prints the pair's VDS - VDSAT at 1.0, 1.1 and 1.3 V common mode and the tail drain, each held at zero or more by a row.
     - thr_upper and thr_lower at ss_cold, the headroom rows and the operating-point table
     - exists
   * - R2
     - serious
     - With the kit's mismatch slopes, small PMOS units give about 5.9 mV of threshold sigma, and 50 samples estimate sigma only to 10 %.
     - Pairs of 97 um2 (W = 27 um, L = 3.6 um) and PMOS LVT units of 27 um2 (W = 20.1 um, L = 1.34 um). The NMOS ratio units are small (4 um2, W = 2.25 um, L = 1.8 um) for delay, because the PMOS mirrors dominate the sigma.
     - thr_upper_sigma and thr_lower_sigma (50 samples); the 200-sample run of make mismatch, recorded in the document "Characterisation"
     - exists
   * - R3
     - serious
     - At ss, 1.62 V and 125 C the loop-set tail current is about half the estimate, and the falling side of the mirror (I2 collapsing through the P2 and N5 diode nodes) sets the delay, which comes to 21 to 27 ns.
     - Pair W/L of 7.5 (W = 27 um, L = 3.6 um), at which the loop sets 60 uA at tt and 37 to 38 uA at the hot corners (document "Operating points"). The delay is measured on both exits at every corner, from the band centre and from the far side of the band.
     - delay_upper and delay_lower at every corner; delay against overdrive with make delay-sweep, recorded in the document "Characterisation"
     - exists
   * - R4
     - serious
     - A Miller capacitor between VTG and X closes a local loop through the replica's fast and slow mirror paths, and a right-half-plane zero near 20 MHz makes it ring. A break at the amplifier output would not show this.
     - No Miller capacitor. The amplifier output feeds the low-impedance tail master diode, and CX on X is the only compensation. The loop bench breaks the loop at X between wc_replica and wc_ea.
     - loop_pm at every corner, and the window step of the loop bench
     - exists
   * - R5
     - serious
     - A compensation capacitor slewed by a trickle current takes 3 to 23 us to start.
     - I0 of half a PB unit more than the amplifier tail sets a floor of N times half a unit on the tail current, below the lowest loop-set tail current, and a wake starts the loop at I0 with X tied to VTRIP. Only CX must charge, from the replica's imbalance. The first cut had I0 and the amplifier tail both at three units, so its floor was only their mismatch (2.4 to 3.2 uA of tail nominally and 0.2 uA in some samples), not the 10 uA that this table once gave. The review of the first cut below (F4) found it.
     - startup at every corner; startup_samples and cold_wake_samples over 30 fixed-seed samples
     - exists
   * - R6
     - serious
     - After power-down, or with IBIAS open, UP and DN sit low and INBAND would read in band with no tail current.
     - READY from a bias-good detector, two tail units on VTG against a weak pull-up. READY and PDB gate all three outputs.
     - wake_us in the startup bench; the IBIAS-removed and PD segments of the function bench
     - exists
   * - R7
     - serious
     - A start-up bench with inputs at the band centre and far outside passes with the loop dead or still slewing.
     - Four instances at +/-75 mV and +/-118 mV, and valid_us is the last instant at which any flag is wrong.
     - startup; the planted fault that swaps the error amplifier inputs, which thr_upper catches
     - exists
   * - R8
     - moderate
     - At ff, 1.98 V and 125 C an NMOS-input amplifier's output device falls into triode and X settles below VTRIP.
     - PMOS LVT input pair with an NMOS mirror load. The headroom bench prints the least VDS - VDSAT of the amplifier devices.
     - thr rows at ff_hot; ea_headroom
     - exists
   * - R9
     - moderate
     - The shorted trip-reference inverter draws 15 to 40 uA in power-down.
     - PD header on the reference, and an always-on twin header in each first inverter.
     - ipd_ua in the supply bench
     - exists
   * - R10
     - moderate
     - Buffers taken from the first-inverter outputs give ABOVE high in band and in power-down.
     - ABOVE is UP through two inversions and BELOW is DN through two inversions, both gated by READY and PDB.
     - the function row, which checks every output at every check instant
     - exists
   * - R11
     - moderate
     - At ss, 1.62 V and -40 C a standard-threshold PMOS leaves VDD - abs(Vtp) below Vtn, so the shorted reference has no defined voltage.
     - First inverters and trip reference on devices that leave a clear overlap at ss_cold.
     - VTRIP and the reference current in the headroom bench; thr rows at ss_cold
     - exists

Cases from a second review
--------------------------

A second reading of the plan worked three more cases by hand. Each was run on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
     - Run
   * - C1
     - serious
     - With the plan's units at ss, 1.62 V and 125 C, the P2 gate settles slowly once I2 collapses, and the in-band flag comes about 26 ns after the input. The block testbench of the first cut (schematic, with stand-ins for the neighbouring blocks) gave 27 ns from the band centre and 29 ns from the far side of the band, so the case held.
     - Smaller NMOS ratio units, PMOS units at W/L = 12 and 27 um2, and a loop-set tail current that grows at the cold corners. In the sign-off run of commit 90776a6 (schematic) the slowest exit is 15.4 ns at ss_hot, which leaves 4.6 ns for extraction.
     - delay_upper and delay_lower at every corner
     - exists
   * - C2
     - serious
     - Each drawn block would get its own configuration, so parasitics of wc_core, wc_replica and wc_out that add up along one path could each pass alone while the assembled path misses the delay or threshold limit.
     - The rows of the specification stay in one configuration (signoff/window.toml), in which every drawn block is simulated from its extracted netlist in the same run. The per-block configurations hold one row each in addition.
     - every row of signoff/window.toml, with wc_core, wc_replica and wc_out extracted together
     - exists
   * - C3
     - moderate
     - A step from the band centre is not the slowest exit. From -75 mV the P2 gate must rise further before UP can move.
     - The delay testbench steps from the band centre and from the far side of the band (-75 mV for the upper exit, +75 mV for the lower) and reports the slower start. In the sign-off run of commit 90776a6 (schematic) the far side adds 1.3 to 1.8 ns at ss_hot (15.4 ns against 13.6 ns and 14.1 ns from the centre).
     - delay_upper and delay_lower
     - exists

Review of the first cut
-----------------------

The landed first cut was run whole, its leaves and testbenches were read, and its waveforms were looked at in four corners. Every binding row was met on the schematic, and the faults below lie in states that no row checked. The figures of the failing cases come from that review, schematic with fixed seeds, on the first cut (commit caa64b2). The covering rows are met in the CI run of commit 6ea8f5f (schematic), and again in the CI run of commit 1a5ca32 with wc_core, wc_replica and wc_out extracted, which the README results table shows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
     - Run
   * - F1
     - serious
     - A jump of +/-150 mV across the band with 1 ns edges. The node of the side being left falls after 5.4 ns at tt and 7.8 ns at ss_hot, and the node of the side being entered rises only after 10.8 and 16.1 ns, so INBAND pulsed high for 6.4 to 9.5 ns. The function check skipped 40 ns after every input change.
     - INBAND's rising edge is held by a capacitor discharged from a copy of the tail current (two tail units on VTG), so the hold follows the skew over the corners. Its falling edge passes through one NOR gate, so the exit delay is unchanged.
     - function at every corner: direct jumps both ways, judged right or all low at every instant
     - exists
   * - F2
     - serious
     - PD released with the input outside the band. READY rose 32 to 37 ns after the release, before UP had crossed VTRIP at 43 to 57 ns, so INBAND read in band for 11 to 24 ns. The check skipped 2 us after a wake.
     - READY rises only a settling time after the supply, the bias and PD are all good, from a timer capacitor charged by a PB copy. The loop and the core settle within it.
     - function (PD released above and below the band, after a short and a long PD); wake and cold_wake
     - exists
   * - F3
     - serious
     - IBIAS removed and restored with the input at +115 mV. X floated up on CX, the loop restarted from the wide-window side, VTG overshot by 37 to 55 mV, and INBAND read in band for about 40 ns with READY high.
     - X was held at VSS, the narrow-window side, whenever PD is high or the bias or supply is not good; it is now tied to VTRIP then (F15), so the loop restarts at I0. IBIAS is sensed at its own diode, so READY falls within about 20 ns of its loss, before the window can move.
     - function (IBIAS removed and restored at +/-115 mV)
     - exists
   * - F4
     - serious
     - I0 and the amplifier tail were both three PB units, so the start-up floor was their mismatch. Under 50 fixed-seed samples the tail floor ranged from 0.22 to 8.2 uA, and start-up missed 3 us in 5 of 50 samples at tt.
     - I0 exceeds the amplifier tail by a PB unit, and by half a unit since the wake starts the loop at I0 (F15), which sets the floor, and the timer sets the wake time.
     - startup_samples and cold_wake_samples (30 fixed-seed samples at tt)
     - exists
   * - F5
     - serious
     - READY rose during the supply ramp at 0.55 to 0.99 V, before the loop worked, so flags were wrong for up to 0.9 us, and ABOVE and BELOW were both high for 44 ns at ss_hot.
     - A supply-good term (a PMOS LVT gate drop and an NMOS threshold) joins the bias-good terms before the timer starts. The inverters and pull-downs that hold the outputs low use LVT devices, so they hold at a supply of 0.4 V.
     - startup_false (wrong-high flags during the ramp, judged from 0.4 V) at every corner
     - exists
   * - F6
     - serious
     - Delay margin. The slowest exit was 15.4 ns at ss_hot and 16.4 ns at fs, 1.62 V and 125 C. With estimated drawn-core wiring it came to 20.5 ns.
     - Wire-load estimates on every inner node, fs_hot among the locked corners, and the core resized for speed, as listed in the design failures.
     - delay_upper and delay_lower at every corner
     - exists
   * - F7
     - moderate
     - Supply current of 290 uA at tt with a mismatch sigma of 14 uA, so 7 of 50 samples drew more than 300 uA.
     - The replica runs at a fifth of the main tail current with the old gate areas, at the same current density as the main pair, and the saving buys core current.
     - supply_samples (30 fixed-seed samples at tt)
     - exists
   * - F8
     - moderate
     - With the window at 1.1 V and the inputs at 1.3 V the thresholds read +/-161 mV at ss_cold, and headroom was measured at the band centre.
     - The threshold testbench holds INN and the window at vcm and moves INP, as the IP is used. Headroom is taken at the trip point of each edge. The port table states the window's common mode.
     - thr_upper_cm and thr_lower_cm (stretch); the headroom rows; the window common-mode run outside CI
     - exists

Review of the drawn IP
----------------------

The IP with three blocks drawn (commit a6b94b5) was built from a clean clone with an empty HOME, followed as a new user would, read leaf by leaf, and simulated extracted on cases of the review's own. Every binding row was met extracted and the function rows were open. The figures of the failing cases come from that review. The covering rows are met in .ci/run on a clean clone of commit 73c8fc7 with the three blocks extracted, except inband_entry, which stays open with three recorded attempts. F14 to F16 are built and covered in the signoff run of signoff/window.toml on commit ce5395a, with the three blocks extracted. The misses that F14 and F15 first brought together, ramp_false_samples, supply_samples and the replica block's replica_function, are met in that run (document "Design failures").

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Covered by
     - Run
   * - F9
     - serious
     - On a machine without matplotlib, .ci/run stopped in the unit tests 10 s after the start, and the README's first command, ``make``, stopped at once on a fresh clone because the rows simulate build/gds, which only ``make layout`` built.
     - .ci/run installs requirements.txt into the python3 on PATH. Every target that simulates builds the layout as well as the netlists, and the runs that delay-model and model-records read are file targets made where missing.
     - .ci/run on a clean clone in a fresh venv with an empty HOME
     - exists
   * - F10
     - serious
     - ABOVE or BELOW rose 0.7 to 1.1 ns before INBAND fell at every exit, and after a jump from +150 to -106 mV at ff_hot INBAND and BELOW were both high for about 1 ns. The check forbade only ABOVE with BELOW.
     - The check forbids any two flags together. The output gates are break-before-make: each side NOR takes a buffered copy of INBAND, which falls after INBAND, and HD's discharge starts only when NB, ABOVE and BELOW are all low, so INBAND rises only after both side flags have fallen.
     - function and function_tt at every corner; the flag check's unit tests for each pair in both orders
     - exists
   * - F11
     - serious
     - After a jump from +150 to -106 mV at ff_hot INBAND went high for 10 ns and overlapped BELOW, and after a jump to -113 mV it reached 0.41 V at fs, 1.62 V and 125 C. The function testbench jumped only to +/-115 and +/-150 mV.
     - The function testbench jumps from a settled +/-150 mV to -/+106 mV and to -/+113 mV in both directions, and enters the band from +/-150 mV to +/-50 mV and across it to -/+50 mV. Break-before-make as in F10.
     - function and function_tt at every corner
     - exists
   * - F12
     - serious
     - INBAND rose 22.9 to 38.0 ns after an entry, against the 20 ns that every flag has. No hold capacitor reaches 20 ns, and five levers tried on the schematic did not get far enough.
     - INBAND's entry is judged by a row of its own, inband_entry, over every entry into the band outside a wake, and the function row gives INBAND 40 ns. Feedforward capacitors from each pair drain to the opposite ratio diode make the far side of a jump decide 2.6 to 4.6 ns sooner (probe testbench with wc_out as a schematic, note "Feedforward across the ratio mirrors"), so the hold capacitor is cut from 9 to 7.5 um square, and the first inverters are buffered. The entry still takes 20.8 to 34.1 ns (.ci/run on a clean clone of commit 73c8fc7, extracted), and the row stays open with three recorded attempts of new levers (document "INBAND entry time").
     - inband_entry at every corner
     - exists
   * - F13
     - serious
     - The nets between blocks lost their wire loads when the blocks were drawn (UP, DN, TAIL and VTRIP), and the route from wc_core to wc_out was in no netlist.
     - spice/wc_top.spice carries a route load on every net between blocks, from the floorplan of the document "Layout", and the loop testbench includes the same loads.
     - every row of signoff/window.toml
     - exists
   * - F14
     - serious
     - At sf, 1.62 V and -40 C the pair is 55.8 mV below saturation at the upper trip point with INN at 1.1 V, and the upper sigma of 50 samples is 7.68 mV. At 1.3 V the pair is 108 mV below saturation at ss_cold.
     - Standard-threshold PMOS mirrors whose gates (G1, G2) are held one NMOS gate-source voltage below the pair drains by source followers, 4/1.5 um on half a tail unit in the core and 2/1.5 um on a quarter unit in the replica, with 6.5 um MIM capacitors from drain to gate in the core. Both blocks are redrawn. The pair keeps 309.7 mV at 1.1 V and 131.5 mV at 1.3 V at ss_cold, and the masters 69.6 mV at fs_hot (signoff run of signoff/window.toml on commit ce5395a). At the sf crossings the pair is in saturation, with 13.4 mV left at sf_cold and 1.3 V (headroom testbench through runs/corners.toml on commit ce5395a), where the whole-unit sinks and 4/2 um followers left 71.8 mV (``make crossings`` on commit abf106a). 50 samples at sf_cold gave a sigma of 2.91 and 2.89 mV on the design with whole-unit sinks (``make corner-yield`` on commit 09ab6ba, extracted).
     - pair_headroom_cm10, pair_headroom, pair_headroom_cm13 and pair_headroom_clear (50 mV at 1.1 V), load_headroom, follower_headroom and sink_headroom, the stretch common-mode rows; the crossings
     - exists
   * - F15
     - moderate
     - The error amplifier runs near the end of its range at the hot corners (94 % steered at ff_hot), and IBIAS at 12 and 13 uA moves the ff_hot thresholds by +0.7 and +1.7 mV.
     - A wake ties X to VTRIP, with a reset copy of the trip reference on VTRIP, so the loop starts at I0 instead of its floor, and the floor can drop to half a unit. The tie lasts through the first part of the timer, because a supply ramp meets the bias-good terms at 0.77 V at fs_hot, before X has followed VTRIP. I0 is 3.5 PB units over an amplifier tail of 3 (2.5 to 32.5 uA at 10 uA of IBIAS). The steering is 57.3 to 90.3 % at 10 uA, and the thresholds hold at 7 and 13 uA at every corner (98.2 to 101.2 mV in magnitude, signoff run of signoff/window.toml on commit cdefe0a). IBIAS is a testbench parameter, and the port table gives 7 to 13 uA.
     - ea_steering (at most 92 %), thr_upper_ibias and thr_lower_ibias at 7 and 13 uA, startup_ibias and startup_false_ibias at 7 uA
     - exists
   * - F16
     - moderate
     - IBIAS lost with the input inside the band near an edge at ss_cold: UP crosses 0.6 V after 14.0 ns and READY falls after 17.4 ns, so only gate delay keeps the outputs right.
     - Not reproduced on the present design: with the input held at +/-92 and +/-95 mV and IBIAS removed, neither UP nor DN rose at any locked corner, because the side near its trip point falls toward its floor as the tail decays (probe testbench, not kept, section "Faster sensing of a lost IBIAS" of the document "Design failures"). Two cuts at sensing the loss sooner were slower and were dropped. The function testbench now loses IBIAS at +86 and -86 mV, 10 mV inside the lowest threshold, and all three outputs are low 12.1 to 27.9 ns after every loss with no flag error (signoff run of signoff/window.toml on commit cdefe0a).
     - function and function_tt at every corner; bias_loss_ns printed
     - exists
   * - F17
     - moderate
     - Records out of date: the sizes of R2 and R3, C2 marked "to come", the pending list's figures, the mismatch and common-mode records from schematic runs before the layout, crossing figures without a run, and missed stretch rows not listed.
     - R2, R3 and C2 give the design as built. The 200-sample mismatch, its yield, the window common mode and the crossings were run again from their make targets with the drawn blocks extracted, and signoff/pending lists every missed figure, the stretch rows among them, with its run.
     - the records themselves
     - exists
   * - F18
     - serious
     - The replica's follower loops had no bypass and read -8 degrees on the schematic at ff, 1.98 V, -40 C (commit c80ab26).
     - 13 um MIM bypasses from RD1 to RG1 and RD2 to RG2.
     - levelshift rows
     - exists
