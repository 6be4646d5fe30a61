residue_stored_error, attempt 2
===============================

Design: top-plate gate of 2.5/0.15 and 5/0.35, at most 3.91 kohm over 0.6 to 1.2 V at slow_cold, with the
first opamp.

Figure: 0.201 mV at slow_cold (`signoff sim signoff/adc.toml residue switch --corner slow_cold`, every
block from its schematic), within the row's 0.3 mV.

Why it did not stand: that opamp missed the noise row at fast_hot and lost its gain at 125 C, and the
opamp that replaced it drives 2.5 pF more output load. The design notes give the account (Residue stage
and switch control, "Top-plate switch above its tracking budget", and Opamp, "Boosters out of headroom at 125 C" and "Noise at fast_hot").
