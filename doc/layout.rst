Layout
======

wc_core, wc_replica and wc_out are drawn in Magic. Each is typed out by a short Tcl script in layout/ that places the kit's devices from Magic's generator and draws its own wiring, and ``make layout`` runs the scripts in batch into build/gds. layout/draw.tcl holds the few drawing steps that the three scripts share (a device placed by its corner, a box, a port label). Every device sits in its own tap ring, substrate rings tied to VSS and n-well rings to VDD, and every port is labelled on metal in the top cell in the schematic's port order. wc_ea, wc_bias and the top level are not drawn yet.

Each drawn block has its own configuration of kind analog (signoff/wc_core.toml, signoff/wc_replica.toml, signoff/wc_out.toml) with DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen against the schematic without its estimated wire loads, and one function row on the block alone at the five locked corners. The window run simulates the three blocks extracted together (capacitance only, to the substrate and between nets), so every row of the specification holds on them.

wc_core
-------

.. image:: layout_wc_core.png

The block holds three rows of transistors above two feedforward capacitors. The rows hold, from the bottom, the NMOS ratio units, the PMOS mirror units and the input pair.

- The input pair is one eight-finger nfet_01v8_lvt of W = 6.75 um a finger and L = 3.6 um, with the fingers in the order A A B B B B A A between TAIL stripes, so XM1 is two equal halves at the ends around XM2, with a dummy at each end. D1 and D2 leave the pair on metal3 at mirrored positions.
- The six PMOS mirror units (two fingers of 10.05 um each) run P3 P1 P4 P5 P2 P6 with a dummy at each end. Each diode lies between its two copies and the D2 group repeats the D1 group, so a linear gradient shifts P3 and P5 alike, which UP compares, and P4 and P6 alike, which DN compares.
- The eight NMOS ratio units (two fingers of 1.125 um each, so every unit has its own drain stripe) run N6 N7 N6 N4 N5 N7 N7 N6 with a dummy at each end. Each diode sits exactly at the centroid of its three copies, which no mirror-symmetric order of eight units achieves.
- UP, DN, G4 and G5 drop straight from the mirror row to the ratio row on metal3, and D1 and D2 are the only long nets.
- XFF1 and XFF2 (12 um x 12 um MIM units) sit side by side below the ratio row as mirror images about the centre line, XFF2 on the left and XFF1 on the right, with their bottom-plate contacts at the outer ends. D1 and D2 drop on metal3 from their diode stripes onto the bottom plates, and G4 and G5 reach the top plates on metal4 from their tracks, so both edges gain the same wiring. The capacitors make the block 54 um x 44 um instead of 54 um x 30 um.

wc_replica
----------

.. image:: layout_wc_replica.png

Four rows of single-finger units under the capacitor, with metal2 trunks at the left and a metal3 bus of each row's nets above it.

- The tail row holds the two master diodes (M), the ten main tail units (T) and the two replica tail units (S), all W = 6 um and L = 0.75 um, in the order T T T S T T M M T T S T T T with a dummy at each end, so the three groups share one centroid.
- The replica pair is drawn as the main pair, A B B A with dummies, each device as two units of W = 6 um at L = 8 um.
- The ratio units run NR7A NR7B NR5 NR7C between dummies. One diode and three copies cannot share a centroid in one row of four, so the diode lies 0.67 of a pitch from it.
- The PMOS mirror runs PR3 PR1 PR5 PR2 between dummies, each copy left of its diode as in the core, so a gradient shifts the copy onto X and the copy onto RG5 alike.
- CX is a 2 x 2 array of 18 um MIM units, bottom plates on VSS (metal3) and top plates joined on metal4 to X.

wc_out
------

.. image:: layout_wc_out.png

All 63 transistors stand in one row, one finger each, with the hold capacitor XCH at the right end. Source and drain stripes rise on metal2 into a metal3 channel above the row, and most gates and the body taps fall into a channel below it. Nets found in both channels cross the row on metal4. The first inverter of UP, the trip reference and the first inverter of DN stand side by side in the same order (NMOS, PMOS, header) and orientation, because VTRIP matches the inverters' trip only if they are drawn alike. Their gates are reached at the top pads, so UP, DN and VTRIP never leave the top channel. Loads sit beside their drivers, and the nets that set the delays (UP, DN, UPB, DNB, their buffered copies, NB, NBB and HD) take the tracks next to the row. INBAND reaches the side gates only through its buffered copy INBANDD, because the wire across the row would otherwise load the NOR that holds INBAND's rise.

Top-level floorplan
-------------------

The top level is not drawn yet. Until it is, spice/wc_top.spice puts an estimated route load on every net that joins two blocks, and every testbench runs with them (the loop testbench wires the leaves itself and includes the same loads). The estimates come from the floorplan below, with the drawn blocks at their drawn size and wc_ea and wc_bias at the size their devices and rings would take.

.. code-block:: text

    y (um)
    125  +------------------------------ wc_out 203 x 19 ------------------------------+
    106  +-------------------------------------------------------------------------------+
          UP, DN and VTRIP enter near x = 40 to 80          hold units on VTG near x = 170
     96  +--- wc_replica ---+  +-- wc_core --+
         |     76 x 96      |  |   54 x 44   |   +-- wc_ea --+
         |  CX on top,      |  |             |   |  30 x 25  |
         |  tail row at     |  +-------------+   +-----------+
         |  the bottom      |                    +----- wc_bias -----+
         |                  |                    |      45 x 45      |
      0  +------------------+                    +-------------------+
         0                  76  86         140   150               195   x (um)

wc_core sits between the replica's tail row and the first inverters of wc_out, so UP and DN run straight up into wc_out and TAIL runs down to the tail row. UP and DN are routed alike, so both edges see the same load. wc_ea sits beside the core, where X, VTG and VTRIP meet, and wc_bias below it feeds PB to the amplifier and PDB and READY up to wc_out.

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
     - wc_ea, wc_bias and the hold units of wc_out
     - 270
     - 33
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

The figures come from .ci/run on a clean clone of commit 73c8fc7 (signoff run of each block's configuration). The area is that of the drawn cell, and the wiring capacitance is the sum that Magic extracts. Each block's function row gave 0 errors at all five locked corners, and DRC (both decks) and LVS passed.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Function row
   * - wc_core
     - 2378
     - 174
     - core_function
   * - wc_replica
     - 7281
     - 400
     - replica_function
   * - wc_out
     - 4906
     - 453
     - out_function

In wc_core the wiring on UP and DN is about 10 fF each, on D1 and D2 39 fF and on G4 and G5 31 fF, counting every capacitor of the net (extracted netlist of the same run). Of those on D1, D2, G4 and G5, about 14 fF a net is the overlap of a feedforward capacitor's metal4 and metal3 plates, which Magic extracts beside the device, and about 5 fF on each D net is the bottom plate to the substrate.

The planted layout fault (tests/faults/core_ratio_unit_misplaced.patch) types the third NMOS ratio unit of wc_core as N7 instead of N6, so UP gets four ratio units and DN two. The LVS check of signoff/wc_core.toml catches it.
