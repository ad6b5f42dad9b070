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
   * - 4: floor detectors on UP and DN in place of UPB and DNB at the NAND, XCH 6.5 um square
     - 18.6 to 29.0 to +/-50 mV
     - INBAND at 1.00 V at ff_hot after a jump to -113 mV
     - probe testbench of entries and jumps, wc_out as a schematic with wc_core and wc_replica extracted, working tree of commit a6b94b5 (note "Floor detectors on UP and DN")
   * - 5: 12 um square MIM capacitors from D2 to G4 and D1 to G5, XCH 7.5 um square
     - 14.3 to 25.8 to +/-50 mV
     - none, INBAND below 0.10 V
     - the same probe testbench, capacitors added to the extracted wc_core (note "Feedforward across the ratio mirrors")
   * - 6: floor detectors behind a direction latch, with the capacitors of attempt 5, XCH 7 um square
     - 14.2 to 25.5 to +/-50 mV
     - none, INBAND below 0.05 V
     - the same probe testbench (note "Floor detectors behind a direction latch")

The third is the drawn design. INBAND rises 22.9 to 38.0 ns after an entry over the locked corners (inband_entry_ns of the function testbench in the CI runs of commits 1a5ca32 and 86d6260, extracted). With the 20 ns allowance the function testbench counts 5 flag errors at tt and ss_cold, 9 at fs_hot and ff_hot and 10 at ss_hot, each INBAND low for 2.2 to 18.0 ns after an entry with all three outputs low, and no flag high wrongly (signoff sim of the function testbench on the working tree of commit 5533a25, extracted).

The schematics of wc_core and wc_out now carry the fifth, which the drawn blocks do not follow yet. In the probe testbench INBAND rises 16.9, 14.3, 25.8, 24.6 and 24.6 ns after an entry to +/-50 mV at tt, ss_cold, ss_hot, fs_hot and ff_hot. Two core delays bound the entry, and none of the attempts shortens them enough. The near side of an entry to +/-50 mV passes VTRIP 10 to 11 ns after the input at the hot corners, and the hold must then outlast the far side's decision in a jump to +/-113 mV, which comes 10 to 12 ns after that jump's near side. Between VDD - 0.5 V and VTRIP the near side of such a jump falls 2.7 to 3 times faster than that of an entry to +/-50 mV, so a hold whose length follows the speed of that fall could keep the jumps covered and still release an entry within 20 ns. No such circuit has been tried.
