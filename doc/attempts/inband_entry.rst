INBAND entry time
=================

A jump across the band turns UP and DN over at different times. The side being left falls as soon as the other side's diodes turn on, while the side being entered waits for a collapsing PMOS diode and then a collapsing NMOS ratio diode, which must lose two thirds of their stale current. Both first-inverter inputs are therefore low for a while, and an INBAND taken straight from them would pulse high in the middle of a jump. wc_out holds INBAND's rising edge for that skew: HD is recharged at once when NB or a side flag is high and discharged by two tail units into the MIM capacitor XCH once all three are low, so the hold follows the tail current over the corners and starts only after both side flags have fallen. Feedforward capacitors in wc_core (XFF1 from D2 to G4, XFF2 from D1 to G5) let the rising pair drain pull the collapsing ratio diode down, so the far side decides sooner and the hold is shorter. The same hold delays INBAND after a real entry into the band.

The row inband_entry takes the slowest INBAND rise after every entry into the band (|vid| <= 75 mV) outside a wake in the function testbench, which enters from +/-150 mV to +/-50 mV, across the band to -/+50 mV, from +/-140 mV to +/-60 mV and from +/-150 and -115 mV to the centre. Its limit is the 20 ns exit allowance. The function row gives INBAND 40 ns, so that it counts every other instant and not the same late rise at every entry.

Analysis
--------

After an entry from above, INBAND rises once UP has fallen to the first inverter's trip point, the first inverter and its buffer have turned NB low, the hold has run out and the INBAND NOR has followed the slow HD ramp. In a probe testbench of one entry from +150 mV to +50 mV at ss_hot (signoff sim with the three blocks extracted, working tree of commit 8b7b692 with the buffered first inverters, before the feedforward), UP reached the trip point 10.5 ns after the input, NB fell 4.3 ns later, HD crossed half the supply 21 ns after that and INBAND rose 4.6 ns later still. The hold must cover the far side of a jump. In a jump from +150 mV to -113 mV in the same probe, NB fell 9.4 ns after the jump, and DN left its floor (0.25 V) at 12.8 ns and reached the trip point only at 20.2 ns, so NB stayed low for about 12 ns. An entry therefore takes at least the near side's fall and that skew, more than 20 ns at the hot corners, whatever the capacitor. Detecting the far side as it leaves its floor saves little, because it leaves it only 11.6 to 12.8 ns after the jump at the hot corners (note "Floor detectors on UP and DN").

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

The fifth is the design as built, with the output stage of the note "Break-before-make gates on slow nodes" of the document "Design failures" and the route loads between the blocks. In .ci/run on a clean clone of commit 73c8fc7, with the three blocks extracted, INBAND rises 22.3, 20.8, 34.1, 31.9 and 30.3 ns after an entry at tt, ss_cold, ss_hot, fs_hot and ff_hot (row inband_entry), and 22.0, 20.5, 33.6, 31.5 and 29.8 ns after the entries from +/-150 mV to +/-50 mV. The probe testbench of attempt 5 ran wc_out as a schematic on commit a6b94b5, without the route loads and the output stage as built, and its figures are 5 to 8 ns shorter. The row stays open with that best figure. The function rows hold at every corner, with at least 5.9 ns left of the 40 ns that they give INBAND.

The next lever is the speed of the near side's fall. Between VDD - 0.5 V and the trip point the near side of a jump falls 2.7 to 3 times faster than that of an entry to +/-50 mV, so a hold whose length follows that speed could keep the jumps covered and still release an entry much sooner. An entry from the far side (+150 mV to -50 mV) falls almost as fast as a jump, but its near side reaches the trip point 4 to 5 ns sooner. No such circuit has been tried.
