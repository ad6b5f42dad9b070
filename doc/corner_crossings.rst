Corner crossings
================

The supply range allows two crossings that the sign-off corners leave out: fast devices at the lowest supply and hot, and slow devices at the highest supply and cold. Both were run once outside CI on the schematic of commit 4c207b2, with ``signoff sim signoff/window.toml threshold ramp startup delay --corner ff_hot --at vdd=1.62 --samples 0`` and the same at ``--corner ss_cold --at vdd=1.98``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - thr_upper (mV)
     - thr_lower (mV)
     - ramp upper (mV)
     - ramp lower (mV)
     - exit_upper (ns)
     - exit_lower (ns)
     - valid (us)
     - wake (us)
   * - ff, 1.62 V, 125 C
     - 101.0
     - -101.0
     - 101.2
     - -100.85
     - 15.14
     - 15.11
     - 1.17
     - 0.080
   * - ss, 1.98 V, -40 C
     - 99.8
     - -99.8
     - 99.8
     - -99.6
     - 6.54
     - 6.54
     - 1.69
     - 0.049

Both crossings meet the limits of the specification. The passives against the transistors (slow devices with low resistors and capacitors, and the reverse) and the skewed processes sf and fs have not been run yet. They stay on the open-items list.
