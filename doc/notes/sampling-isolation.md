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

## Drawn T-switch

The T-switch is now in the schematic and the drawing. Each path has the selector, an outer
switch from mid_x to t_x, the sampling switch with its dummies from t_x to in_x, and the
capacitor. Three inverters on vdda make the late controls from hold_b, so the block keeps its
ports and hold carries no new load.

| Device, each path | Size (um) | Why |
|---|---|---|
| outer n switch, gate hold_late_b | 4/0.5 | as wide as the selector, so t_x stays nearly as stiff as mid did while the inner switch turns off |
| outer p switch, gate hold_late | 8/0.5 | twice the n, drawn as two 4 um fingers with t_x outside |
| inner switches | 0.92/0.5 n, 0.84/0.5 p | unchanged |
| n dummy | 0.42/0.58 | t_x behind the outer switch sends more of the n switch's charge to in_x than mid_x did |
| p dummy | 0.42/0.5 | unchanged |

| Delay stage | n (um) | p (um) | Output |
|---|---|---|---|
| 1 | 0.42/0.5 | 0.42/0.5 | early, from hold_b |
| 2 | 0.42/2 | 0.42/2 | hold_late_b, the delay and a slow edge |
| 3 | 0.42/0.5 | 0.84/0.5 | hold_late |

On the extracted block hold_late_b falls 1.7 ns and hold_late rises 2.7 ns after hold, within
0.1 ns at tt, ss_cold and ff_hot (a 200 ns transient of the pedestal deck on
build/extracted/sampling_network.spice, not kept). That is well inside the 27 ns before the
buses move.

We dropped the 20 fF capacitor on t_x. With the outer switch at 4/8 um it moved the pedestal at
0.4 V by about 0.5 mV at tt but hardly changed its spread over the corners, and the dummy length
recentres the pedestal just as well. On the schematic with the hold wiring and 0.165 fF across
each switch (the harness of the design runs above, build/trial, not kept) the candidates gave:

| Schematic, pedestal 0.4 / 2.8 V at 1 us (mV) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| outer 4/8, 20 fF ideal on t_x, n dummy 0.42/0.55, six inverters | 0.07 / -0.15 | -0.13 / 0.00 | -0.02 / -0.08 | 0.16 / -0.27 | 0.57 / -0.21 |
| as above, n switch 0.80 um and n dummy 0.42/0.5 | 1.32 / 0.93 | 0.88 / 0.87 | 0.99 / 0.79 | 1.73 / 1.18 | 2.10 / 1.16 |
| outer 4/8, no capacitor, n dummy 0.42/0.55, three inverters | 0.28 / 0.44 | 0.02 / 0.41 | 0.15 / 0.42 | 0.38 / 0.45 | 0.85 / 0.61 |

The last row held_climb on the same schematic was 0.10 mV at tt and 0.08 mV at ss_cold.

### Layout

The outer switch sits between the selectors and the sampling switch in both bands, so t_x lies
between mid_x and in_x. vrn and vrp now run as m1 buses below the nfet band and above the pfet
band and meet at the left edge, so no bus wire crosses a path. One m3 sheet (vss) joins the
bottom plates and reaches over the channel and the top buses. A vss and a vdda line stand
between each path's in_x and the next path's selectors. The delay inverters form a fourth
column. The block is 46.36 x 17.53 um (815.9 um2 as signoff reads it), about twice the 400 um2
target, because the outer pfet takes another 2.3 um in every path.

The extracted couplings from in_a onto nodes that follow the buses are:

| Coupling from in_a | fF |
|---|---|
| mid_a | 0.031 |
| mid_b (next path) | 0.010 |
| vrn | 0.018 |
| vrp | 0.010 |
| t_a | 0.308 |

Path c has no neighbour on its in side and couples 0.043 fF in all. The held node now moves
about ten times less than on the old drawing, but Magic's side halo (8 um) still finds the
selectors and the top plate's edge through the shields. Moving the sampling switch group 1.5 um
further from the outer switch, and the next path 1.5 um further still, took the sum for in_a
from 0.069 to 0.044 fF only (trial extractions, not kept), at 130 um2 more.

t_x couples 1.72 fF to mid_a against about 14 fF in all, mostly inside the outer pfet's fingers
and where the mid strap crosses the t_x wiring, so t_x climbs about 130 mV and passes about
0.4 mV of it to in_x through the 0.31 fF between them.

### Figures

From `signoff run signoff/sampling_network.toml -j 2` on the drawn block (extracted, DRC clean,
LVS matched). The verdict is SIGNOFF OPEN, with held_climb the one open row.

| Figure (mV) | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| pedestal_span | 0.149 | 0.296 | 0.214 | 0.266 | 0.701 | 0.8 |
| held_climb | 1.034 | 0.833 | 0.917 | 1.143 | 1.192 | 0.3 |
| pedestal, worst path and level | 0.578 | 0.554 | 0.537 | 0.559 | 1.217 | 1 (target) |

The climb fell from 7.3 to 9.2 mV on the old drawing to 0.8 to 1.2 mV, and path c, with no
neighbour, reads 0.79 mV at tt against 1.03 mV on paths a and b. The pedestal misses its 1 mV
target at ff_cold only, where the fast level shifter edges send less of the n switch's charge to
in_x and the longer dummy overcorrects at 0.4 V. The droop through t_x read 0.07 mV at ff_hot on
the schematic (pedestal 5 ns and 1 us after the hold).

The row needs about 0.02 fF from in_x onto every node that moves, against 0.069 fF now, and t_x
must climb less. What is left to try, in order of promise:

- Open the selector itself after the hold (its gates ANDed with hold_late_b inside the block,
  with slow edges), so mid_x stops moving and only vrn and vrp remain as aggressors. The outer
  switch then goes away.
- Failing that, a 20 fF MOS capacitor on t_x and a drawing that keeps mid_x out from under the
  capacitor's top plate, with the paths mirrored in pairs so that in_a and in_b face each other.
