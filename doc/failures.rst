Design failures
===============

Each failure met while the circuit was designed is kept here with its cause and its fix, newest last.

The figures of the first seven notes and of the power-down note come from the block testbenches run while the first cut was designed, on the schematic with stand-ins for the neighbouring blocks. Those testbenches are not part of the project. The last three notes come from ``signoff sim`` runs of the project's testbenches on the schematic of the whole circuit, before each fix.

Pair current below the plan
---------------------------

The first pair (W/L = 4, W = 20 um, L = 5 um) gave a loop-set tail current of 29.5 uA at tt instead of about 40 uA, because the LVT pair runs in moderate inversion, where the square law of the plan overstates the window for a given current. The pair was widened to W = 24 um at L = 4 um (W/L = 6), which sets 44.8 uA.

Error amplifier tail in triode
------------------------------

An amplifier with a W = 4 um, L = 4 um PMOS pair needed so much source-gate voltage that its common source rose near VDD and the PB tail fell into triode, and X settled 0.18 V below VTRIP at tt. The pair is now W = 32 um, L = 0.5 um in weak inversion with its bodies tied to the common source, and the NMOS mirror load is W = 16 um, L = 1 um for a lower gate voltage.

Tail floor of zero
------------------

With a tail-to-master ratio of 4, an I0 of two PB units and an amplifier tail of two units, the start-up floor N(I0 - I_EA) was zero, so the loop had no defined start. With three I0 units the required master current sat off the amplifier's range and it saturated at the hot corners (thresholds of 107 to 112 mV). The ratio is now 3 with three I0 units and a two-unit amplifier tail, which centres the needed range of about +/-8 uA and leaves a floor of 15 to 18 uA, below the lowest loop-set tail current of 27 uA. That floor did not last. The fix of the note "Replica loop out of range at ss_cold" raised the ratio to 4 and the amplifier tail to three units, equal to I0, which left a floor of only the units' mismatch (note "Start-up floor lost again").

Degenerated amplifier out of range
----------------------------------

A degenerated amplifier with split tails was tried to lower its transconductance and so the size of CX. Its linear range was too small to carry the master current that the hot corners need. The loop measured with a plain five-transistor amplifier needs only about 3.6 pF on X, so the plain amplifier was kept.

Delay of 27 to 29 ns at ss_hot
------------------------------

With the plan's units (PMOS W = 8 um, L = 2 um and NMOS ratio units W = 6 um, L = 3 um) the delay at ss, 1.62 V and 125 C was 27 ns from the band centre and 29 ns from the far side of the band. The slow nodes are the N5 gate (four units) and the P2 gate, which must move once I2 collapses. Smaller NMOS ratio units (W = 2 um, L = 2 um) and PMOS units at a lower area brought it to 14 ns.

Phase margin of 57 degrees at ss_cold
-------------------------------------

The second pole of the replica loop came from VTG, which carried about 2 pF of gate on 14 tail units of W = 12 um, L = 1.5 um. Units of W = 6 um, L = 0.75 um at the same W/L give 65 degrees.

Start-up of 2.4 us at ss_hot
----------------------------

CX of 5.2 pF charged from only about 2.5 uA of replica imbalance at the tail floor. CX of 3.6 pF (MIM, 42 um square) brings the loop-only start-up to 1.9 us from VDD = 0.

Power-down current of wc_out
----------------------------

At ff_hot wc_out drew 368 nA in power-down, from the LVT header of the trip reference (141 nA off) and the INBAND driver PMOS at W = 1 um, L = 0.15 um (209 nA). The headers are now pfet_01v8 and the driver PMOS is W = 0.84 um, L = 0.25 um, which leaves 8.7 nA.

Threshold at 159 mV with INN tied at ss_cold
--------------------------------------------

With INN held at 1.1 V and INP ramped, as in the static test of "Design of OTA-Based Window Comparator", section 4, the upper threshold came to 159 mV at ss, 1.62 V and -40 C, and the two-sine sequence of the function testbench gave four flag errors there. The symmetric sweep of the threshold testbench showed 100 mV, because the replica pair sat at the same common mode as the main pair. The PMOS LVT diodes (W/L = 4) dropped about 1.1 V at that corner, so the pair drain fell to 0.47 V and the conducting pair device ran in triode with only 80 mV across it. The triode compression widened the window, and the replica compensated it only while both pairs shared one common mode. The PMOS units are now W = 18 um, L = 1.5 um (W/L = 12), which lowers their source-gate voltage by about 0.15 V. A testbench with INN tied (first the ramp testbench, now the threshold testbench itself) holds both thresholds that way at every corner.

Replica loop out of range at ss_cold
------------------------------------

Once the pair left triode at ss_cold, the window at 100 mV needed about 75 uA of tail current, more than the 3 x (I0 + amplifier tail) = 75 uA that the loop could give, so X sat 445 mV above VTRIP and the threshold fell to 95.6 mV. The tail-to-master ratio is now 4 (eight tail units for two master units) and the amplifier tail is three PB units, which spans about 10 uA to 118 uA. CX went from 3.6 pF to 5.6 pF to keep the phase margin near 70 degrees with the higher loop gain.

READY low at ff_hot
-------------------

With the ratio of 4, the tail master current at ff_hot is only about 7 uA, and the READY sense device (W = 4 um, L = 2 um on VTG) carried less than its weak pull-up. READY read 3 mV at the operating point, so no output rose. The sense device is now two tail units (W = 6 um, L = 0.75 um), which copy the whole master current.

Error amplifier out of saturation at fs_hot
-------------------------------------------

At fs, 1.62 V and 125 C the headroom testbench gave an amplifier margin of -14.5 mV (commit 09c1630). X sat 109 mV below VTRIP, so the common source of the W = 32 um, L = 0.5 um pair came down to within a saturation voltage of the diode node EM, and XPX left saturation. The pair is now W = 32 um, L = 1 um and the NMOS load W = 32 um, L = 1 um, which raises the common source and lowers EM. The margin at fs_hot is 55 mV.

Delay of 17.1 ns at fs_hot
--------------------------

