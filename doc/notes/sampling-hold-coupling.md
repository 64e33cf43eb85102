# Sampling network: hold and hold_b coupling onto the held node

The first extraction of the drawn sampling_network held every path about 5 mV low at tt
(pedestal_mv = 5.22 against 0.23 on the schematic, `signoff sim signoff/sampling_network.toml
pedestal --corner tt` on an uncommitted first layout). The extracted netlist showed why: each
in_x net coupled 0.51 fF to hold and 0.69 fF to hold_b through wiring. The two edges are opposite,
so only the difference lands on the capacitor, and 0.18 fF of 3.3 V on 107 fF is about 5.5 mV.
Each aF of imbalance is worth about 30 uV.

The hold_b gate line (n switch and p dummy) ran 0.39 um from the in link through the channel,
and the hold line (n dummy and p switch) 0.69 um from it. We moved the dummy columns so that the
two lines sit on either side of a narrower in link, ran both hold tracks past the outer paths so
that path a and path c cross them as path b does, and then set the hold_b line 0.03 um further
out from the extracted couplings. They now agree within 1 aF on every path (0.557 and 0.557 fF on
in_a). The lever is the distance of the gate lines to the in link, about 20 aF for 0.05 um.
