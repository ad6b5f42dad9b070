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
     - Pairs of 96 um2 (W = 24 um, L = 4 um) and PMOS LVT units of 27 um2 (W = 18 um, L = 1.5 um). The NMOS ratio units are small (4 um2) for delay, because the PMOS mirrors dominate the sigma.
     - thr_upper_sigma and thr_lower_sigma (50 samples); a 200-sample run outside CI
     - 50 samples exist; 200 samples to come
   * - R3
     - serious
     - At ss, 1.62 V and 125 C the loop-set tail current is about half the estimate, and the falling side of the mirror (I2 collapsing through the P2 and N5 diode nodes) sets the delay, which comes to 21 to 27 ns.
     - Pair W/L of 6, which sets 48 uA at tt and 30 uA at ss_hot in the operating-point table. The delay is measured on both exits at every corner, from the band centre and from the far side of the band.
     - delay_upper and delay_lower at every corner; delay against overdrive outside CI
     - corners exist; the sweep is to come
   * - R4
     - serious
     - A Miller capacitor between VTG and X closes a local loop through the replica's fast and slow mirror paths, and a right-half-plane zero near 20 MHz makes it ring. A break at the amplifier output would not show this.
     - No Miller capacitor. The amplifier output feeds the low-impedance tail master diode, and CX on X is the only compensation. The loop bench breaks the loop at X between wc_replica and wc_ea.
     - loop_pm at every corner, and the window step of the loop bench
     - exists
   * - R5
     - serious
     - A compensation capacitor slewed by a trickle current takes 3 to 23 us to start.
     - I0 of three PB units into the tail master, against an amplifier tail of three units and a tail-to-master ratio of 4, sets a floor estimated from the unit currents at about 10 uA, below the lowest loop-set tail current (29 uA at ff_hot in the operating-point table). Only CX must charge, from the replica's imbalance.
     - startup at every corner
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
     - startup; the planted fault that swaps the error amplifier inputs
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
     - thr_upper, thr_lower, drift and delay rows, once the blocks are drawn
     - to come
   * - C3
     - moderate
     - A step from the band centre is not the slowest exit. From -75 mV the P2 gate must rise further before UP can move.
     - The delay testbench steps from the band centre and from the far side of the band (-75 mV for the upper exit, +75 mV for the lower) and reports the slower start. In the sign-off run of commit 90776a6 (schematic) the far side adds 1.3 to 1.8 ns at ss_hot (15.4 ns against 13.6 ns and 14.1 ns from the centre).
     - delay_upper and delay_lower
     - exists
