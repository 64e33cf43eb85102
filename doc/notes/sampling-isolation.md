# Sampling network: isolating the held node from the climbing buses

The candidate is a T-switch in each path. The existing sampling switch (n 0.92/0.5, p 0.84/0.5,
with its dummies) stays next to in_x and now connects to a middle node t_x. An outer CMOS switch
connects t_x to mid_x and opens about 3.5 ns after the inner one, so the inner switch's charge
still leaves through a driven node and the outer switch's charge stays on t_x. After that, t_x
floats at the held level and sees the bus only through the outer switch's own capacitance, so
in_x follows the bus through two small couplings in series instead of one.

The delayed controls are made inside the block from hold and hold_b, so neither channel_ctrl nor
the level shifters change and the block keeps its ports. Each delayed line is three inverters on
vdda: a 0.42/0.5 input stage, so that hold and hold_b carry no more load, a 0.42/6 stage that sets
the delay, and a 1/0.5 n with 2/0.5 p stage for a sharp edge. hold_late_b comes from hold and
hold_late from hold_b, and both drive the three outer switches.

| Device, each path | Size (um) | Why |
|---|---|---|
| outer n switch, gate hold_late_b | 2/0.5 | low series resistance while tracking |
| outer p switch, gate hold_late | 4/0.5 | twice the n, as in the selector |
| t_x to vss | 20 fF | keeps t_x stiff while the inner switch turns off, and holds the climb on t_x to 7 mV |

The 20 fF was an ideal capacitor in these runs. The drawn version would use a MOS or MIM
capacitor, which is not simulated yet.

## Runs

Every run is on commit ec9abec with the schematic netlist from `make netlists`, edited by hand
into build/trial_t (not kept), and `signoff sim` on a copy of signoff/sampling_network.toml with
no layout key and the schematic pointing at the edited netlist, for example
`signoff sim build/trial_t.toml climb --corner tt -j 1`. Because the schematic has lost its wire
loads, every edited netlist carries the extracted hold wiring from
doc/notes/sampling-hold-coupling.md (11.2 fF on hold, 10.3 fF on hold_b, 0.557 fF from each onto
every in_x) and 4 fF on each delayed line. "Redraw" adds only the switches' own contacts
(0.165 fF from in_x to the node across the inner switch and 0.165 fF across the outer one), as
if the layout changes of doc/notes/sampling-hold-climb.md were made. "Drawn" adds every coupling
that note lists (0.335 fF more from in_x to mid_x, 0.21 fF to vrn and 0.18 fF to vrp on paths a
and b).

| Figure (mV) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| held_climb, bare schematic of ec9abec | 0.067 | | | 0.3 |
| held_climb, T-switch, redraw | 0.078 | 0.033 | 0.094 | 0.3 |
| held_climb, T-switch, drawn | 7.07 | | | 0.3 |
| pedestal_span, bare schematic of ec9abec | 1.48 | | | 0.8 |
| pedestal_span, T-switch, redraw | 1.54 | | | 0.8 |

The pedestal bench on the T-switch gave -1.734, -1.734 and -1.731 mV on paths a, b and c at
0.4 V and code 0, so the paths differ by 4 uV. The empty cells were not run.

The bare schematic already misses pedestal_span, because the hold wiring that set the n switch's
width is gone from it. So the schematic pedestal has to be read with the hold wiring added.

## Design runs

These used a shorter deck built from the one `signoff sim` wrote for the climb bench, with one
hold at 0.4, 1.6 and 2.8 V on code 0. The pedestal is read 5 ns after the hold against the bus at
the hold, the movement from then to 1 us (not meaningful at 2.8 V, where the bus climbs past
vdda). Path a at tt, all with the hold wiring and the redraw couplings.

| Netlist | pedestal 0.4 / 1.6 / 2.8 V (mV) | climb 0.4 / 1.6 V (mV) | t_x step at opening (mV) |
|---|---|---|---|
| present circuit | -0.60 / -1.12 / -0.13 | 1.67 / 1.60 | |
| T-switch, outer 0.92/0.84 with 0.42 dummies, no capacitor, one 0.42/10 inverter | -1.46 / -2.60 / -0.30 | 0.89 / 0.56 | -80 / -13 |
| as above, two-stage delay (3.5 ns) | -3.79 / -2.55 / 0.22 | 0.058 / 0.038 | -250 / -401 |
| as above, 20 fF on t_x | -2.77 / -1.32 / -0.28 | 0.005 / 0.089 | -57 / -75 |
| outer 2/4 without dummies, 20 fF | -1.81 / -1.33 / -0.14 | 0.078 / 0.013 | -82 / -99 |
| as above, outer opening 14 ns late | -1.67 / -1.17 / -0.27 | | |

With a single slow inverter, the outer switch turned off over several ns while the bus moved, so
t_x went on tracking for 0.5 V. A fast last stage fixed that. The last row keeps the outer switch
on until after the reading, and it shows that most of the pedestal shift at 0.4 V comes from the
T-switch itself, not from the outer switch opening. The inner switch's mid side is now t_x behind
the outer switch instead of mid_x on the 4 and 8 um selector, so more of the n channel's charge
lands on in_x at 0.4 V, and the dummies tuned for the old split no longer cancel it.

We also set aside clamping t_x to vss while holding. That step is the held level itself, and
across the inner switch's 0.165 fF it is worth about 3.4 mV of pedestal span between 0.4 and
2.8 V. A follower that holds t_x at the path's own level would avoid that, but it needs a bias
and an amplifier per path and was not tried.

## Where it stands

The T-switch meets held_climb at tt, ss_hot and ff_cold with the switches' own contacts in
place, and the paths match. It does not yet meet pedestal_span, which reads 1.54 mV at tt. The
next step is to retune the inner switch against the new split, by narrowing the inner n switch
or changing the dummy ratio, then rerun the pedestal bench at every corner. The ss_hot and
ff_cold pedestals and the droop through t_x at ss_hot have not been run.

The T-switch does nothing for the direct couplings of in_x to vrn, vrp and the mid strap. With
those in place the climb is 7.07 mV at tt, only 1.1 mV better than the drawn block. So the
redraw described in doc/notes/sampling-hold-climb.md is needed as well, and the circuit change
only removes the 1.56 mV that the switch contacts leave.

The extra area has not been drawn. From device sizes we expect about 20 um2 per path for the
outer switches and a 20 fF MOS capacitor, and about 50 um2 for the delay lines, which is
roughly a quarter of the present 400 um2. The schematic has not been changed.
