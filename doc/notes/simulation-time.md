# Simulation time of the whole-channel benches

The first patterns run at tt (`signoff sim`, schematic, before commit 867a888) took about
35 minutes. It used a 1 ns print step, which ngspice
also takes as the largest time step, and the XSPICE parts (the d_cosim logic, bridges and the
stimulus source) make ngspice tighten trtol from 7 to 1 for the whole circuit. An 8 us slice of that
run's deck, run by hand in ngspice, took 3.0 min as it was, 1.5 min with a 5 ns step, and 1.0 min with xtrtol=7 as well. KLU was slower
than the default sparse solver here (more than 3 min on the same slice).

The whole-channel and levels decks now use a 5 ns step and `.option xtrtol=7`. The levels figures
at tt moved by less than 0.01 mV with the change (quarter_error_mv 0.2646 to 0.2639 mV,
kickback_mv 0.178 to 0.160 mV). Patterns then took 10 to 12.6 minutes a corner in the first whole sign-off run (commit 867a888).
