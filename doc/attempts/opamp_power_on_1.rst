opamp_power_on, attempt 1
=========================

Design: the first opamp. While off, the boosters' outputs and the cascode gates were clamped to the
rails, and the booster tails carried 36 uA after the cascodes and mirrors were made smaller.

Figure: 11.4 ns at tt, 40.6 ns at slow_cold with its bias still settling, 4.6 ns at fast_hot, from the
opamp_hold bench on the schematic. The row's limit is 8 ns.

Why it missed: every booster slewed its cascode gate from a rail before the main branches could carry
current. The design notes give the account (Opamp, "Slow power-on" and "Booster output slewed from the
rail").
