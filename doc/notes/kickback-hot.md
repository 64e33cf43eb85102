# Kickback at ss_hot

The levels bench holds code 128 once after a climbing ramp and once on buses that never move.
The two outputs should agree within 0.5 mV, and they do at four corners (0.05 to 0.22 mV in the
first whole sign-off run). At ss_hot they differ by 1.28 mV, with the climbing line low.

At the hold the output still lags the ramp. At ss_hot the lag is about 120 mV, against about
95 mV at ff_hot and 100 mV at tt. As the output catches up, the pairs' tail nodes move and pull
the input followers' sources with them. The follower gate-source capacitance is then charged to
a different voltage than in the steady state, and that charge stays on the 100 fF hold capacitor.
The effect grows faster than the lag once the pairs leave their linear range, which is why one
corner stands out.

The row stays in signoff/pending. Ways to close it are a faster loop at ss_hot (a smaller lag at
the hold), a follower whose source does not see the pairs' tail movement (a cascode between
them), or a smaller follower gate, which costs offset matching.
