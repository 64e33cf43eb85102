# Quarter steps off at the first line of a level

The first levels run at tt (`signoff sim ... levels --corner tt` on the schematics, before commit
867a888) gave 1.36 to 1.46 mV of error for codes 129, 130 and 131, and under
0.24 mV at the other two levels. All three errors were the same, so the code-128 line itself was
low. That line was the first at n = 32. The output was still slewing about 0.9 V up from the last
n = 8 line when the capacitors were held, and the follower currents settling after the hold moved
the held node by 1.4 mV.

The quarter-step lines are meant to compare settled levels, so the first line at a new level now
tracks for 45 clock periods instead of 15 before the bus steps. Kickback after a real lag is still
measured, by the kickback pair of the same bench and by the H-stripe lines of patterns.
