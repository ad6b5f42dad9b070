Extracted against schematic
===========================

wc_core, wc_replica and wc_out are drawn in Magic by the scripts in layout/, and every row of the window run simulates the three of them extracted together, with wc_ea and wc_bias as schematics. Magic extracts the wiring as capacitance only (signoff's default "c"), to the substrate and between nets. The table below compares each row on the schematic netlists, where the drawn blocks carry no wire loads, with the same row on the extracted netlists. The difference is what the parasitics of the three drawn blocks cost.

.. extracted: written by scripts/run_tables.py

Not run yet.

.. end of extracted
