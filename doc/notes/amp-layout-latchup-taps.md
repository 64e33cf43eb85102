# Amplifier taps too far apart

Each row of the amplifier first had its substrate or nwell tap only at its ends, and the rows are
up to 55 um long. Magic's full DRC style reported LU.2 (n-diffusion more than 15 um from a p-tap)
at 25 places and LU.3 (p-diffusion more than 15 um from an n-tap) at 54 places, all in the middle
of the rows.

We now run a tap strip along the middle of every channel that lies inside one well, a p-tap in
the n rows and an n-tap inside the vdda nwell. Each strip sits under the channel's metal2 tracks,
which cross it on metal1, and joins the tap at the left end of the row above it on local
interconnect. No diffusion is then more than about 6 um from a tap. The P followers, P pairs,
divider and steering pair already had guard rings of their own and needed no strips.
