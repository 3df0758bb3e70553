Error model
===========

The error and noise model is not built yet, and its rows stand open. This page holds the rules it
must follow when it is, so that it shows the failures that the transistor runs are too short or
too quiet to show.

The model writes the converter as its equations. A decision compares the top-plate difference,
plus that decision's own threshold error and the comparator noise, against zero. CDAC steps come
from the simulated capacitor ratios, CI steps from simulated five-pulse sequences as a function of
trim code and top-plate voltage, and kT/C is added at hold. Every parameter is fitted from block
simulations at the corner, and of the mismatch draw.

Threshold of each decision
--------------------------

The DNL budget after trim assumes that the CDAC decisions (d1 to d3) and the later ones switch at
the same threshold. They do not have to. A 4C step that is 0.25 LSB short of settled at strobe 2
moves every d2 threshold by that much, and a comparator offset that differs between 0.9 and
1.25 V of common mode moves the later decisions against the earlier ones. Near input +64 LSB with
the CI gain 2.2% high, this makes code 63 0.42 LSB wide (DNL -0.58).

So the model gives each decision k its own threshold error: the unsettled part of the step before
strobe k (from the timing bench at that corner) plus the comparator offset at that strobe's common
mode, both of the mismatch draw. The DNL budget carries the shift between the CDAC decisions and
the last ones as an item of its own, and the trim window is chosen with it included.

Trim with comparator noise
--------------------------

With 0.25 LSB rms of comparator noise, one conversion per bisection step finds each transition to
about 0.25 LSB rms, and the CI gain to about 1.2% rms over the 24 LSB span, not 0.3%. On the tester
and in the model, each bisection step therefore takes the majority of 25 conversions (the trim
procedure's repeats argument), and the model's trim always runs with its noise on. The transistor
runs are noiseless and keep one conversion per step.
