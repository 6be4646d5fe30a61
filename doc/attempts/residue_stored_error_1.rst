residue_stored_error, attempt 1
===============================

Design: top-plate gate of 2/0.15 (low-Vt NMOS) and 4/0.35 (low-Vt PMOS), with the first opamp.

Figure: 0.765 mV at slow_cold, from the residue bench with the code that the trim search picks there (13),
every block from its schematic. The row's limit is 0.3 mV.

Why it missed: the gate had 4.95 kohm at 0.9 V at slow_cold, above the 4.5 kohm that ten time constants
of 1 pF allow in a 45 ns phase, so pair B lagged the output when its top plates opened. The design notes
give the account (Residue stage and switch control, "Top-plate switch above its tracking budget").
