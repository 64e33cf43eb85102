# Loop bench operating point at ss_cold

In the first whole sign-off run (commit 867a888, schematic) signoff noted that an operating point
of the loop bench converged only through ngspice's transient fallback. The bench then measured
total gm on bare copies of the amplifier, closed as followers, with ideal 59 nA sinks and later
the real trim DAC on trim_p and trim_n. At ss_cold those copies defeated gmin and source
stepping, and more iterations or node sets did not help. The fallback also left the 1.6 V
loop copy in a different state: crossover 1.56 MHz and output quiescent current 2.11 uA, against
1.85 MHz and 2.38 uA once the operating point converges properly. The worst phase margin (the
0.4 V copy, 62.2 deg) did not move.

Total gm is now (commit cc8509d) taken from three more copies of the whole loop, at 0.7, 1.6 and 2.5 V. A second
ac sweep closes every loop (the injection sources go to zero) and drives 1 A of ac into each
copy's trim_p, so the output moves by 1/gm. The operating point now converges at every corner
without the fallback, the phase margins are unchanged, and gm at tt is the same as before
(11.51, 13.66 and 11.31 uS).
