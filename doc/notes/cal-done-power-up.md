# cal_done during the supply ramp

The calibration plot of the CI run of commit bd97b13 (patterns, extracted core with logic) shows
cal_done rising while vddd ramps and falling back before vddd reaches about 0.8 V:

| Corner | Peak of cal_done | At | vddd then |
|---|---|---|---|
| tt | 0.31 V | 1.41 us | 0.51 V |
| ss_hot | 0.22 V | 1.17 us | 0.40 V |
| ss_cold | 0.46 V | 2.25 us | 0.77 V |
| ff_hot | 0.16 V | 0.64 us | 0.24 V |
| ff_cold | 0.39 V | 1.61 us | 0.61 V |

rst_n is low throughout, so channel_ctrl's register holds cal_done low from the first qck edge.
The bump comes after the bridge that carries the register into the kit's buf_2, which runs from
the ramping vddd. We have not found which part gives it: the bridge drives its high level from
the final vddd and its low level at 0 V, and the buffer runs near or below its threshold
voltages at these supplies. It has not been fixed.

A controller on the same die sees nothing valid on any 1.8 V pin at these supplies, and the
architecture has it wait for both supplies before it releases rst_n, so it must also ignore
cal_done until then. The pin stays in signoff/pending (cal_done_power_up) until its cause is
found and it is either removed or specified.
