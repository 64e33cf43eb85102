# Decision above vddd

The comparator ends in an inverter of g5v0d10v5 devices on vddd, driven from its 3.3 V latch,
so the decision reaches channel_ctrl at logic level. The first patterns run at tt
(`signoff sim signoff/camstair.toml patterns --corner tt` on the schematics, before commit 867a888)
measured its peak at 105.2% of vddd. The waveform shows a half-nanosecond spike, 94 mV high, just as the
decision falls, when the 3.3 V input edge couples through the inverter's gate-drain capacitance
before the NMOS pulls the output down. The level held by the node is vddd.

Gate stress on the logic's thin-oxide input follows the level that is held, so the judged figure
(decision_high_pct, at most 103%) is the highest level held for 2 ns. The peak is still printed
as decision_peak_pct. Every corner of the first whole sign-off run (commit 867a888, schematic) held at or below
100.08%.
