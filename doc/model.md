# Channel model

model/channel_model.sv is a real-number SystemVerilog model of one channel. It runs in Icarus
under channel_ctrl's own RTL, so the power-up search, the line timing and the held trim state
are exactly what the logic does. We use it where a transistor run would be too long for CI:
the 20-seed trim study, all 256 codes for INL and DNL, and the trim found cold and judged hot.

## What it computes

While hold is low each capacitor follows its bus (Vr(n+1) for in_a with sel_a and for in_b with
sel_b, Vr(n) otherwise). At the hold each takes its pedestal, and afterwards it follows a small
share of its bus's further climb through the open switches:

    held_x = bus_x(hold) + pedestal_x(bus_x(hold)) + climb_x (bus_x(t) - bus_x(hold))
                                                                   x = a, b, c

The amplifier sums the held levels with its measured weights and adds its offset and the
enabled trim cells, all taken at the summed level V:

    V      = w_a(V) held_a + w_b(V) held_b + w_c(V) held_c
    target = V + offset(V) + sum over enabled cells of correction_cell(V)

While channel_ctrl forces an input path (force_n in the first pass of the search, force_p in the
second), the offset and the cells are that path's, measured at 1.6 V, where the search runs:

    target = V + offset_path + sum over enabled cells of correction_cell,path

The output moves toward the target in 1 ns steps, each step a first-order step of time constant
tau and never faster than the slew rate. The comparator latches the sign of out - vrn at each
strobe, inverted with swap high, plus its own offset for that swap state.

Offsets, trim corrections and weights are piecewise linear through 0.7, 1.6 and 2.5 V, and the
pedestal through 0.4, 1.0, 1.6, 2.2 and 2.725 V.

## Where its parameters come from

Every parameter is measured in the same CI run at the same corner (and seed) on the blocks that
the channel benches use, extracted where they are drawn. model/parameters.py writes the decks and
three parameter files (forced paths and comparator, free steering, line terms), and no figure is
typed in.

| Parameter | Deck | How it is taken |
|---|---|---|
| offset(V), correction_cell(V) | amplifier with the trim DAC, unity follower | an operating point for every trim state at each level, free steering |
| offset_path, correction_cell,path | the same | an operating point for every trim state at 1.6 V with the tail forced into each path |
| w_a, w_b, w_c | the same | each input's gain at 1 Hz, normalised to a sum of one |
| tau, slew rate | the same, with the column load | a 0.8 V input step (20 to 80%) and a 10 mV step (63%) |
| comparator offsets | comparator with its level shifters | a binary search on the input at each swap state |
| pedestal_x(V) | sampling network with its level shifters, holding into the amplifier | buses climb from Vr(0) to the level as in a line and then stay still, and each held node is read 0.6 us after the hold against the bus |
| climb_x | the same, at 1.6 V | the buses climb 16 more steps 0.6 us after the hold, and each held node's move is divided by theirs |

The pedestal run starts with the output settled at Vr(0), so each held level takes the kick of an
output that lags a climbing ramp, as in a line that follows one of a nearby code. A line after a
distant code, where the output is still slewing at the hold, kicks further; the model does not
hold that case, and span judges it on the transistors.

Without the line terms the model uses ideal weights, no pedestal and instant settling, and says
so. Without the free-steering file it stops at any hold or strobe that is not in a forced pass.
trim_mismatch and trim_temperature give it the forced-path file alone, since the search is all
they run on it. They then set the held trim on the transistors and read the error at 0.7, 1.6
and 2.5 V there, so the trimmed error is not built from the cells.

## Benches on the model

| Bench | Parameters | What runs on the model | Figures |
|---|---|---|---|
| trim_mismatch | forced-path offsets and trim, comparator, per seed | the search; the held and reset trims are then judged on the transistors | trimmed_error_mv, pretrim_error_mv, midway_excess_mv |
| linearity | all, nominal seed | the search, then lines of codes 0 to 255 | inl_lsb, dnl_lsb |
| agreement | all, nominal seed | lines of codes 32, 128 and 224 at trim state 32, against the same lines on the analog core's transistors | error_mv |
| trim_temperature | forced-path offsets and trim, comparator, at -40 C | the search on the cold figures; the held trim is then judged on the transistors at 100 C | drift_error_mv |
| ctrl | test stimuli, not measured figures | channel_ctrl's cases | failures, unknown_outputs |

INL is taken against the straight line through the outputs at codes 0 and 255, and DNL as each
step against that line's mean step, both in units of that step. The offset and trim terms are
straight between 0.7, 1.6 and 2.5 V and the pedestal between its five levels, so the INL curve
is made of straight pieces with corners at those levels, and its peak at code 128 sits on one of
them. The real curve is smoother, and its peak can fall between the measured levels.
