opamp_power_on, attempt 2
=========================

Design: while the opamp is off, each cascode gate is held at its bias (vcasp or vcasn) and each booster
mirror near its gate voltage, and series switches between the sources and sinks and their fold and sink
nodes keep the main branches from conducting. Each source carries the input current and an equal branch,
so the input pair never takes more than its source gives while the outputs slew.

Figure: 9.7 ns at tt, 14.7 ns at slow_cold, 7.1 ns at fast_hot, from the opamp_hold bench on the
schematic. The row's limit is 8 ns.

Why it missed: the outputs still slew across 2.5 pF of load, and the common-mode loop recovers from the
dip at power-on. The design notes give the account (Opamp, "Booster output slewed from the rail" and
"Fold node collapsed while slewing").
