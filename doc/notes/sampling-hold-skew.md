# Sampling network: the n switch's charge on the drawn hold wiring

With the couplings onto in balanced, the extracted block still changed its pedestal by 0.71 mV
between 0.4 and 2.8 V at tt and by 1.50 mV at ff_cold (`signoff run
signoff/sampling_network.toml` on commit 5fc19d3). The pedestal at 2.8 V stayed at 0.5 to
0.6 mV at every corner. The one at 0.4 V, where only the n switch conducts, ran from 0.5 mV at
ss to 2.1 mV at ff_cold, so the n switch and its dummy are what moved.

We ran the pedestal bench at tt on the deck that `signoff sim` wrote, with its sampling_network
replaced by edited copies of the schematic or of the extracted netlist (build/trial, not kept).
The pedestals are for code 0 and path a.

| Netlist at tt | pedestal at 0.4 V (mV) | at 2.8 V (mV) | change, worst (mV) |
|---|---|---|---|
| schematic, no wiring | -0.26 | 0.25 | 0.51 |
| schematic with the extracted hold and hold_b loads, without their couplings onto in | 0.28 | 0.18 | 0.33 |
| schematic with every extracted hold and hold_b capacitance | 1.19 | 0.63 | 0.77 |
| extracted | 1.03 | 0.51 | 0.71 |
| extracted, hold and hold_b couplings onto in removed | 0.22 | 0.09 | 0.32 |
| extracted, the rest of the hold and hold_b wiring removed | 0.47 | 0.69 | 0.23 |
| extracted, n switch 0.92 um | -0.38 | -0.16 | 0.37 |

The schematic run reads 0.51 mV, not the 0.22 mV that the same bench gave while the schematic
still carried 4 fF on each hold net. Both parts of the drawn hold wiring lift the pedestal at
0.4 V. The load (11.2 fF on hold and 10.3 fF on hold_b) slows the two edges, so less of the n
switch's channel charge reaches the capacitor while the dummy still takes all of its own from
it. The 0.56 fF that each hold net couples onto in cancels only as far as the two edges mirror
each other, and the n switch turns off early in the fall of hold_b at 0.4 V. The sign says that
hold arrives late. Narrower hold tracks saved only 1 fF of the load, and shielding the in link
would leave the load's share, so the circuit changes instead.

The n dummy (0.42 um) is the device's least width, so the n switch grows from 0.84 to 0.92 um
and carries as much more charge as the wiring takes away. The same edited netlist gave 0.70 mV
at ss_hot, 0.27 at ff_hot and 0.70 at ff_cold, so the ratio sits in the middle of the window
between the slow corners (pedestal at 0.4 V now low) and ff_cold (still high). The schematic
and layout/sampling_network.tcl changed together; the switch is placed 0.04 um lower to keep its
gate contact clear of the in link.
