residue_stored_error, attempt 3
===============================

Design: the same top-plate gate as attempt 2, with the redesigned opamp and its larger output load, and its
main amplifier's currents raised by half.

Figure: 0.368 mV at slow_cold on the schematic, and 0.571 mV with the drawn opamp and capacitor pairs
extracted (clean-clone CI run of revision fdf0f1c); 0.079 mV extracted at tt. The row's limit is 0.3 mV.

Why it missed: pair B tracks the output through the 3.9 kohm gate with a 3.9 ns time constant, and with
the slower settling of the larger load its lag is what remains. A wider gate cuts the lag but adds charge
injection to pair A's sample and noise at fast_hot, where the noise row has about 1% of margin on the
schematic. The design notes give the account (Opamp, "Slow settling at slow_cold with the larger load").
