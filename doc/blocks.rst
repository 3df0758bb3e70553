Blocks
======

Each block is a hand-written subcircuit in ``spice/`` with the reason for its sizes beside the
devices, and a bench of its own in ``benches/blocks/``. Every figure on this page is from the
schematic with estimated wire loads, made by
``signoff sim signoff/bazinj.toml BENCH --corner CORNER`` or by ``signoff run`` in CI (``make
blocks`` runs them all). Budgets are the plan's.

The ``ci_sequence``, ``pulse_gen`` and ``cdac`` tables, and the ss column of the ``comparator``
table, are from runs with the current netlists and options (trapezoidal integration at the default
tolerance). The other tables were made before two changes: gear integration at reltol 1e-4 was
then the project's option, and the CDAC plate drivers were 24 times narrower, which the
``sample_switch`` bench carries as its load. They have not been run again since.

Charge-injection cell and DAC
-----------------------------

A CI cell draws its charge through the limiting device M4 (lvt, W 2 um, L 2 um, the same in every
cell) into Cy until M4 turns off, so the charge is Cy (vref - Vth - vrst). Its reset, clear and
pulse steering follow the cell's two controls:

============  =====  ===========================================================
arm, sel      state  vy and M4's gate
============  =====  ===========================================================
0, 0          reset  vy on vrst, gate on vss (idle and standby)
0, 1          clear  vy on vss, gate on vss (the re-armed weight-4 cell)
1, 1          fire   vy on vrst for about 1.5 ns, then released; the pulse reaches the gate
1, 0          fired  vy released and left alone, gate on vss
============  =====  ===========================================================

The trim string runs from vref through about 2.3 Mohm of res_high_po to vss while enable is
high, and the tap chosen by trim is vrst, held by 6 pF of MIM. Code 8 is tap 8 (0.0996 vref).

``ci_cell`` (top plate held by sources, vrst from a source):

=======================================  ======  ======  ======
Figure                                   tt      ss      ff
=======================================  ======  ======  ======
charge, weight 8 (fC)                    62.1    67.3    57.4
charge, weight 1 (fC)                    7.82    9.00    6.84
charge against top plate 0.9 to 1.45 V,  1.00    0.94    1.22
worst of the weights (%, budget 1)
=======================================  ======  ======  ======

``ci_sequence`` (both 820 fF top plates, kit buffers, 8 MHz, five-pulse sequence), from the CI run.
At code 8 and tt the five steps are 7.96, 3.99, 3.97, 2.01 and 1.03 LSB.

=======================================  ======  ======  ======
Figure                                   tt      ss      ff
=======================================  ======  ======  ======
weight-8 step at code 8 (LSB)            7.96    7.86    8.25
redundant step against the first         0.89    1.38    1.22
weight-4 step, worst case (%, budget 1)
CI cells and pulse_gen from vdd (uW)     0.360   0.267   0.501
trim string (uW)                         0.618   0.563   0.687
standby, vdd and vref (nA)               0.33    0.23    1.59
=======================================  ======  ======  ======

``pulse_gen`` (eight cells on the line), from the CI run:

=======================================  ======  ======
Figure                                   ss      ff
=======================================  ======  ======
pulse start after fire (ns, budget 3)    9.36    4.06
pulse width (ns)                         34.7    15.3
pulse end before the next strobe (ns,    18.0    42.7
budget 15 at ss)
vy release to pulse at M4's gate (ns)    6.74    2.70
the same for the re-armed cell (ns)      6.67    2.50
=======================================  ======  ======

Sampling switch
---------------

Each side is an NMOS switch (W 1 um, L 0.5 um) whose gate is bootstrapped by a 206 fF capacitor
that charges while track is low.

=======================================  ======  ======  ======
Figure (``sample_switch``)               tt      ss      ff
=======================================  ======  ======  ======
gain error at +-1.08 V (LSB)             -0.071  -0.031  -0.120
tracking error 1 us after track (LSB)    5e-7    4e-7    5e-7
hold droop over 1.2 us (LSB)             0.0046  0.0041  0.0061
boot capacitor charged after wake (ns)   100     101     100
largest voltage across a device (V)      1.86    1.91    1.90
standby (nA)                             0.02    0.01    0.13
=======================================  ======  ======  ======

Capacitor DAC
-------------

The ``cdac`` figures were made by ``signoff sim`` after the plate drivers were widened.

Per side the array is four, two and one 7 x 7 um units and a last capacitor of 6.3 x 6.3 um, one
unit less the 19 fF expected on the top plate. Each plate is driven by two inverters on vref.

=======================================  ======  ======  ======
Figure (``cdac``)                        tt      ss      ff
=======================================  ======  ======  ======
4C step (LSB, ideal 64)                  64.02   64.19   63.82
2C step (LSB, ideal 32)                  32.01   32.09   31.91
1C step (LSB, ideal 16)                  16.01   16.05   15.96
last step on each side (LSB)             13.03   13.10   12.95
code error at +-1.08 V (LSB)             0.035   0.327   0.315
standby from vref (nA)                   0.024   0.019   0.410
unsettled 62.5 ns after a step (LSB)     0.004   0.002   0.006
switching power at 100 kS/s (uW)         0.093   0.100   0.093
=======================================  ======  ======  ======

The plate drivers are wide (pfet 48 um on the 4C plate) so that the plates hold still while the
comparator kicks the top plates. The code error at ss and ff comes from the top-plate parasitics,
which do not move with the MIM corner.

Comparator
----------

A StrongARM latch with an lvt input pair (W 8 um, L 0.5 um). Each output drives its own inverter,
and the inverters set a NOR latch, so the latch's state never loads the StrongARM unevenly.

=======================================  ======  ======  ======
Figure (``comparator``)                  tt      ss      ff
=======================================  ======  ======  ======
wrong 0.5 LSB decisions after an         0       0       0
opposite 100 mV one, 0.6 to 1.45 V
strobe to output, worst (ns, budget 40)  1.49    2.60    1.00
power at 100 kS/s (uW)                   0.112   0.088   0.140
standby (nA)                             0.21    0.20    0.27
=======================================  ======  ======  ======

The input-referred noise is an estimate: ``.noise`` of the input pair and tail biased as at the
start of integration, weighted by the integration window and integrated. It gives 0.35 mV rms at
tt (0.29 at ss, 0.44 at ff) against 2.3 mV. A kit mismatch run at tt only, outside the benches,
gave an offset sigma of 5.5 mV (0.6 LSB) over 20 draws.

Power switch
------------

A 200 um hvt PMOS header feeds vddl, with 7 pF of MIM on vddl. rstn rises through an RC delay
once vddl is up, and enable low pulls it low at once and empties the delay.

=======================================  ======  ======  ======
Figure (``power_switch``)                tt      ss      ff
=======================================  ======  ======  ======
enable to vddl at 90% (ns)               9.7     14.4    7.5
enable to rstn released (ns)             104     137     80
rstn released after 1 us off (ns)        99.8    129     78.0
enable falling to rstn low (ns)          0.79    1.17    0.78
vddl droop, 20 buffers at 8 MHz (mV)     30.4    24.4    38.0
standby, header and clamps (nA)          0.03    0.02    0.40
=======================================  ======  ======  ======
