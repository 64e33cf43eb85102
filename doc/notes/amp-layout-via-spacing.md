# Amplifier via and capacitor spacing

The amplifier's nets run on metal2 tracks 0.3 um wide at a 0.5 um pitch, reached by metal1 legs.
The kit's `sky130::via1_draw` and `via2_draw` grow the metal2 pad north and south, across the
track, to meet the via's line-end enclosure. On the first full draft (not committed) Magic found
55 met2.2 spacing errors between such pads and the next track, and 6 met1.2 errors where a
dummy's gate-to-diffusion bridge stopped 0.04 um short of its contact stripes. The script now
draws its own vias, with metal2 grown east and west along the track and metal1 grown north and
south along the leg, and a dummy's bridge covers the whole device.

The compensation capacitors' top plates drop to an out track through a via3 and via2 stack left
of each capacitor. Placed 0.5 um from the bottom plate's metal3, the stack gave capm.11 (metal3
at least 1.34 um from the MIM), met3.3d (0.4 um beside a plate wider than 3 um) and met3.6 (its
0.16 um2 pad was under the 0.24 um2 minimum area). The stack's centre now stands 2.5 um outside the
capacitor's nominal edge with a 0.5 um square pad, and every metal3 spine keeps 1.2 um from the
plates.
