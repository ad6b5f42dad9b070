Layout
======

wc_core, wc_replica and wc_out are drawn in Magic. Each is typed out by a short Tcl script in layout/ that places the kit's devices from Magic's generator and draws its own wiring, and ``make layout`` runs the scripts in batch into build/gds. layout/draw.tcl holds the few drawing steps that the three scripts share (a device placed by its corner, a box, a port label). Every device sits in its own tap ring, substrate rings tied to VSS and n-well rings to VDD, and every port is labelled on metal in the top cell in the schematic's port order. wc_ea, wc_bias and the top level are not drawn yet.

Each drawn block has its own configuration of kind analog (signoff/wc_core.toml, signoff/wc_replica.toml, signoff/wc_out.toml) with DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen against the schematic without its estimated wire loads, and one function row on the block alone at the five locked corners. The window run simulates the three blocks extracted together (capacitance only, to the substrate and between nets), so every row of the specification holds on them.

wc_core
-------

.. image:: layout_wc_core.png

The block holds five rows of transistors between two pairs of capacitors, the feedforward capacitors below and the bypass capacitors above. The rows hold, from the bottom, the NMOS ratio units, the PMOS mirror units, the input pair, the follower sinks and the level-shift followers.

- The input pair is one eight-finger nfet_01v8_lvt of W = 6.75 um a finger and L = 3.6 um, with the fingers in the order A A B B B B A A between TAIL stripes, so XM1 is two equal halves at the ends around XM2, with a dummy at each end. D1 and D2 leave the pair on metal3 at mirrored positions.
- The six PMOS mirror units (pfet_01v8, two fingers of 10.05 um each) run P3 P1 P4 P5 P2 P6 with a dummy at each end. Each master lies between its two copies and the D2 group repeats the D1 group, so a linear gradient shifts P3 and P5 alike, which UP compares, and P4 and P6 alike, which DN compares. G1 and G2 leave the gate pads on metal3 above the source stripes next to the masters.
- The level shift stands above the pair in two rows with a dummy at each end, the sinks (two fingers of 1.5 um x 0.75 um each) as S1 S2 S2 S1 and the followers (two fingers of 2 um x 1.5 um each) as F1 F2 F2 F1. The two devices of a row share one centroid, and their terminals on G1 and G2 alternate on shared stripes. D1 and D2 run on metal3 from the master drains past the pair drains to the follower gates, G1 and G2 rise to both source tracks, and VDD rises on the centre line to the follower drains.
- The eight NMOS ratio units (two fingers of 1.125 um each, so every unit has its own drain stripe) run N6 N7 N6 N4 N5 N7 N7 N6 with a dummy at each end. Each diode sits exactly at the centroid of its three copies, which no mirror-symmetric order of eight units achieves.
- UP, DN, G4 and G5 drop straight from the mirror row to the ratio row on metal3, and D1, D2, G1 and G2 are the only long nets.
- XFF1 and XFF2 (12 um x 12 um MIM units) sit side by side below the ratio row as mirror images about the centre line, XFF2 on the left and XFF1 on the right, with their bottom-plate contacts at the outer ends. D1 and D2 drop on metal3 from their master drain stripes onto the bottom plates, and G4 and G5 reach the top plates on metal4 from their tracks, so both edges gain the same wiring.
- XCB1 and XCB2 (6.5 um x 6.5 um MIM units) sit above the followers in the same mirrored arrangement, XCB1 on the left. G1 and G2 rise on metal3 into the bottom plates, and D1 and D2 reach the top plates on metal4 from the ends of their drops, which keep the 1.34 um that capm asks from unrelated metal3.
- The block is 54 um x 66 um, of which the feedforward capacitors take 14 um of height, the level-shift rows 14 um and the bypass capacitors 8 um.

wc_replica
----------

.. image:: layout_wc_replica.png

Six rows of single-finger units under CX and the bypass capacitors, with metal2 trunks at the left and a metal3 bus of each row's nets above it.

- The tail row holds the two master diodes (M), the ten main tail units (T) and the two replica tail units (S), all W = 6 um and L = 0.75 um, in the order T T T S T T M M T T S T T T with a dummy at each end, so the three groups share one centroid.
- The follower sinks and the followers stand in two rows above the tail row between dummies, the sinks as SR1 SR2, each one finger of the core's 1.5 um x 0.75 um, and the followers as FR1 FR2 FR2 FR1, each device as two units of 1 um x 1.5 um. They carry half the core's current at half its follower width, so RD1 sits at D1.
- The replica pair is drawn as the main pair, A B B A with dummies, each device as two units of W = 6 um at L = 8 um.
- The ratio units run NR7A NR7B NR5 NR7C between dummies. One diode and three copies cannot share a centroid in one row of four, so the diode lies 0.67 of a pitch from it.
- The PMOS mirror (pfet_01v8) runs PR3 PR1 PR5 PR2 between dummies, each copy left of its master as in the core, so a gradient shifts the copy onto X and the copy onto RG5 alike.
- CX is a 2 x 2 array of 18 um MIM units, bottom plates on VSS (metal3) and top plates joined on metal4 to X.
- XCB1 and XCB2 (13 um x 13 um MIM units) stand right of CX, XCB1 below XCB2. RD1, RD2, RG1 and RG2 leave their buses above the PMOS row on metal3 past the row's end and rise on metal2 to via stacks 2 um below their capacitor, where RG1 and RG2 meet the bottom plates on metal3 and RD1 and RD2 the top plates on metal4.

