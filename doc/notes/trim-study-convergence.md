# Trim study operating points at ss_cold

With the tail forced into one input path, the other path's mirrors carry no current at all, and
their nodes are held only by junction leakage. In the first trim study on the extracted
amplifier (work tree of commit fe688f6), four of the twenty seeds at ss_cold hung in
trim_paths: the first operating point failed dynamic gmin stepping, true gmin stepping and
source stepping, and ngspice's transient operating point then ran for more than 7 minutes. The
same deck converged in 29 s outside sign-off, because sign-off runs ngspice in its hsa
compatibility mode, which also changes how the mismatch draws enter (the offsets differ by
about 10 mV between the two modes, so only runs under sign-off's own start-up file count).

The deck now sets `.option rshunt=1e12`, 1 Tohm from every node to ground, in trim_mismatch's
sweep deck and in the model's amplifier deck. Under sign-off's start-up file every seed
converges. On ss_cold seed 1, which converged without it, the two paths' offsets moved by 7 and
8 uV and the largest cell (trim4, about 20 mV) by 9 uV, under 0.05%, against the run without it. KLU replaced the default sparse solver in the same decks, giving the
same figures to the microvolt on 24 operating points about a tenth sooner.
