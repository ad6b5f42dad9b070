Corner crossings
================

The sign-off corners are tt, ss_cold, ss_hot, fs_hot and ff_hot. The ranges of the specification allow more combinations than these, and each short testbench (threshold, symmetric, delay, loop, startup, supply and headroom) is run once at each of them outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high_vdd
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 125
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62
     - -40, 125
     - high
   * - fs_cold
     - fs
     - 1.62
     - -40
     - high
   * - ss_hot_low_passives
     - ss
     - 1.62
     - 125
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98
     - 125
     - high

fs at 1.62 V and 125 C is the locked corner fs_hot, so CI covers it. The passive crossings differ from ss_hot and ff_hot only in the resistor and capacitor models.

The locked limits file cannot take more corners, and every configuration under signoff/ is run whole by CI. The crossings are therefore [[corner]] entries of runs/corners.toml, which includes signoff/window.toml and with it the locked limits, so the rows and testbenches are exactly those of the sign-off. ``make crossings`` runs them with ``signoff sim runs/corners.toml threshold symmetric delay loop startup supply headroom --corner ...`` and writes the table below. A supply crossing alone can also be run on a locked corner with ``--at vdd=...``.

Each cell is the worst value of the row at that crossing, where a row has several points (the common-mode rows at 1.0 V and 1.3 V). Rows with a single corner in the sign-off (supply current) are run at every crossing here.

.. crossings: written by scripts/run_tables.py

.. end of crossings
