# Model agreement with the analog core

The agreement bench compares the model's line-end output at codes 32, 128 and 224 with the same
lines on the analog core's transistors (extracted sampling network, amplifier and trim DAC), at
trim state 32. The specification allows 1.5 mV. Three versions of the model's held-level terms
were run before the model held the transistors within half of that.

| Version | Commit | Pedestal taken from | Lines | Worst difference |
|---|---|---|---|---|
| 1 | 3f8bbd3 | buses climbing 8 steps into the level, read 1 us after the hold | 224, 32, 128 | 1.61 mV at tt (code 32) |
| 2 | fe6e7cb | buses climbing from Vr(0), read 1 us after the hold | 32, 128, 224 | 1.40 mV at ff_hot, 0.77 to 1.06 mV elsewhere |
| 3 | a1dff27 | the same on still buses, plus each held node's share of a later climb | 32, 128, 224 | 0.81 mV at ff_hot, 0.46 to 0.69 mV elsewhere |

Figures of versions 1 and 2 are from `signoff sim signoff/camstair.toml agreement` at the
commits named. Version 3's are from the CI run of commit bd97b13, which holds the same model.

## Version 1: the kick of a slewing output

In the first version every line after the first followed a distant code, and code 32 came
after 224. At code 32 the hold comes on the ninth edge, about 0.5 us after the load, while the
output is still slewing down from 2.5 V at about 1.3 V/us. The pairs then see more than 1 V
between the held inputs and the feedback, and the held nodes take a kick that the model's
pedestal, measured with an output that lagged the ramp by less than 100 mV, did not hold. The
transistors ended 1.6 mV above the model at code 32 and 1.2 mV above at code 128.

The fix was twofold. The lines now run in rising order, so the output meets the ramp before each
hold, as it does in a still image. The kick of a line after a distant code is judged on the
transistors by span and stays out of the model. The pedestal run now climbs from Vr(0), so the
output's lag at the hold is that of a line. It still grew by 0.2 mV between 16 and 32 steps of
climb at 1.6 V (the pedestal deck run by hand at tt on the extracted blocks of commit 3f8bbd3,
path a: 1.96 mV after 16 steps and 2.17 mV after 32).

## Version 2: the held nodes follow the climbing buses

With that, the transistors still ended 0.7 to 1.4 mV above the model at codes 32 and 128, and
less at 224. The held nodes follow the buses through the off switches by about 0.1% of the
climb (sampling_network's held_climb row sees the same), and a line climbs on after its hold for
64 - m steps: 1.9 V after code 32, but 1 us (1.07 V) in the pedestal run. Fix: the pedestal is
read on still buses 0.6 us after the hold, once the output's kick has settled, and one run at
1.6 V then climbs 16 steps to give each held node's share of the climb (0.080% to 0.103% at tt
in the CI run of commit bd97b13).
The model's held level follows its bus by that share after the hold.

## What is left

At ff_hot the model still sits 0.4 to 0.8 mV below the transistors at all three codes. Its
cause has not been measured. The ramp ladder's settling at each step would move the transistors
the other way, so it is not that.
