Design review
=============

The table of the first review's findings (R1 to R9) is added with the sizing study. This page holds the cases of the second review of the plan, which was done by reading the plan and the specification, without simulation. Each case below held for the plan as written. Neither could be simulated yet, because the amplifier, its pulse bench and its sizing model do not exist.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - P1
     - A bisection of the pulse amplitude assumes that the gain error grows steadily with amplitude. Where the loop gain is lowest at the quiescent point (candidate A idles near 0.12 V, where the follower's current sink is close to triode at 85 C), the error can exceed 1% at a small step, return inside 1% at a larger one and grow again later. A bisection that tries the larger step first then reports a range past the true end.
     - The pulse bench steps the amplitude upwards from 2 uA in fine steps over the whole range and reports the first settled step whose gain departs from the 2 uA gain by more than 1% of either sign. The range extraction is tested with a synthetic curve that expands, returns within 1% and then compresses.
     - Not built yet. Held on the pending row of the linear range.
   * - P2
     - Neither candidate has a supply-rejection budget. In candidate A the gain node sits one PMOS gate-source voltage below VDD, so the follower output carries most of the supply ripple in open loop, and a loop gain of 9 to 16 leaves about 21 to 26 dB against the 40 dB stretch row. In candidate B the quiescent level and VREF follow VDD, which gives almost no rejection.
     - The sizing study carries a supply-rejection budget for both candidates and weighs it in the choice of topology. Before layout, a ripple-cancelling path or a ground-referenced gain node with a supply-independent VREF is considered if the budget falls short.
     - Not built yet. Held on the pending row of the design review.
