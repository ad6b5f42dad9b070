INBAND entry time
=================

A jump across the band turns UP and DN over at different times. The side being left falls as soon as the other side's diodes turn on, while the side being entered waits for a collapsing PMOS diode and then a collapsing NMOS ratio diode, which must lose two thirds of their stale current. Both first-inverter inputs are therefore low for a while, and an INBAND taken straight from them would pulse high in the middle of a jump. wc_out holds INBAND's rising edge for that skew: HD is recharged at once when NB rises and discharged by two tail units into the MIM capacitor XCH when NB falls, so the hold follows the tail current over the corners. The same hold delays INBAND after a real entry into the band. The function check gives every flag the 20 ns exit allowance, so the rows function and function_tt are missed: every error is INBAND low, with all three outputs low, after an entry.

Analysis
--------

After an entry from above, INBAND rises after UP has fallen to the first inverter's trip point and the hold has run out. UP falls about as fast as an exit moves it, 8 to 16 ns over the locked corners at 50 mV of overdrive (row delay_upper in the CI run of commit 6adfe68, extracted). The hold must outlast the skew of the slowest jump that the function testbench makes, to -115 mV at ff_hot, where the far side has 13 mV of overdrive and decides about 14.5 ns after the near side has fallen (note "A smaller hold capacitor" of the document "Design failures", extracted, working tree of 2026-12-25). The entry therefore takes at least 8 + 14.5 ns, more than 20 ns at every corner, whatever the capacitor. A shorter entry needs a detector of the far side that does not wait for the collapsing diodes, which is a change of the core and the output stage.

Attempts
--------

Each attempt is recorded in the document "Design failures" with its run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Entry (ns)
     - Jumps to +/-115 mV
     - Run
   * - 1: XCH 7 um square
     - not measured
     - INBAND high for 0.5 to 2 ns at tt, ss_hot and ff_hot
     - probe testbench of jumps, signoff sim on the schematic, working tree of 2026-12-25 (note "INBAND pulse on a jump across the band")
   * - 2: XCH 8 um square, drawn
     - 33.4 at ss_hot
     - INBAND runts of 0.4 ns at fs_hot and 1.1 ns at ff_hot
     - function testbench, three blocks extracted, working tree of 2026-12-25 (note "A smaller hold capacitor")
   * - 3: XCH 9 um square, with the wc_out loads beside their drivers
     - 42.1 before, 38.0 after, at ss_hot
     - none
     - function testbench, three blocks extracted, commit 2039a52 (note "INBAND entry with wc_out drawn")

The third is the design as built. INBAND rises 22.9 to 38.0 ns after an entry over the locked corners (inband_entry_ns of the function testbench in the CI runs of commits 1a5ca32 and 86d6260, extracted). With the 20 ns allowance the function testbench counts 5 flag errors at tt and ss_cold, 9 at fs_hot and ff_hot and 10 at ss_hot, each INBAND low for 2.2 to 18.0 ns after an entry with all three outputs low, and no flag high wrongly (signoff sim of the function testbench on the working tree of commit 5533a25, extracted).
