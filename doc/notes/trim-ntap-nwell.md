# Trim DAC nwell short of its tap

The inverters' pfets in the trim DAC share one nwell strip with a 5 V n-tap along its right
edge. In the first layout the nwell ended 0.2 um past the ends of the switch slices and the tap
0.08 um short of them, an overlap of 0.28 um. Magic's full DRC style, run on that first draft
(not committed), reported diff/tap.19 (nwell overlap of a 5 V n-tap at least 0.33 um) at both
ends of the strip. The nwell now extends 0.3 um past the slices, which gives the tap 0.38 um of
overlap, and both Magic and the KLayout deck report no violation.
