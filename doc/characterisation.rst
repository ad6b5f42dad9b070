Characterisation
================

The runs below are kept outside CI because they take too long for every landing. Each is a make target, and each writes its own table here with scripts/run_tables.py from the spec/values.csv and run logs of its signoff run. Every figure is a simulation of the schematic with estimated wire loads. The runs are repeated on the final circuit with the same targets.

Threshold mismatch
------------------

``make mismatch`` runs the threshold testbench with fixed-seed mismatch, 200 samples at tt and 50 samples at the skewed process that gives the largest sigma. Sigma is the sample standard deviation, and it must agree with the one that signoff reports for the sigma rows. The worst sample is the one farthest inside or outside the threshold limits of the specification.

The skewed process is sf (slow NMOS, fast PMOS) at 1.8 V and 27 C. The PMOS LVT mirrors carry most of the mismatch, and their current error is the threshold voltage error times gm/Id. At sf the loop sets a lower tail current into stronger PMOS devices, so the mirrors run at the lowest overdrive and the highest gm/Id. A trial of eight samples with the same seeds at both skews (``signoff sim -j 3 runs/corners.toml threshold --corner sf_typical,fs_typical --samples 8``, working tree of 2026-12-25 with the threshold testbench and netlists of commit 4f02da2) agreed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper sigma (mV)
     - Lower sigma (mV)
   * - sf_typical
     - 4.58
     - 4.28
   * - fs_typical
     - 3.92
     - 3.70

.. mismatch: written by scripts/run_tables.py

.. end of mismatch

Delay against overdrive
-----------------------

``make delay-sweep`` runs the delay testbench with the step taken 10, 20, 50, 100 and 200 mV beyond each threshold, at tt and at fs_hot, the slowest corner. Each delay is the slower of the two starts (from the band centre and from the far side of the band), from the input crossing the threshold to INBAND at VDD/2. The applied overdrive is read back from the input in every run. The second table gives the side-flag delay after a full jump from +151 mV to -151 mV (BELOW rising) and back (ABOVE rising), from the input crossing zero, at 50 mV overdrive.

.. delay-sweep: written by scripts/run_tables.py

.. end of delay-sweep

Window common mode
------------------

The thresholds of the specification are measured with INN and the window voltage at the same common mode and INP moving. ``make window-cm`` holds the window's common mode at 1.1 V while INN moves from 1.0 V to 1.3 V, at every locked corner. At the corner with the largest threshold error it then sweeps the window's common mode against INN (window_offset, the window's common mode less INN) at 1.0, 1.1 and 1.3 V, and gives the offsets at which a threshold leaves 100 +/- 12 mV, interpolated between the swept points.

.. window-cm: written by scripts/run_tables.py

.. end of window-cm
