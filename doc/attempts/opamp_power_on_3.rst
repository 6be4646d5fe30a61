opamp_power_on, attempt 3
=========================

Design: the main amplifier's currents and widths raised by half, for settling at slow_cold with the larger
output load that the noise row needs.

Figure: 9.5 ns at tt, 14.0 ns at slow_cold, 7.0 ns at fast_hot on the schematic, and 9.6, 16.3 and 7.3 ns
with the drawn opamp extracted (clean-clone CI run of revision fdf0f1c). The row's limit is 8 ns.

Why it missed: the slewing of 2.5 pF of output load and the common-mode recovery set the rest. The
residue is read 40 ns into the hold, and the residue_error row, which includes the power-on, is met at
every corner. The design notes give the account (Opamp, "Slow settling at slow_cold with the larger load").