wc_out
------

.. image:: layout_wc_out.png

All 63 transistors stand in one row, one finger each, with the hold capacitor XCH at the right end. Source and drain stripes rise on metal2 into a metal3 channel above the row, and most gates and the body taps fall into a channel below it. Nets found in both channels cross the row on metal4. The first inverter of UP, the trip reference and the first inverter of DN stand side by side in the same order (NMOS, PMOS, header) and orientation, because VTRIP matches the inverters' trip only if they are drawn alike. Their gates are reached at the top pads, so UP, DN and VTRIP never leave the top channel. Loads sit beside their drivers, and the nets that set the delays (UP, DN, UPB, DNB, their buffered copies, NB, NBB and HD) take the tracks next to the row. INBAND reaches the side gates only through its buffered copy INBANDD, because the wire across the row would otherwise load the NOR that holds INBAND's rise.

Top-level floorplan
-------------------

The top level is not drawn yet. Until it is, spice/wc_top.spice puts an estimated route load on every net that joins two blocks, and every testbench runs with them (the loop testbench wires the leaves itself and includes the same loads). The estimates come from the floorplan below, with the drawn blocks at their drawn size and wc_ea and wc_bias at the size their devices and rings would take.

.. code-block:: text

    y (um)
    146  +------------------------------ wc_out 203 x 19 ------------------------------+
    127  +-------------------------------------------------------------------------------+
          UP, DN and VTRIP enter near x = 40 to 80          hold units on VTG near x = 170
    117  +--- wc_replica ---+  +-- wc_core --+
         |     76 x 117     |  |   54 x 66   |   +-- wc_ea --+
         |  CX on top,      |  |  VTG enters |   |  30 x 25  |
         |  tail row at     |  |  near the   |   +-----------+
         |  the bottom      |  |  top        |
         |                  |  |             |   +----- wc_bias -----+
         |                  |  +-------------+   |      45 x 45      |
         |                  |                    +-------------------+
      0  +------------------+
         0                  76  86         140   150               195   x (um)

wc_core sits between the replica's tail row and the first inverters of wc_out, so UP and DN run straight up into wc_out and TAIL runs down to the tail row. UP and DN are routed alike, so both edges see the same load. wc_ea sits beside the core, where X, VTG and VTRIP meet, and wc_bias below it feeds PB to the amplifier and PDB and READY up to wc_out. VTG branches from the amplifier to the follower sinks at the top of the core. With the level shift the replica grew by 21 um and the core by 22 um. wc_out, wc_ea, wc_bias and the core moved up by 21 um together, so only VTG became longer.

Each load is 0.12 fF a micrometre of route, which covers a minimum-width metal2 or metal3 wire over the substrate with its neighbours taken as ground, rounded up to the next femtofarad. Wire resistance is left out, because no route exceeds about 100 ohm.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Route (um)
     - Load (fF)
   * - TAIL
     - wc_replica, tail row
     - wc_core, pair (1 um wide)
     - 70
     - 10
   * - UP, DN
     - wc_core, top edge
     - wc_out, first inverter
     - 75 each
     - 9 each
   * - VTRIP
     - wc_out, trip reference
     - wc_ea and the reset gate of wc_bias
     - 150
     - 18
   * - VTG
     - wc_replica, master diodes
     - wc_ea, wc_bias, the hold units of wc_out and the follower sinks of wc_core (40 um of the route)
     - 330
     - 40
   * - X
     - wc_replica, CX
     - wc_ea and the reset switch of wc_bias
     - 170
     - 20
   * - PB
     - wc_bias
     - wc_ea, amplifier tail
     - 50
     - 6
   * - PD
     - pin
     - wc_out and wc_bias
     - 200
     - 24
   * - PDB, READY
     - wc_bias
     - wc_out
     - 130 each
     - 16 each

Size and wiring
---------------

The figures of wc_out come from .ci/run on a clean clone of commit 73c8fc7, and those of wc_core and wc_replica from the signoff runs of their configurations on commit 8878573 (``make signoff``), with the replica's bypass capacitors (2026-12-26). The area is that of the drawn cell, and the wiring capacitance is the sum that Magic extracts. DRC (both decks) and LVS passed on all three. The function rows of wc_core and wc_out gave 0 errors at all five locked corners. replica_function gave 0 errors at all five, with the block supply rule taken as 2.25 times the master for the quarter-unit sinks (document "Design failures", section "Replica supply rule without the followers").

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Function row
   * - wc_core
     - 3596
     - 223
     - core_function
   * - wc_replica
     - 8854
     - 531
     - replica_function
   * - wc_out
     - 4906
     - 453
     - out_function

In wc_core as drawn before the level shift (commit 73c8fc7) the wiring on UP and DN is about 10 fF each, on D1 and D2 39 fF and on G4 and G5 31 fF, counting every capacitor of the net (extracted netlist of the same run). Of those on D1, D2, G4 and G5, about 14 fF a net is the overlap of a feedforward capacitor's metal4 and metal3 plates, which Magic extracts beside the device, and about 5 fF on each D net is the bottom plate to the substrate.

The planted layout fault (tests/faults/core_ratio_unit_misplaced.patch) types the third NMOS ratio unit of wc_core as N7 instead of N6, so UP gets four ratio units and DN two. The LVS check of signoff/wc_core.toml catches it.
