# Sampling network: held nodes follow the climbing ramp buses

The ramp buses keep climbing at 1.07 V/us after a channel holds, and a line is read 1 us or
more after its hold. On the drawn sampling_network the held nodes follow them. The climb bench
(benches/blocks/sampling_network_climb.sp, row held_climb) holds at 0.4 and 1.6 V on both codes,
lets both buses climb 1.09 V in 37.5 mV steps every 35 ns and reads each held node 5 ns and 1 us
after the hold. At tt the extracted block moves 8.19 mV on paths a and b and 4.91 mV on path c,
against 0.067 mV on the schematic (`signoff sim signoff/sampling_network.toml climb --corner tt`
on commit 9e6b16e, and the same bench on a copy of the configuration with no layout).

## Cause

Each in_x couples to nodes that move with the bus, against about 115 fF on the node, so every
0.1 fF is worth about 0.95 mV over the climb. From `signoff extract` on the layout of commit
581d229:

| Coupling from in_a | fF | Where |
|---|---|---|
| mid_a | 0.50 | p band mid strap in metal2 over in's metal1 (0.18), the second p selector's mid diffusion next to the p dummy (0.11), the switches' own contacts (0.17), the n band strap (0.06) |
| vrn | 0.21 | n band vrn bus over in's strap between the n switch and its dummy |
| vrp | 0.18 | n band vrp bus crossing the in link |

Path c reads lower because the bus straps end before its switch column, which shows the bus
crossings are worth about 3.3 mV of the 8.2 mV.

The switches' own share was extracted from the kit's generator cells alone. The source and drain
contacts of the 0.92 um n switch couple 0.086 fF across the gate, and those of the 0.84 um p
switch 0.079 fF. A smaller diffusion contact coverage saves 6 aF, metal1 left off the contacts
about 50 aF, and a 1 um gate takes it to 0.02 fF at twice the channel charge. So layout alone
cannot meet the 0.3 mV row. We checked that with the extracted netlist edited to keep only the
switches' 0.165 fF between in_x and mid_x and no coupling to vrn or vrp (build/trial, not kept).
It still moves 1.56 mV at tt.

## Proposed circuit change

The held node has to see a node that stops moving at the hold. We tried a series isolation
switch of the same sizes between the selector and the sampling switch, gated by hold and hold_b,
so that the node between them floats at the held level and sees the bus only through the
isolation switch's own 0.165 fF against about 3 fF. On the edited netlist above (2 fF of wiring
on the new node) the climb falls to 0.118 mV at tt, but the pedestal rises to 9.30 mV and its
span to 10.39 mV, because the isolation switch opens on the same edge and its channel charge
reaches in_x through the sampling switch that is still turning off. The isolation switch has to
open after the sampling switch, from a hold delayed by a few ns in the level shifters or in
channel_ctrl, and the middle node then needs enough capacitance that its own step, seen through
the sampling switch's 0.165 fF, stays well below 0.1 mV over the whole range. That is not
simulated yet.

The layout part is straightforward and should be done with the redraw. The p switch can be
mirrored so that its mid diffusion faces the selectors as the n switch's does, which removes the
metal2 strap over in, and the bus straps can cross the switch column in metal3 over a vss
metal2 shield.
