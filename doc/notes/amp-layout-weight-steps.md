# Amplifier weights on the extracted netlist

The drawn amplifier's row judges the 2:1:1 input weights at 0.7, 1.6 and 2.5 V. Its first bench
measured them as amp_dc.sp does, from a 10 mV step on each input with a fresh operating point for
every step. On the schematic (without its wire estimates) the worst error at tt was 0.022%. On
the extracted netlist it was 0.053% on the first layout and 0.154% on the second, with the same
devices and connections.

The cause was the solver and not the layout. On the extracted netlist some stepped operating
points failed gmin and source stepping and fell back to a transient start (at tt the in_c step
at 2.5 V). That start settles only to about 10 uV, which is 0.4% of the 2.5 mV that an in_b or
in_c step gives at the output. A nested DC sweep, which carries each solution on to the next
point, still needed the fallback at one point at tt and took over 2 minutes a corner with 0.1 V
level steps. A larger DC iteration limit, or more gmin and source steps, did not help.

The bench (benches/blocks/amp_weights.sp) now takes each weight as the follower's gain from one
input at 1 Hz, which needs only the operating point at each level. The schematic and the
extracted netlist then agree, and the run takes 12 to 20 s a corner. Note that the gains do not
see the weak-inversion curvature that a 10 mV step adds, which is 0.02 to 0.08% on the schematic
over the corners (doc/blocks.md). Neither form includes mismatch. With five mismatch samples at
tt the gain form gives 1.7 to 5.1% on the schematic and 2.0 to 4.7% on the extracted netlist,
against the plan's 2%, so the row is judged without mismatch for now.