With wire loads on G4 and G5 and gear integration at a 0.1 ns step, the delay testbench gave 17.1 ns at fs_hot and 16.0 ns at ss_hot (commit 15da2f8, with the testbench's integration set in the working tree of 2026-12-25), against a schematic target of 15 ns that leaves 5 ns for the drawn core. PMOS units of W = 22 um, L = 1.23 um in core and replica (the same area at W/L = 18) brought fs_hot to 15.6 ns, but the threshold sigma rose to 4.40 mV and 4.56 mV over 50 samples at tt, above the design target of 4.3 mV. The lower overdrive raises gm/I and with it the current error of every mirror. The fix was more core current at the same density, paid for by the replica (next note).

Replica at a fifth of the current
---------------------------------

The replica was run at a fifth of the main tail current, with two replica tail units against ten main ones and the core's gate areas at a fifth of the core W/L, and the core units were set to five times the replica W/L at their old areas. This gave 13.8 ns at fs_hot and 248 uA at tt. With CX kept at 5.6 pF, an I0 of three units and an amplifier tail of two units, the loop's unity-gain frequency fell to 0.70 MHz at ss_cold and the start-up testbench gave 2.14 us there. X sat 187 mV below VTRIP at fs_hot and ff_hot, and the amplifier margin at fs_hot was -74 mV. CX at half that area (2.8 pF) with I0 cut to two and a half units (a floor of 2.5 uA of master current) gave 1.66 us at tt and 1.70 us at ss_cold, because the lower floor charged CX too slowly, and the amplifier margin at fs_hot was still -5 mV. An amplifier pair of W = 16 um, L = 2 um met the headroom rows but left X 268 mV below VTRIP at ff_hot, a drift of 3.8 mV and only 36 mV of amplifier tail margin at ss_cold. The design keeps the three-unit I0 over the two-unit tail (a floor of 5 uA), a CX of 36 um square, and the amplifier of the note above. These figures come from signoff sim runs of the working tree of 2026-12-25.

Start-up floor lost again
-------------------------

With I0 and the amplifier tail both at three PB units, the tail floor with X low was only their mismatch: 2.5 uA of tail at tt, and 0.22 to 8.2 uA over 50 fixed-seed samples. A one-instance start-up testbench missed 3 us in 5 of 50 samples at tt (3.7 to 6.1 us), and a wake after a long PD was as slow, because X settles near VSS in power-down. These figures come from the review of the first cut (schematic, commit caa64b2). The amplifier tail is now two units under a three-unit I0, which leaves a floor of one unit of master current (about 25 uA of main tail) against a lowest loop-set tail current of 37 uA at fs_hot. The rows startup_samples and cold_wake_samples hold every one of 30 samples at tt.

INBAND pulse on a jump across the band
--------------------------------------

A jump of +/-150 mV across the band raised INBAND full-swing for 6.4 ns at tt and 9.5 ns at ss_hot (review of the first cut, schematic, commit caa64b2). The side being left falls through the turn-on of the other side's diodes, while the side being entered must wait for a collapsing PMOS diode and then a collapsing NMOS ratio diode, and with the 3:1 ratio it needs a threefold decay of the stale current. UP and DN are therefore both low for a few nanoseconds. INBAND is now a NOR of the NAND output NB and a held copy HD. HD is recharged at once when NB rises and discharged through two tail units on VTG into a MIM capacitor when NB falls, so the hold follows the tail current and with it the skew over the corners. A 7 um square capacitor left 0.5 to 2 ns of INBAND at jumps to +/-115 mV at tt, ss_hot and ff_hot. A 9 um square one covered jumps down to +/-120 mV on the first-cut core, and on the resized core it covers +/-115 mV at every locked corner, with at least 2 ns to spare at ff_hot. These figures come from a probe testbench of jumps of 115 to 200 mV, run with signoff sim on the working tree of 2026-12-25 and not kept in the project. The price is a slower entry into the band: INBAND rises 19 to 35 ns after the input enters the band from 140 mV to 60 mV, against the 20 ns that an exit takes, so the function check gives INBAND's rise 40 ns.

Flags before the core has evaluated
-----------------------------------

After PD was released with the input outside the band, READY rose 32 to 37 ns after the release while UP reached VTRIP only after 43 to 57 ns, so INBAND read in band for 11 to 24 ns (review of the first cut, schematic, commit caa64b2). A bias-good detector alone cannot tell when the loop and the core have settled, because its threshold must lie below the start-up floor, which the master current passes long before the loop settles. READY is now a NOR of the reset term RST and a timer. The timer is a 15 um square MIM capacitor charged by a weak PB copy from the moment the supply, the bias and PD are all good, and READY follows about 1.2 to 1.5 us later, when the loop and the core have settled (rows wake, cold_wake and cold_wake_samples in the CI run of commit 6ea8f5f, schematic).

Side flags while the bias decays
--------------------------------

With the bias-good detector comparing a copy of the master current against a PB copy, READY fell 130 to 300 ns after IBIAS was removed, because both currents decay together. In that time the tail current and with it the window shrank, and ABOVE read high for 6 ns at tt and 260 ns at ss_cold with the input at +75 mV (probe testbench, working tree of 2026-12-25). IBIAS is now sensed at its own diode (a half-size copy against a fixed weak pull-up), which brings READY down 11 to 20 ns after the loss (the same probe testbench), and RST drops READY directly rather than through the timer.

READY and the outputs during the supply ramp
--------------------------------------------

READY rose at a supply of 0.55 to 0.99 V, when the master copy beat the weak pull-up before the loop worked, so flags read wrong for up to 0.9 us (review of the first cut, schematic, commit caa64b2). A supply-good term now joins the bias-good terms: SA sits one PMOS LVT gate drop below VDD and pulls SB low through an NMOS once VDD exceeds the sum of the two thresholds. Even with READY held low, ABOVE and BELOW read above half the supply from 0.40 to 0.58 V at fs_hot (start-up testbench run with signoff sim on the schematic, working tree of 2026-12-25), where the standard PMOS of the READY inverter could not hold READYB high against the leakage of the fast NMOS. The READY and timer inverters now have PMOS LVT pull-ups with weak NMOS, and the output pull-downs on READYB are NMOS LVT of W = 1.26 um, so the outputs stay low from 0.4 V at every locked corner (row startup_false).

Hold capacitor over the MIM generator's limit
---------------------------------------------

CX was one MIM capacitor of 36 um square, but Magic's generator draws at most 30 um a side. It is now four 18 um units of the same total area in the schematic and the layout, which adds about 1% of capacitance through the perimeter term. The loop testbench gave a phase margin of 65.6 degrees at tt with the four units, against 65.4 with one (signoff sim on the schematic with wire loads, working tree of 2026-12-25).

A drawing built twice
---------------------

The second build of a block failed to write its GDS, and in wc_out it placed every device twice, because the script's first step loads NAME.mag and the previous build had saved one in build/gds without its generated subcells. The Makefile rule now deletes the old .mag with the old GDS, and each script deletes it before it starts. A procedure named snap in an early wc_core script replaced Magic's own snap command and broke the device generator, so the scripts name none of their procedures after a Magic command.

Tap contacts on abutting rings
------------------------------

In the first wc_core layout the tap rings of a dummy and its neighbour abut, and contacts drawn on both abutting sides merged into one local-interconnect contact longer than the rules allow. Only the outer sides of each row now carry contacts, and the abutting sides share the ring's local interconnect.

INBAND entry with wc_out drawn
------------------------------

The first wc_out layout failed the function testbench at ss_hot with two flag errors, where INBAND rose 42.1 ns after the input entered the band against the 40 ns that the check gives it (signoff sim with wc_out extracted, working tree of 2026-12-25). The wiring of UP, UPB, NB and HD had added 15 fF to HD, of which 7.8 fF is the MIM generator's own plate parasitic, and lengthened the hold. The loads now sit beside their drivers and those nets are short, which brought the entry to 38.0 ns at ss_hot with the three blocks extracted (inband_entry_ns of the function testbench, signoff sim on commit 2039a52).

A smaller hold capacitor
------------------------

With 2 ns left of the entry allowance, XCH was cut from 9 um to 8 um square. The hold in the wc_out testbench fell from 20.1 to 17.1 ns at ss_hot and the entry to 33.4 ns (signoff sim with the three blocks extracted, working tree of 2026-12-25). Jumps across the band to +/-115 mV, added to the function testbench then, gave INBAND runts of 0.4 ns at fs_hot and 1.1 ns at ff_hot, 23 ns after the jump, because at ff_hot the far side has only 13 mV of overdrive and decides late. The 9 um capacitor passes those jumps at ss_hot, fs_hot and ff_hot, so it is kept. Its hold at ff_hot is 16.4 ns, against the 13.4 ns of the 8 um one that fell about 1.1 ns short there, so the hold has about 2 ns to spare on each side: against the far side's decision at ff_hot and against the entry allowance at ss_hot. Shortening the entry further needs a faster detector of the far side, not a smaller capacitor.

Operating points lost with the blocks drawn
-------------------------------------------

The first CI run with the three blocks extracted (clean clone of commit 866c8fa) voided every run of the headroom testbench, because it read VDS, VDSAT and the drain current of the main pair and of the trip reference from the devices by name, and an extracted netlist renumbers its devices. The testbench now reads them from twins: bench devices of the same size whose terminals copy the originals' node voltages through ideal sources. On the schematic at ss_cold the twins give the same margins as the devices themselves to 0.002 mV and the same tail current to 0.001 uA (signoff sim of the headroom testbench before and after, working tree of 2026-12-25).

Replica mirror in its own order
-------------------------------

The first wc_replica layout drew its PMOS mirror as PR1 PR2 PR5 PR3, which puts the copy onto X three pitches from its diode and the copy onto RG5 one pitch from its own, so a linear gradient would have moved the replica's balance without moving the core's trip points by the same amount. No simulation shows this, because the models have no gradient; it was found by reading the script against the core's order. The row is now PR3 PR1 PR5 PR2, each copy left of its diode as P3 and P5 are in the core, and the block passed its configuration again (signoff run of signoff/wc_replica.toml, working tree of 2026-12-25).

INBAND entry beyond the exit allowance
--------------------------------------

The function check had given INBAND's rise 40 ns after an entry into the band, where every other flag gets the 20 ns exit allowance. With the check brought to 20 ns for every flag, the function testbench counts 5 to 10 flag errors at every locked corner (signoff sim on the working tree of commit 5533a25, the three drawn blocks extracted). Each is INBAND low for 2.2 to 18.0 ns after an entry, with all three outputs low. The cause is the hold on INBAND's rising edge, which must outlast the skew of a jump across the band, so that INBAND rises 22.9 to 38.0 ns after an entry. No fix was found within the present core and output stage (document "INBAND entry time"), so the rows function and function_tt are open. A fix needs a detector of the far side that does not wait for the collapsing diodes.


Side flag before INBAND falls
-----------------------------

ABOVE and BELOW were a NOR3 of PD, READYB and the first-inverter output, one gate from UP and DN, while INBAND falls two gates from them (NB, then the INBAND NOR). At every exit the side flag rose 0.5 to 1.4 ns before INBAND fell, and after a jump from +/-150 mV to -/+106 mV INBAND, already high after its hold, was still high when the far side flag rose. The function check forbade only ABOVE with BELOW, so neither counted. With the check made to forbid any two flags together, the function testbench with its new jumps counts 24 errors at tt and at ff_hot on commit a6b94b5, every one a side flag high with INBAND for 0.45 to 5.2 ns (signoff sim of the function testbench with the three blocks extracted, commit a6b94b5 with the check and the testbench of this change). The output gates are now break-before-make: each side NOR takes INBAND as a fourth input, next to its output, and the INBAND NOR takes ABOVE and BELOW, so a side flag rises only after INBAND has fallen and INBAND only after both side flags have fallen. The exit delay is taken on INBAND falling, which the gating only loads with two more gates, and the function testbench counts no error at ff_hot (signoff sim of the function testbench with the three blocks extracted, working tree of commit 15a0f02).

Nets between blocks without load
--------------------------------

Once wc_core, wc_replica and wc_out were drawn, their estimated wire loads were deleted, and with them the loads of the nets that join them to other blocks (UP, DN, TAIL, VTRIP), which no extracted netlist holds because the top level is not drawn. spice/wc_top.spice now carries a route load on every net between blocks, from the floorplan of the document "Layout". Together with the break-before-make gates they cost about 1 ns of exit delay: the slowest exit went from 15.7 ns (CI run of commit d1d3046) to 16.7 ns at fs_hot (signoff sim of the delay testbench with the three blocks extracted, working tree of commit 8b7b692).

Break-before-make gates on slow nodes
-------------------------------------

The first break-before-make cut made INBAND a NOR4 of NB, HD, ABOVE and BELOW and fed INBAND itself to the side gates. At ss_hot INBAND then rose 7.8 ns after HD crossed half the supply, against 3.2 ns before, because the NOR4's four series PMOS and the INBAND wire across the row to the side gates slowed the edge that the slow HD ramp already starts late, and the entry grew from 37.4 to 43.0 ns, beyond the 40 ns that the function check gives INBAND (signoff sim of a one-entry probe testbench and of the function testbench with the three blocks extracted, working tree of commit 8b7b692). INBAND is again a NOR2 of NB and HD. The hold now starts only when both side flags are low, because HD's discharge switch is driven by a NOR3 of NB, ABOVE and BELOW, which keeps INBAND's rise after the side flags' fall by construction. The side gates take a buffered copy of INBAND (INBANDD), which falls after INBAND. The first inverters' outputs, which a weak long-channel PMOS pulls up, now drive one minimum inverter each, and a buffer drives their many gates. The entry at ss_hot came to 38.6 ns and the slowest exit at fs_hot to 16.2 ns (signoff sim, working tree of commit 8b7b692 with these changes).

INBAND during the supply ramp
-----------------------------

With the first inverters buffered by standard-threshold inverters, their copies sat near half the supply while the supply ramped through 0.4 to 0.6 V, and so did NB, which held INBAND low through one standard-threshold NMOS. INBAND of the +/-118 mV instances of the start-up testbench read high for 80 to 92 ns about 0.25 us into the ramp at tt, ss_cold, ss_hot and fs_hot (signoff sim of the start-up testbench with the three blocks extracted, working tree of commit 39e3265). An LVT NMOS on READYB now holds INBAND low while READY is low, as the side flags already had. NB is high whenever READY is low, so the NOR's pull-up is off then and needs no PMOS in series. The start-up testbench gives no false flag at the five locked corners (signoff sim, same working tree with the fix).
Floor detectors on UP and DN
----------------------------

A low-trip detector on each of UP and DN was tried, so that the hold would end when the far side leaves its floor rather than when it trips. Each was an NMOS LVT of W = 4 um, L = 0.5 um loaded by a copy of XMRP at W = 0.42 um, L = 4 um behind an always-on header, and its output took the place of UPB or DNB in the NAND that drives INBAND, with XCH cut to 6.5 um square. A DC sweep of the detector alone puts its trip at 0.39 to 0.50 V over the locked corners, well above the floor of a node held by a large net sink (0.14 V at +/-50 mV and 0.20 V at +/-74 mV). So far below the NMOS threshold the detector carries only a fraction of a microampere, so its output rose 2 to 8 ns after the near side had reached its floor, and its 2 um² gate slowed the near side of an entry by about 1 ns. INBAND rose 18.6, 27.7, 29.0, 26.3 and 24.0 ns after an entry to +/-50 mV at tt, ss_cold, ss_hot, fs_hot and ff_hot, and at ff_hot it reached 1.00 V after a jump from +150 mV to -113 mV, because the hold ran out before the far detector fired. These figures come from a probe testbench of entries and jumps from a settled +/-150 mV (to +/-50, +/-74, +/-106, +/-113, +/-115 and -/+150 mV, 1 ns edges, the function testbench's source, loads and integration), run with signoff sim on the schematic of wc_out with wc_core and wc_replica extracted, working tree of commit a6b94b5, and not kept in the project. The detectors were dropped. Even a detector without delay would leave the entry near 19 ns at the hot corners, since the far side of such a jump leaves its floor (0.25 V) only 11.6 to 12.8 ns after the jump.

Feedforward across the ratio mirrors
------------------------------------

MIM capacitors from each pair drain to the opposite ratio diode (D2 to G4, D1 to G5) let the rising side pull the collapsing ratio diode down before its PMOS diode has collapsed. In a jump from +150 mV to -113 mV the far side reached VTRIP 2.6 ns sooner at tt and 4.3 to 4.6 ns sooner at ss_hot and ff_hot with 8 um square capacitors. A 12 um square pair gave another 0.5 to 1.2 ns and a 16 um pair only 0.2 ns more. The near side of an entry to +/-50 mV slows by 0.5 to 0.9 ns, and no side flag rose during any entry. With the 12 um capacitors the hold can be cut to XCH of 7.5 um square. INBAND then rose 16.9, 14.3, 25.8, 24.6 and 24.6 ns after an entry to +/-50 mV at tt, ss_cold, ss_hot, fs_hot and ff_hot, against 20.3, 31.1 and 30.1 ns at tt, ss_hot and ff_hot without the change, and it stayed below 0.10 V after every jump to +/-113 and +/-115 mV. With XCH of 7 um square it reached 1.08 V at fs_hot. These figures come from the probe testbench of the note above, with the capacitors added to the extracted wc_core netlist, working tree of commit a6b94b5. In the same set-up the function testbench counts no flag error at tt against 2 without the change (inband_entry_ns 17.1 against 20.5), and 4 against 5 at ff_hot (24.9 against 30.3), each INBAND low for 1.6 to 4.9 ns after an entry, with no flag high wrongly. The thresholds do not move, the supply current at tt stays at 252.5 uA, and the exit delays of the delay testbench grow by 0.3 to 0.8 ns (14.2 ns at fs_hot with wc_out as a schematic). The capacitors and the 7.5 um hold are kept in the schematics of wc_core and wc_out, which the drawn blocks do not follow yet. The entry still takes more than 20 ns at the hot corners, because the hold must cover the far side's decision in a jump to +/-113 mV, 10 to 12 ns after the near side's, and the near side of an entry to +/-50 mV falls only 10 to 11 ns after the input.

Floor detectors behind a direction latch
----------------------------------------

To let the near side pass on its first inverter and stop only a node that rises from its floor, each node got a floor detector (NMOS LVT of W = 4 um, L = 0.5 um against a copy of XMRP at W = 0.42 um, L = 16 um, with a trip of 0.33 to 0.46 V) and a NAND latch, set while the node sits at its floor and reset while it is above VTRIP. A node above the detector trip with its latch set held HD charged, and the feedforward capacitors of the note above were kept. With XCH of 7 um square INBAND rose 16.8, 14.2, 25.5, 24.4 and 24.3 ns after an entry to +/-50 mV at tt, ss_cold, ss_hot, fs_hot and ff_hot and stayed below 0.05 V after every jump to +/-113 mV. With 6 um square it rose in 19.9 to 20.9 ns at the hot corners but reached 1.6 to 2.0 V after those jumps. The detector gates slow UP and DN by 1.3 to 1.5 ns, which takes back most of the 3 ns by which the latch holds HD ahead of NB, so the 37 added devices gain less than 1 ns over the feedforward alone. The run was the probe testbench of the note "Floor detectors on UP and DN", working tree of commit a6b94b5. The latch was dropped.

Side flag late in the wc_out testbench
--------------------------------------

With the side flags waiting for the buffered copy of INBAND, ABOVE rose 5.18 ns after UP in the wc_out block testbench at ss_cold, against the 5 ns that it allows a side flag, so the row out_function counted one error there (signoff run of signoff/wc_out.toml, working tree of commit 8b7b692 with the buffered first inverters). The side flag now follows seven gates from UP instead of two. The NOR4 stacks of ABOVE and BELOW were widened from 1.26 to 1.68 um, the inverter on INBAND from 0.42 to 0.84 um and the NMOS that drives INBANDD from 0.84 to 1.68 um, which brought the rise to 4.47 ns at ss_cold (signoff sim of the wc_out testbench at ss_cold and tt, same working tree with the change), and the configuration passed at the five corners.

Flags near half the supply early in the ramp
--------------------------------------------

At fs_hot with mismatch the start-up testbench gave a wrong flag in 6 of its 30 fixed-seed samples on commit fd7d300 (three blocks extracted): BELOW high at +75 or +118 mV for 4.8 to 10.6 ns and INBAND high at -118 mV for 0.47 ns, all 0.247 us into the ramp, where the supply passes the judged level of 0.4 V. The ramp testbench on the same design puts the highest flag at 43.1 to 50.0 % of the supply there over the same 30 samples, although READYB is then within 3 mV of VDD. In a DC sweep of wc_out alone at fs_hot and 0.2 V, the LVT pull-down on READYB carries 1.04 nA against 1.08 nA of subthreshold leakage through the NOR4 PMOS stack, and the layout couples each output by 4 to 7 fF to VDD or to INBANDD, which the 1 us ramp charges with a few nanoamperes. The outputs therefore start to fall only near 0.3 V and are still falling when the supply passes 0.4 V. A first cut widened XMA5 and XMB5 from 1.26 to 2.52 um and XMI5 from 0.84 to 1.68 um. It brought the schematic to 1.6 % at nominal mismatch, but the extracted block still reached 24.2 to 33.5 % over the 30 samples, because of the coupling. With 5 um on the side flags ABOVE rose 4.69 ns after UP in the wc_out testbench at ss_cold, against 4.53 ns before and a 5 ns limit. XMA5 and XMB5 are now 3.36 um and XMI5 4 um. Over the 30 samples at fs_hot the highest flag reaches 8.4 to 15.0 % of the supply and no flag is wrong (ramp testbench with the three blocks extracted, commit 834b913), the side flag rises 4.65 ns after UP at ss_cold, and wc_out passes its own configuration at the five corners.

The other corners were run the same way. At ss_hot the highest flag reaches 10.5 to 29.4 % of the supply over 30 samples, with no flag wrong, so its spread is wider than at fs_hot and one sample lies above a quarter of the supply. At ss_cold and tt the outputs instead follow a capacitive division of the ramp until the gates turn on, up to 41.6 to 42.8 % of the supply with a spread under 0.5 %, so mismatch does not bring them to a false flag there. More margin at those corners needs less coupling from VDD and IA to INBAND in the layout, or more capacitance from INBAND to VSS at some cost in exit delay.

Faster sensing of a lost IBIAS
------------------------------

Two cuts to bring READY down sooner after IBIAS is lost were run in a probe testbench (input held at +/-92 mV, IBIAS removed 2 us after PD release, the sources, loads and integration of the function testbench) on the working tree of commit fd7d300 with the pull-downs on READYB widened to 5 um on the side flags and 4 um on INBAND. READY fell 17.5 ns after the loss at ss_cold and 20.1 ns at ss_hot. Doubling both sides of the loss detector (XMQS of W = 4 um, XMQP of L = 4 um) keeps its trip over the IBIAS range of 7 to 13 uA, but READY fell after 18.1 and 20.5 ns, because the larger gate slows the IBIAS node, whose decay sets the time. A stronger NMOS on IS in the NOR4 (XMGN4 of W = 1.68 um), which lowers the gate's trip, gave 18.6 and 20.9 ns, because its gate slows IS more. Both were dropped. In the same probe neither UP nor DN rose after a loss at +/-92 or +/-95 mV at any locked corner. The side near its trip point falls from 0.31 to 0.51 V toward its floor as the tail current decays, so the outputs stay at INBAND, which is right for such an input, until READY drops all three 9.1 to 20.9 ns after the loss. The rise of UP through 0.6 V 14.0 ns after a loss at +95 mV (document "Design review", fault F16) was not seen on this design. The function testbench now also loses IBIAS at +86 and -86 mV, where a side flag has no justification. It counts no flag error at the five locked corners, and all three outputs are low 8.6 to 20.4 ns after every loss (bias_loss_ns, signoff sim of the function testbench with the three blocks extracted, commit 96ed1df).

Error amplifier at the end of its range
---------------------------------------

The loop can set the master current anywhere between I0 - I_EA and I0 + I_EA, and both follow IBIAS, while the current that the replica pair needs does not. The steering testbench, run at the locked corners at 7, 10 and 13 uA of IBIAS on the working tree of commit fd7d300 with IBIAS made a parameter (signoff sim, the three drawn blocks extracted), puts that need at 7.4 to 7.5 uA at ss_hot, fs_hot and ff_hot, 12.3 uA at tt and 19.1 uA at ss_cold, each within 0.4 uA over the bias range. With I0 of three PB units and an amplifier tail of two, the hot corners were 91 to 94 % steered at 10 uA with X 167 to 206 mV below VTRIP. At 13 uA the floor of 7.7 to 7.8 uA lay above the hot need and the pair was 98 to 99.5 % steered, and at 7 uA the ss_cold loop sat at its ceiling of 16.8 uA with XPX off and X 671 mV above VTRIP.

Covering both ends asks for a floor under about 5.7 uA and a ceiling over about 27 uA at 10 uA. A half-unit floor, with I0 of three and a half units over a tail of three (2.5 to 32.5 uA at 10 uA) and XMRU cut to a quarter unit to keep the bias-good threshold at half the floor, put every locked corner in regulation at both ends of the range. The hot corners were 88 to 90 % steered at 10 uA and 93 to 94.5 % at 13 uA, and the thresholds stayed within +98.6 to +101.6 mV and -95.8 to -101.4 mV (working tree of commit 1c407b0). It missed the function row at ss_hot and fs_hot. After IBIAS returns at 16.6 us, READY rose while the loop was still rising from its floor, and BELOW stayed high 1.4 and 10.9 ns too long at -73 mV. A probe testbench of one instance with IBIAS lost and restored at -73 mV, not kept, read VTG 25.4 mV short of its final value when READY rose at fs_hot, against 9.5 mV with the previous sizes. Floors of 0.625 and 0.75 unit gave 19.4 and 15.7 mV, and with 0.75 unit the function testbench still counted one error at fs_hot (2.2 ns). A wake starts the loop from its floor with X at VSS, so the floor must stay close to the hot need for the loop to settle within the READY timer.

The floor therefore stays one unit, and I0 is four units over a tail of three (5 to 35 uA at 10 uA). ss_cold now regulates at 7 uA, but at 13 uA the hot corners sit at the floor, and at 10 uA they are 94 to 97 % steered, so the row ea_steering is missed. With the deeper steering X sits 240 mV below VTRIP at fs_hot, and the amplifier headroom fell to -13.0 mV (row ea_headroom). The NMOS mirror XNM and XNO was widened from W = 32 um to 64 um, which lowers EM and brings the headroom back to 36.3 mV. Regulation at both ends of the range needs a longer READY timer or a wake that does not start the loop from its floor. The figures below come from signoff sim on the working tree of commit aa82896, except the thresholds at tt, ss_cold and ss_hot, which were run on commit 81028c1 before the mirror was widened:

.. list-table::
   :header-rows: 1

   * - Corner
     - Master current (uA)
     - Steering at 10 uA (%)
     - Thresholds at 7 uA (mV)
     - Thresholds at 13 uA (mV)
   * - tt
     - 12.3
     - 80.7
     - +99.0, -98.8
     - +99.6, -99.4
   * - ss_cold
     - 19.1
     - 53.2
     - +98.8, -96.0
     - +99.6, -96.6
   * - ss_hot
     - 7.6
     - 94.4
     - +99.8, -99.4
     - +102.8, -102.4
   * - fs_hot
     - 7.5
     - 94.8
     - +100.4, -100.2
     - +102.8, -102.4
   * - ff_hot
     - 7.5
     - 96.4
     - +101.2, -101.0
     - +104.0, -103.8

At 13 uA the hot corners were 98.4 to 99.6 % steered before the mirror was widened. The least phase margin is 59.1 degrees at ss_cold, the least amplifier headroom 36.3 mV at fs_hot, and start-up at 7 uA takes 1.97 to 2.54 us, slowest at ss_cold. The function testbench counts no error at ss_hot and fs_hot, and none at tt, ss_cold and ff_hot on commit 81028c1. The supply current at tt rose from 253 uA (CI run of commit fd7d300) to 264.2 uA, and to 284.5 uA in the worst of 30 samples.

Start-up flag in one mismatch sample
------------------------------------

With the half-unit floor of the note above, the start-up testbench under 30 fixed-seed samples at tt showed BELOW high in sample 18 of the -75 mV instance, for 85 ns at 1.76 us after the supply ramp and for 45 ns at 5.18 us after the short PD pulse, because READY rose before the loop had brought the window out from its floor (signoff sim of the start-up testbench with 30 samples, working tree of commit 1c407b0). No row holds the false flags under mismatch. A probe testbench of one instance woken from PD, not kept, measured the time from VTG settling within 3 mV of its final value to READY rising. It read 82 to 441 ns over 30 samples with the half-unit floor and -40 to 391 ns with the sizes of commit fd7d300, so this race between the timer and the loop was there before. With the one-unit floor that is kept, the same 30 samples show no false flag, with flags valid 1.83 to 2.12 us after the supply ramp (working tree of commit aa82896).

Follower shift too large when hot
---------------------------------

The first cut of the level-shifted load drove the standard-threshold PMOS masters through nfet_01v8 followers of W = 2 um and L = 2 um, each sunk by half a tail unit on VTG. With its source 0.5 to 0.7 V above the substrate such a follower drops 0.77 to 0.79 V, while a pfet_01v8 master at 125 C loses saturation once its gate sits more than about 0.8 V below its drain. At fs_hot the master of the light side kept only 7.3 mV of VDS - VDSAT and its replica twin 26.6 mV, and 21.9 mV were left at ff_hot (signoff sim of the headroom testbench at fs_hot, sf_cold and ff_hot, schematic, working tree of commit fd7d300 with the new load). The followers are now W = 4 um at the same length, which takes about 50 mV off the shift. The masters then keep 61.7 mV at fs_hot, and the pair at sf_cold and 1.3 V common mode keeps 21.9 mV instead of 73.9 mV (same runs with the change).

Loop testbench one port short
-----------------------------

The loop testbench wires the leaves itself instead of through wc_top, so the new VTG port of wc_core left its instance there one node short, and the run stopped in ngspice with "Too few parameters for subcircuit type wc_core" (signoff sim of the loop testbench at ss_hot, the three drawn blocks extracted). The instance now takes VTG as wc_top's does, and the loop phase margin at ss_hot reads 84.0 degrees (same run after the change).

Level shift without a bypass
----------------------------

The level-shifted load was first built without capacitors from the pair drains to the master gates. A master gate then falls only as fast as its sink discharges three PMOS gates, about 4 to 5 mV/ns at fs_hot, so after a jump across the band the newly heavy drain fell to 0.48 V, 0.75 V below its final value, before its gate caught up, and the far side decided late. The function testbench counted 9, 9, 16, 14 and 9 flag errors at tt, ss_cold, ss_hot, fs_hot and ff_hot: INBAND high for 22 to 36 ns after jumps to -/+115 mV and -/+113 mV, and a side flag 26 to 27 ns late after jumps between +150 and -150 mV (signoff sim of the function testbench with the three drawn blocks extracted, working tree of commit 2d2e615, and a copy of the delay testbench that writes out D1, G1, D2 and G2). Bypass capacitors of 16 um square (about 0.5 pF) from each drain to its master gate removed those errors, but BELOW then stayed high 1.7 and 1.8 ns too long at ss_hot and fs_hot where the two-sine test returns slowly into the band (-73.4 mV at 18.09 us), 28 ns after the input recrossed the threshold. Sinks of a whole tail unit (Ib/10) shortened it to 1.1 ns at ss_hot, capacitors of 25 um lengthened it to 2.8 ns, and capacitors of 10 um shortened it to 0.2 ns, so the bypass loads the drains more than it helps on a slow return. With Ib/10 sinks and 6 um capacitors (about 80 fF) the function testbench counts no error at ss_hot, fs_hot and ff_hot, jumps included (signoff sim of the function testbench with the three drawn blocks extracted, one run for each size, working trees of commits 56718eb and c3451df). The replica's followers are halved to W = 2 um to keep the core's current density on Ib/20 sinks.

Replica supply rule without the followers
-----------------------------------------

The wc_replica block testbench expected the block to draw twice the master current once X is low, which no longer holds with the follower branches, and it counted 13 errors at fs_hot and ff_hot (signoff run of signoff/wc_replica.toml, working tree of commit 7c072d5). The rule now adds the two sinks of half a tail unit, a quarter of the master each, so the block draws 2.5 times the master. Within the 12 % that the rule allows, tt, ss_hot, fs_hot and ff_hot then give no error, but ss_cold still counts 2 at master currents of 35.5 and 40 uA, 15.1 % short, because the sinks' drains sit on the master gates, which fall with the standard-threshold masters' VSG at high current and low temperature. At 25 uA, the lowest step judged there, the block draws 10.0 % less, and the loop sets about 19 uA. The row replica_function stayed missed at ss_cold until the replica's sinks were cut to a quarter of a unit (section "Wrong flags after the supply ramp with shorter followers"). Those sinks still leave saturation at ss_cold at twice the loop's master current, but their smaller share keeps the block's supply within the bound.

Reset gate on X alone
---------------------

To let a wake start the replica loop at I0 rather than at its floor, the pull-down on X in reset was replaced by a transmission gate from X to VTRIP, driven by RST and OK. With X equal to VTRIP the amplifier is balanced, so the master current in reset is I0 whatever the corner. This allowed the half-unit floor of the note "Error amplifier at the end of its range" (I0 of three and a half PB units over a tail of three, XMRU a quarter unit), and the function testbench counted no error at any locked corner (signoff sim on commit 92d4c97). The wake after IBIAS returns was fixed, with X 18 mV from VTRIP when RST fell at fs_hot. The wakes from PD were not. The trip reference of wc_out is switched off in power-down, so VTRIP and X decay together, and RST falls about 22 ns after PD is released, far too soon for the reference's 2 uA to charge CX. A probe testbench of one instance at fs_hot, not kept, read X 573 mV below VTRIP 100 ns after the first PD release, and the loop still climbed from its floor. READY rose with VTG 8.1 mV short of its final value, and the note "Start-up flag in one mismatch sample" shows that this race decides false flags under mismatch.

A copy of the trip reference with twenty times its width (XMHP and XMHN, about 40 uA) was added to drive X in reset. It is switched by PD and OK, so it draws nothing in power-down or in operation. In the same probe testbench X came within 10 to 18 mV of VTRIP when RST fell after each wake, and VTG moved by less than 0.01 mV after READY rose (commit a0db498). A third switch on IS (commit bdb390a) turns it off while IBIAS is missing, because the reset then lasts as long as the loss, and the trip reference alone holds X at VTRIP, as in the first cut.

Reset reference leaking into X
------------------------------

With the reset copy of the trip reference on X, its open switches (XMHB and XMHS, W = 4 um, L = 0.15 um) leaked into X at 125 C, and the replica balanced against that current. The master current at ff_hot rose from 7.40 to 7.70 uA and the upper threshold read 102.8 mV there (steering and threshold testbenches, signoff sim on commits bdb390a and cfe68bf). The copy now sits on VTRIP, a diode node, where the same leakage moves the reference by a few millivolts and X follows through the loop, and at ff_hot the master current is back at 7.40 uA and the upper threshold at 101.4 mV (commit 0e1c58b). The transmission gate XMXN and XMXP still charges CX from it in reset.

With the copy on VTRIP the function testbench counts no error at any locked corner, and the rows of the start-up testbench hold at every corner at 10 uA and at 7 uA (slowest 2.54 us, ss_cold at 7 uA). Every hot corner is steered under the 92 % of row ea_steering at 10 uA, and the amplifier headroom at fs_hot rose from 36.3 to 101.8 mV, because X sits closer to VTRIP. The least phase margin is 55.9 degrees at tt. The supply current at tt is 259.7 uA, and 280.1 uA in the worst of 30 samples. Over the supply ramp at fs_hot no flag rose in 30 samples, and the highest flag level was 15.8 % of the supply. The figures below come from signoff sim on commit 0e1c58b:

.. list-table::
   :header-rows: 1

   * - Corner
     - Master current (uA)
     - Steering at 10 and 13 uA (%)
     - Thresholds at 7 uA (mV)
     - Thresholds at 13 uA (mV)
     - Start-up at 7 uA (us)
   * - tt
     - 12.3
     - 73.5
     - +99.0, -98.8
     - +99.4, -99.2
     - 2.27
   * - ss_cold
     - 19.1
     - 55.0
     - +98.6, -95.8
     - +99.4, -96.4
     - 2.54
   * - ss_hot
     - 7.5
     - 88.0, 92.9
     - +99.6, -99.2
     - +100.4, -100.0
     - 2.47
   * - fs_hot
     - 7.4
     - 88.4, 92.8
     - +100.2, -100.0
     - +100.8, -100.6
     - 2.37
   * - ff_hot
     - 7.4
     - 90.1, 94.3
     - +101.0, -100.8
     - +101.6, -101.4
     - 1.98

Loop unsettled at READY in three ramp samples
---------------------------------------------

With the level-shifted load and the wake that starts the loop at I0 built together, the ramp testbench gave a wrong BELOW in 3 of its 30 fixed-seed samples at fs_hot, with the input at -75 mV: in sample 11 BELOW was high for 231.7 ns from 1.996 us and again for 14.3 ns from 2.240 us (signoff run of signoff/window.toml on commit cdefe0a, three blocks extracted). The highest flag level before READY stayed at 9.6 to 15.4 % of the supply, so the flags were wrong because the loop had not settled when READY rose. A copy of the ramp testbench that writes out X, VTRIP, VTG and the reset nodes (one input, fs_hot, nominal mismatch, commit 9c3a2fe) showed why. At fs_hot the bias-good detectors are satisfied once the supply passes about 0.77 V, 0.47 us into the ramp, so the reset lasted only about 50 ns, and X, which the supply ramp leaves near 0 V, was never tied to VTRIP. The loop therefore started with X 0.5 V below VTRIP and the master current at its floor, I0 less the amplifier tail, where the replica's imbalance charges the 2.6 pF of X by only about 0.25 V/us, and X was still 3 mV from its final value at 2.9 us. READY rose at 1.95 us with the loop short of its current, so the window was narrow, and the three samples whose offsets already narrowed the lower edge read -75 mV as below the band.

The tie now lasts through reset and the first part of the timer, until the timer capacitor passes one NMOS threshold (node HOLD), and the copy of the trip reference drives VTRIP for as long. The supply ramp is then over before X is released at fs_hot, and the loop starts at I0. In the same probe X is released at 1.25 us and settles within 0.2 us, and READY rises at 1.95 us as before. At ss_cold with 7 uA of IBIAS the tie ends 0.5 us before READY, and the loop settles within it. The ramp testbench gives no wrong flag in its 30 samples at fs_hot, with the highest flag level before READY 9.5 to 15.6 % of the supply, and the start-up testbench holds every start-up row at every locked corner, 2.56 us at 7 uA and ss_cold at worst (signoff sim of the ramp and start-up testbenches, three blocks extracted, working tree of commit 9c3a2fe with the new tie).

Supply over 300 uA in one mismatch sample
-----------------------------------------

The follower sinks of the level shift are tail units on VTG, a whole unit for each core follower and half a unit for each replica follower, so they add about 14 uA at tt and follow the loop's tail current. With the centred amplifier the nominal supply at tt is 274.3 uA, and over 30 fixed-seed samples it spans 243.3 to 304.4 uA, one sample above the 300 uA limit (signoff run of signoff/window.toml on commit cdefe0a). The core's sinks were first half a unit, which the function testbench rejected before the bypass capacitors were built (section "Level shift without a bypass"). With the bypasses in place the sinks were halved again, to half a unit in the core and a quarter in the replica (sections "Exits slower with half-unit sinks" to "Supply with half-unit sinks").

Exits slower with half-unit sinks
---------------------------------

To cut the supply current, the core's follower sinks were halved to half a tail unit (Ib/20) and the replica's to a quarter unit (Ib/40), which keeps the replica's followers at the core's current density. The supply testbench at tt fell from 274.3 to 265.9 uA and the function testbench still counted no error at ss_hot and fs_hot, but the exits at fs_hot grew from 15.55 and 15.77 ns to 15.84 and 16.06 ns (delay testbench, signoff sim with the three drawn blocks extracted, commit 9c3a2fe and its working tree with the change). The bypass capacitors cannot make this up. At 7 and 8 um square they slowed the exits to 16.30 and 16.49 ns, because they load the pair drains, and at 5 and 4 um square the function testbench counted 2 errors at ss_hot, and 4 at ss_hot and at fs_hot, each INBAND high for 2.1 to 28.8 ns after a jump to +/-113 or +/-115 mV. The followers were then varied with the replica's at half the core's width (delay testbench at fs_hot, schematic). The later exit took 16.01 ns at W/L = 2/2 um, 14.27 ns at 4/2, 14.04 ns at 6/2 and 14.07 ns at 8/2, and with shorter channels 13.62 ns at 3/1, 13.38 ns at 4/1, 13.16 ns at 4/0.75 and 12.99 ns at 4/0.5, against 13.95 ns before the sinks were halved. Followers of 4/1 um gave 14.80 and 15.01 ns at fs_hot extracted, and the masters' margin at fs_hot went from 9.2 to 79.3 mV.

Wrong flags after the supply ramp with shorter followers
-------------------------------------------------------

The quarter-unit replica sinks met the row replica_function, at most 10.9 % short of the block's supply rule at ss_cold against the 12 % bound, with the rule taken as 2.25 times the master (signoff run of signoff/wc_replica.toml on commit 594c1ff). With the half-unit core sinks, the quarter-unit replica sinks and followers of 4/1 um, the start-up testbench at 7 uA of IBIAS showed ABOVE at +75 mV and BELOW at -75 mV both high after READY rose, for 223 ns at fs_hot and 16 ns at ff_hot, where the design before the change gives no wrong flag (signoff sim of the start-up testbench with the three drawn blocks extracted, working tree of commit 594c1ff). The flags read a window narrower than 75 mV while the loop settles from I0, and a quarter-unit replica sink carries under 1 uA at the hot corners to pull down two PMOS gates without a bypass. With the replica's sinks back at half a unit and its followers at the core's 4/1 um, the wrong flags at fs_hot lasted 11 ns. They were gone with the core's sinks back at a whole unit, and with followers of 4/2 um in both blocks, but remained for 7 ns with followers of 4/1.5 um (the same testbench at fs_hot and 7 uA, one working tree for each). The cause of the dependence on the follower length was not isolated. A wake at 7 uA of IBIAS is the case in which the loop settles closest to READY (section "Loop unsettled at READY in three ramp samples"). The design before the change gives valid flags from 2.403 us there, and the change with 4/1 um followers from 2.429 us. These runs were made without the held tie of section "Loop unsettled at READY in three ramp samples", which was built at the same time on another branch. With the tie, half-unit core sinks, quarter-unit replica sinks, bypasses of 6.5 um and followers of 4/1 um give no wrong flag in the start-up testbench at any locked corner, at 10 and at 7 uA of IBIAS (signoff sim of the start-up testbench, three drawn blocks extracted, commit 9794775), and so do followers of 4/1.5 um (commit ce5395a). That points to the start of the loop from X near 0 V after a supply ramp as the cause, which slower replica followers made last longer. The function testbench with 4/1 um followers and 6 um bypasses counted one INBAND error at tt after a jump to -113 mV, and with bypasses of 6.5 um none at any corner.

Followers of 4/1 um leave the pair little margin at sf_cold
-----------------------------------------------------------

With half-unit core sinks, quarter-unit replica sinks and followers of 4/1 um, the pair kept only 1.6 mV of margin at the upper trip point at sf, 1.62 V and -40 C with INN at 1.3 V, and the lower threshold there read -97.0 mV (headroom and threshold testbenches through runs/corners.toml at sf_cold, three drawn blocks extracted, commit 9794775). A shorter follower drops less gate-source voltage, which the mirror masters gain at fs_hot (79.3 mV against 9.2 mV before) and the pair loses at the slow-NMOS cold corner (71.8 mV there before, ``make crossings`` on commit abf106a). Followers of 4/1.5 um give 13.4 mV at sf_cold and 69.6 mV on the masters at fs_hot, and exits of 15.83 and 16.16 ns at ss_hot against 15.40 and 15.73 ns with 4/1 um (the same testbenches and the delay testbench, one working tree each), and are built. No follower length gives both the earlier margin at sf_cold and a clear margin on the masters at fs_hot, because the follower's drop is shared between the two.

Supply with half-unit sinks
---------------------------

With the core's and the replica's follower sinks at half a tail unit and followers of 4/2 um, the supply testbench at tt gave 268.6 uA at nominal mismatch and 242.1 to 293.2 uA over the 30 fixed-seed samples of the row supply_samples (signoff sim of the supply testbench with 30 samples, three drawn blocks extracted, commit 79452b4 of another branch). Two further draws of 30 samples (--seed 2 and 3) gave at most 293.3 and 310.2 uA, against 288.2 and 311.4 uA before the change, so one sample in 90 was still over 300 uA. The samples spread with a sigma of 12 to 14 uA, so three sigma fit under 300 uA only with a nominal near 260 uA. With the replica's sinks at a quarter of a unit and followers of 4/1 um the three draws gave at most 282.1, 288.1 and 285.7 uA. As built, with followers of 4/1.5 um, the supply at tt is 266.0 uA at nominal mismatch and 231.4 to 290.7 uA over the 30 samples of the row (signoff run of signoff/window.toml on commit ce5395a). The same run gives a threshold sigma of 3.47 and 3.39 mV over its 50 samples at tt, against 3.04 and 3.06 mV with the whole-unit sinks, so the halved sinks and the single-finger replica sinks add mismatch. A further cut would need sinks that do not follow the loop's master current, or less current outside wc_core and wc_replica.

INBAND high after the jumps to -/+106 mV
----------------------------------------

The function records of the signoff run of signoff/window.toml on commit ce5395a were judged against the edges that the threshold testbench measured in the same run (+99.0 to +100.0 mV and -98.4 to -99.8 mV), with the function row's allowances, by a script that is not kept. After the jumps from a settled +/-150 mV to -/+106 mV, INBAND rose and stayed high for 19.0 ns at tt, 13.1 to 13.3 ns at ss_cold, 30.5 ns at ss_hot, 31.4 to 31.6 ns at fs_hot and 27.4 to 27.5 ns at ff_hot before the side flag rose. At 6 to 7 mV beyond the edge the far side decides long after INBAND's hold, which is sized for the 10 to 12 ns that a jump's far side takes at the usual overdrive, has ended. On the design of commit 73c8fc7 INBAND did not rise in these jumps. The function row judges against the 88 and 112 mV limits, where -/+106 mV may read in band, and counts no error. No fix has been run, and the item flags_measured_edges stays in signoff/pending.

Delay model fit singular at tt
------------------------------

On the level-shifted load, ``make delay-model`` stopped with "the fit is singular" at tt on both exits (delay sweep of commit abf106a). The least-squares fit drives C_node towards zero there, because the fixed part and the far side's mirror alone match the 20, 50 and 100 mV points, and the damping, which scaled the diagonal of the normal equations, left them singular once C_node had lost its effect. The damping is now added to a floor of the diagonal, so the step stays defined, and the fit returns C_node near zero with errors of 0.62 ns at most at the predicted points at tt (``make delay-model`` on commit bee3070). A unit test with the figures of that run covers it.


Replica follower loops without a bypass
---------------------------------------

Each follower and its PMOS master form a local loop, and in wc_replica that loop had no capacitor to carry the pair drain's fast swing past the follower. A follower of 2/1.5 um on an Ib/40 sink drives 54 um2 of PMOS gate, so its output pole sat near the loop's crossover. The level-shift testbench, which opens each follower at its gate with both sides loaded, gave the replica's loops -8.4 to 5.5 degrees on the schematic and 7.7 to 14.9 degrees extracted over the locked corners and ff at 1.98 V and -40 C. On the schematic a 2 uA kick into RD1 grew to 160 % of its first swing at ff, 1.98 V, -40 C and still rang at 29 % at tt, and the loop testbench's step never settled at tt (signoff sim of both level-shift testbenches through runs/corners.toml at those six corners, and of the loop testbench on the schematic, working tree of commit c80ab26 with the testbench as on commit 5368dd3). The drawn replica was held stable only by its wiring. The core's loops, bypassed since they were built, gave 46.9 to 57.2 degrees.

In the first cut of the testbench the replica loop stayed closed. A break at FR2's gate takes PR5, the copy into X, off RD2 along with PR2, so the replica loop through PR3 closed around the break and made the return ratio at FR2 about -131 at low frequency. The testbench now takes the error amplifier's input off X through a large inductor in its ac runs, as the loop testbench does, so that each follower's loop is measured alone.

Bypass capacitors from RD1 to RG1 and from RD2 to RG2 were tried on the schematic without wire loads (the same testbench, one working tree for each size). The RD2 side, which carries a quarter of the replica's tail, was the weaker in every run, and the cause of that was not isolated. Its least margin, at ff, 1.98 V, -40 C, was 28.1 degrees with 6.5 um capacitors as in the core, 45.1 degrees with 10 um, 52.9 degrees with 13 um and 57.3 degrees with 16 um. Capacitors of 13 um are built, drawn right of CX. With them the loop testbench on the schematic gives 70.8 degrees at tt and settles in 0.27 us, and start-up at tt takes 1.90 us.

As built, the replica's loops hold 54.8 to 59.6 degrees on the schematic and 56.0 to 60.9 degrees extracted at the locked corners, and no kick rings on (signoff run of signoff/window.toml on commit 8878573). At ff, 1.98 V, -40 C they hold 51.9 degrees on the schematic and 53.3 degrees extracted (``make levelshift`` on commit 2677401). The replica loop's phase margin rose from 64.9 to 67.3 degrees at tt, the nominal thresholds are unchanged, and the exits and start-up times moved by at most 0.01 ns and 0.01 us against the run of commit ce5395a. The schematics of wc_core and wc_replica carry estimated wire loads again, each net's extracted wiring rounded up, and with them the core's loops read 48.5 to 54.5 degrees at the locked corners and 45.2 degrees at ff, 1.98 V, -40 C, against 50.9 to 57.0 and 47.5 degrees extracted.
