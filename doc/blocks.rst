Blocks
======

Each block is a subcircuit in ``spice/`` with the reason for its sizes beside the devices, and a
bench of its own in ``benches/blocks/``. ``spice/ci_dac.spice`` is typed out by
``spice/ci_dac.py`` because it is regular, and every other block is written by hand. The CI DAC is
drawn (``layout/ci_dac.py``), and every bench that holds it simulates its extraction, reduced by
``bazinj/extraction.py``. Figures on this page name the command that made them and whether they
come from the schematic or the extraction. ``make blocks`` runs every block bench at the corners
its rows name, and ``make crossings`` runs each block's shortest bench at the crossings of the
specification's ranges. Budgets are the plan's.

Charge-injection DAC
--------------------

Each side has five cells: weights 8, 4, 2 and 1 and a second weight-4 cell that only the redundant
step fires, so no cell fires twice in a conversion. A weight-w cell is w identical unit slices
behind one control. A slice draws its charge through its limiting device M4 (lvt, W 1 um, L 4 um)
into its own Cy (2.75 x 2.75 um MIM) until M4 turns off, so the charge is Cy (Vstop - vrst), where
Vstop is the level at which vy stops. Each slice has its own gate driver on vref, so every M4 gate
sees the same drive and load whatever the weight, and its own reset gate driver on vref, fed by the
cell's release line, so every reset switch turns off on the same edge. The control's reset, clear
and pulse steering follow the cell's two inputs:

============  =====  ===========================================================
arm, sel      state  vy and M4's gate
============  =====  ===========================================================
0, 0          reset  vy on vrst, gate on vss (idle and standby)
0, 1          clear  vy on vss, gate on vss (fired cells, at the end of a conversion)
1, 1          fire   vy on vrst for about 1.5 ns, then released; the pulse reaches the gate
1, 0          fired  vy released and left alone, gate on vss
============  =====  ===========================================================

The trim string hangs from a replica of four M4s with their gates on vref, so its top sits where
vy stops and each tap is a fixed fraction of that level. It has 30 units of res_high_po above tap
16 and one a tap, draws about 0.3 uA, and the tap chosen by trim is vrst, held by 6 pF of MIM. A
boost divider built of ten parallel copies of every string unit, hung from ten times the replica,
drives vrst until the logic's ready.

Every cell fires from its settled reset state, and vrst sees no reset load during a conversion. At
the end of a conversion the fired cells are cleared to vss and, half a clock period later, reset to
vrst.

``ci_sequence`` (both 864 fF top plates, kit buffers, 8 MHz, the five-step sequence at trim codes
0, 8 and 15 on both sides, each step from strobe to strobe, gear integration) also fires two more
sequences at code 8, one with p2 as the first weight-4 cell and one with the redundant cell ahead of
the first, and counts them in the redundant step and the weights. Figures on the reduced extraction
of the drawn block that keeps the couplings onto the top plates, vrst and the pulse generator's
nets, from the CI run of commit 6c7674d (``signoff sim signoff/bazinj.toml ci_sequence --corner
CORNER`` gives the same). A run costs about 5 to 7 CPU-minutes:

=======================================  ============  ============  ============
Figure                                   tt            ss            ff
=======================================  ============  ============  ============
redundant step against the first         0.52          0.26          0.36
weight-4 step, worst case (%, budget 1)
each step against its count, worst (%)   0.52          0.44          0.53
weight 8 against its count (%)           0.13          0.12          0.19
weight 4 against its count (%)           0.31          0.28          0.28
weight 2 against its count (%)           0.47          0.36          0.32
weight 1 against its count (%)           0.52          0.44          0.53
trim step (% of the mid-range gain,      3.26 to 3.42  2.95 to 3.03  3.50 to 3.87
3.0 to 3.67)
CI logic and pulse_gen from vdd (uW)     0.902         0.711         1.162
slice gate and reset drivers from vref   0.093         0.088         0.099
(uW)
trim string (uW)                         0.424         0.391         0.473
=======================================  ============  ============  ============

The later steps of a sequence read a little short of their counts, because the release lines
couple 12.5 fF onto vrst and lift it as their cells arm. With the same cells at code 8 the
redundant step reads -0.37% and +0.25% at tt in the two orders, so the difference between the two
weight-4 steps follows their order more than their placement.

``ci_cell`` (the p cells fired in turn into top plates held at 0.9, 1.2 and 1.45 V, code 8) reads
the charge against the top-plate voltage at 0.76% (tt), 0.68% (ss) and 0.85% (ff) for the worst
cell, budget 1%, on the reduced extraction (``signoff sim signoff/bazinj.toml ci_cell --corner
CORNER``).

``ci_mismatch`` (every weight fired once on each side at code 8) reads the weight-8 step against
eight unit steps of its side at 0.144% sigma over 30 mismatch draws at ss, budget 0.2%, on the
reduced extraction (``signoff sim signoff/bazinj.toml ci_mismatch --corner ss_1v62_0c --samples
30``).

``ci_wake`` (three waking DACs at codes 0, 8 and 15 against three settled ones), on the reduced
extraction, made by ``signoff sim signoff/bazinj.toml ci_wake --corner CORNER``, reads a vrst error
over the first conversion after ready of 0.37 mV (tt), 0.89 mV (ss) and 0.33 mV (ff), budget 1
mV, with ready 3.5 us after enable. The CI DAC's idle load on one top plate is 13.8 fF (tt), 14.2
fF (ss) and 13.4 fF (ff), of which about 4.9 fF is wiring and 8.4 fF the M4 drains.

``pulse_gen`` (the pulse timing seen at a weight-1 slice's M4 gate on the fifth fire, and the gap
of the redundant cell on the third), on the reduced extraction that keeps the pulse generator's
couplings, made by ``signoff sim signoff/bazinj.toml pulse_gen --corner CORNER``:

=======================================  ======  ======
Figure                                   ss      ff
=======================================  ======  ======
pulse start after fire (ns)              11.7    4.8
pulse width (ns, 13 at ff to 35 at ss)   33.8    14.8
pulse end before the next strobe (ns,    16.6    42.5
budget 15 at ss)
vy release to pulse at M4's gate (ns)    6.4     2.7
the same for the redundant cell, from    6.0     2.4
its release line to its drive line (ns)
=======================================  ======  ======

The release is read where the weight-1 slice's own reset gate falls to 0.3 V. For the redundant
cell, whose slices lose their names in the extraction, the gap runs from its release line to its
drive line, and the slices' gate drivers are slower than their reset gate drivers, so the gap at
M4 is longer.

The drawing (``make layout``, ``signoff run signoff/ci_dac.toml``) is 82,312 um2 and passes the
kit's KLayout rules, Magic's full rules and netgen's match. Its devices are placed in strips, the
38 slices in two rows at a pitch of 4.3 um with a dummy at each end, the P and N slices of each cell mirrored about the
centre line and each cell symmetric about the middle of its side. ``doc/ci_dac_layout.png`` shows
it.

Sampling switch
---------------

Each side is an NMOS switch (W 1 um, L 0.5 um) whose gate is bootstrapped by a 206 fF capacitor
that charges while track is low. The switch turns on in two steps. When track rises, a plain NMOS
switch beside it (W 1 um, L 0.15 um, sharing its top-plate drain) connects the top plate to the pin
with its gate (early) at vdd, and the bootstrapped gate is held low. After an RC delay of four poly
units and a 7.5 x 7.5 um MIM, about 12 ns at ff_1v98_70c and 23 ns at ss_1v62_0c, early falls
and the kick connects the boot capacitor one gate later. The top plate has then followed the pin,
so the gate, at the pin plus about 0.93 vdd, never sits far above it. Bootstrapped at once, as the
first switch was, the gate stood 2.57 V above a top plate still holding 0 V when the pin had
risen to 1.2 V between samples (design review R49). Hold is unchanged: the discharge path and the
hold inverter are those of the first switch, early is low all through hold, and the kick falls two
gates after track as before, so the plain switch adds no charge at the sampling instant.

A few details matter. The bootstrapped gate floats during the early window, and anything that
lifts it turns on the pgate follower and bootstraps it at once, so an extra pull-down on the
discharge tail holds it low until early falls. The bottom node of the boot capacitor is held on vss
until about 0.5 ns after the kick (clockb, slowed by a 3 x 3 um MIM), because pgate and the rising
gate draw their charge through it and took it to -0.37 V at ss in the first switch. Note that the
boot capacitor still stays connected for the first 0.1 to 0.2 ns of the discharge at hold, as in the
first switch, because the follower holds pgate on the bottom node while the gate is high.

The bench holds the real CDAC with the other blocks' measured top-plate loads (comparator 10.5
fF, CI DAC 13.8 fF, wiring 4 fF), steps the inputs between samples, swaps them early in the +1.2 V
hold so that vinn rises from 0 to 1.2 V against a top plate still holding 0 V, and returns the last
capacitors 62.5 ns before track rises, as the logic does. It runs at reltol 1e-5, because at the
default tolerance the held errors moved by up to 0.12 LSB between trapezoidal and gear integration.
Figures from the schematic, made by ``signoff sim signoff/bazinj.toml sample_switch --corner
CORNER``. The first switch's figures come from the same bench with the first switch and the 6.15 um
last capacitor:

=======================================  ==================  ==================  ==================
Figure (``sample_switch``)               tt                  ss                  ff
                                         first / now         first / now         first / now
=======================================  ==================  ==================  ==================
gain error at +-1.08 V (LSB)             -0.062 / -0.056     -0.027 / -0.028     -0.103 / -0.087
bow at +-0.54 V, larger side (LSB)       0.034 / 0.031       0.033 / 0.029       0.032 / 0.028
full scale at +-1.2 V, larger (LSB)      0.026 / 0.021       0.025 / 0.021       0.025 / 0.018
tracking error 1 us after track (LSB)    9e-6 / 2e-5         1e-5 / 1e-5         3e-6 / 4e-5
hold droop over 1.2 us, swapped (LSB)    0.0037 / 0.0054     0.0034 / 0.0051     0.0047 / 0.0087
boot capacitor charged after wake (ns)   100 / 100           101 / 101           100 / 100
power at 100 kS/s (uW)                   0.018 / 0.081       0.014 / 0.067       0.022 / 0.129
standby (nA)                             0.02 / 0.04         0.03 / 0.04         0.13 / 0.22
gate above top plate, largest (V)        2.42 / 1.86         2.26 / 1.83         2.57 / 1.89
gate above pin, largest (V)              1.70 / 1.70         1.54 / 1.54         1.86 / 1.85
early above top plate, largest (V)       - / 1.81            - / 1.65            - / 1.99
lowest bottom node (V)                   -0.35 / -0.13       -0.37 / -0.15       -0.32 / -0.15
=======================================  ==================  ==================  ==================

The power is the delay line's MIM and the slow edge through the inverter after it, well inside the
plan's 0.2 uW for sampling. The droop with swapped inputs is the plain switch's leakage, about 27 pA
at ff, still a tenth of the 0.1 LSB budget.

At ff_1v98_70c the plain switch's gate reaches 1.99 V above a top plate that sits a few mV below
0 V after sampling 0 V, since early is at vdd. In the converter the top plate can return to -0.02
V after the CI charge, which would put 2.00 V across it. The logic's internal nodes overshoot the
rails by up to 0.09 V at ff through their coupling to the switch nodes, so several logic devices
read 2.00 to 2.07 V, and the kick device reads 2.14 V from clock against a bottom node at -0.15 V.
At ss_1v62_0c every device stays at or below 1.95 V and every junction within 0.22 V of forward
bias.

Capacitor DAC
-------------

Per side the array is four, two and one 7.2 x 7.2 um units (108.0 fF at tt) and a last capacitor,
about one unit less the fixed capacitance on the top plate (the comparator and held switch, 10.5 fF
measured by the ``plate_load`` bench, 13.8 fF of the CI DAC from its extraction and 4 fF of wiring
between the blocks, 28.3 fF in all). Each plate is driven by two inverters on vref, whose last pfet
is 8.4 times its nfet, so a lifted plate and a grounded one are equally stiff when the comparator
kicks them. The ``cdac`` bench carries the real comparator, strobed as in a conversion, and reads
each step 1 ns before its strobe. Figures from the schematic, made by ``signoff sim
signoff/bazinj.toml cdac --corner CORNER`` with the CI DAC's extracted 13.8 fF on each top plate and
the last capacitor at 6.135 x 6.135 um:

=======================================  ======  ======  ======
Figure (``cdac``)                        tt      ss      ff
=======================================  ======  ======  ======
code error at +-1.08 V (LSB, 0.5)        0.046   0.475   0.484
=======================================  ======  ======  ======

The code error at ss and ff comes from the fixed part, which does not move with the MIM corner. The
spread between ss and ff grows by about 0.017 LSB for each fF of fixed part, and with 7 um units it
reached 1.007 LSB once the CI DAC had its fifth cell a side, so no last capacitor met the budget at
both corners. The 7.2 um units make the fixed part a smaller share of the array. About 8.4 fF of the
CI DAC's share is its M4 drains, which no drawing removes. ``cdac_mismatch`` reads the 4C step less twice the 2C step, the mid-scale
DNL of capacitor mismatch, at 0.032 LSB sigma over 30 draws at tt.

Comparator
----------

A double-tail comparator. The first stage is an lvt input pair (W 8 um, L 0.5 um) on a long, weak
tail (W 0.42 um, L 8 um), which limits the pair's current. The tail's gate sits on vdd, and a
minimum switch between it and the pair takes the strobe, so the long channel never forms or
collapses on a strobe edge (with the strobe on the long gate it lifted the tail node to 2.5 V at
ff). The pair's drains (dip, din) are precharged to vdd while the strobe is low and discharged by
the pair while it is high. The precharge pfets take a delayed strobe (clkd, 0.35 ns after the
strobe at ff and 1 ns at ss, set by about 10 fF of MIM on clkb and on clkd). On the rising edge
they hold dip and din at vdd while the pair turns on, so that the pair's own channel charge does
not lift them far above vdd, and on the falling edge they charge them only after the second stage
has been reset. The second stage is a pfet latch whose input pair (lvt, W 2 um, L 0.35 um) has its
gates on dip and din, so it senses them within about 0.5 V of vdd.
At 1.45 V common mode and 1.62 V the first pair's source sits near 0.8 V, so the pair gains only
while its drains are above about 0.9 V. The second stage decides before then, so the first stage's
gain, and with it the offset, hardly moves with the common mode. The second stage has an hvt tail,
and its latch nodes (x, y) are cleared and equalized while the strobe is low by an inverted
strobe made inside the block. Each latch output drives its own inverter, and the inverters set a
NAND latch, so the latch's state never loads the second stage unevenly. A small follower on x (y)
holds the NAND's stack node up while its set input is low, so that the node never floats at vss.
The ports are those of the StrongARM it replaced.
Figures from the schematic, made by ``signoff sim signoff/bazinj.toml BENCH --corner CORNER``, the
offsets with ``--samples 30``, with the top plates lumped at 864 fF where a bench lumps them. The
``comparator`` bench prints the tail node's highest and lowest voltage over its run at four common
modes. The largest device voltage and forward bias come from the same bench's deck rerun with
every comparator node saved, over the whole run:

=======================================  ======  ======  ======
Figure                                   tt      ss      ff
=======================================  ======  ======  ======
threshold spread over the eight CDAC     0.008   0.002   0.009
states of the CI strobes (LSB, 0.1)
largest threshold shift from d1 (LSB)    0.008   0.001   0.016
wrong 0.5 LSB decisions after an         0       0       0
opposite 100 mV one, 0.6 to 1.45 V
slowest decision at 0.6 V (ns, 40)       6.5     11.2    4.1
power at 100 kS/s (uW)                   0.29    0.23    0.41
noise at 0.6 and 1.45 V (mV rms,         0.36    0.30    0.46
.noise estimate, budget 2.34)            0.38    0.30    0.50
offset sigma at 0.9 V (mV)                       4.11    4.74
offset sigma at 1.45 V (mV)                      4.25    4.72
change of offset from 0.9 to 1.45 V,             0.27    0.37
sigma (mV, 0.94)
top-plate load over a conversion, with   10.1    10.2    10.1
the held sampling switch (fF, 11)
tail node, highest (V)                   1.28    1.21    1.35
tail node, lowest (V)                    -0.036  -0.032  -0.037
largest device voltage (V, 1.98)                 1.71    2.04
largest junction forward bias (V, 0.3)           0.07    0.11
=======================================  ======  ======  ======

The offset rows are judged at ss_1v62_0c, and tt was not run. At ff_1v98_70c the worst device
still sees 2.04 V for a fraction of a nanosecond on the strobe edges, and 2.08 V on the ``kick``
bench's plate steps, which is open (Design notes, section Comparator edge excursions of 0.03 to
0.1 V).

The noise is an estimate: ``.noise`` of the input pair and tail biased as at the start of
integration, weighted by the integration window and integrated. The window ends when the winning
node of the second stage's latch has risen by 0.4 V. The power row counts the MIM on clkb and clkd
and leaves out the strobe's driver. On the converter's ``power`` bench at tt the macro drew 2.23 uW
with the former tail, against 2.14 uW with the StrongARM it replaced. The present comparator draws
0.08 uW more than the former tail on its own bench, and the converter's bench has not been rerun
with it.

Power switch
------------

A 200 um hvt PMOS header feeds vddl, with 7 pF of MIM on vddl. rstn rises through an RC delay
once vddl is up, and enable low pulls it low at once and empties the delay. The pfets that run from
vddl (the delay detector's pull-up and the two series pull-ups of rstn) sit in the always-on vdd
well, so that their junctions do not follow vddl down when it collapses in standby.

=======================================  ======  ======  ======
Figure (``power_switch``)                tt      ss      ff
=======================================  ======  ======  ======
enable to vddl at 90% (ns)               9.7     14.4    7.5
enable to rstn released (ns)             104     137     80
rstn released after 1 us off (ns)        99.8    129     78.0
enable falling to rstn low (ns)          0.79    1.17    0.78
vddl droop, 20 buffers at 8 MHz (mV)     30.4    24.4    38.0
standby, header and clamps (nA)          0.04    0.03    0.42
=======================================  ======  ======  ======

Device voltages
---------------

No transistor may see more than 1.98 V between any two terminals at any corner, and no junction may
be forward biased by more than 0.3 V. The voltage limit is the top of the supply range at every
corner, because the oxide's rating does not fall with the supply (design review, R47 and R52). Every
block bench therefore prints four figures for its own transistors at ss_1v62_0c and ff_1v98_70c,
each held by a row named after the bench:

=========================  ==================================================  ==========
Figure                     What it is                                          Limit (V)
=========================  ==================================================  ==========
``device_vgs_max``         largest absolute gate-source voltage                1.98
``device_vgd_max``         largest absolute gate-drain voltage                 1.98
``device_vds_max``         largest absolute drain-source voltage               1.98
``junction_forward_max``   largest forward bias of a drain or source           0.3
                           junction (nfet bulk above it, pfet it above bulk)
=========================  ==================================================  ==========

The largest is taken over every device, every time point and every run of the bench. A bench is
judged on the blocks it exists to show, never on the kit buffers that drive them:

=================  ===================================================  ===================
Bench              Instances judged                                     Netlist
=================  ===================================================  ===================
sample_switch      ``xdut``                                             schematic
cdac               ``xdut``                                             schematic
cdac_mismatch      ``xdut`` (nominal run)                               schematic
plate_load         ``xswitch``, ``xcomparator``                         schematic
comparator         every ``comparator`` (four common modes)             schematic
comparator_noise   every ``comparator``, over the transient only        schematic
comparator_offset  ``xcomparator``, every run of the search             schematic
kick               ``xcomparator``, ``xcdac``, every run of the search  schematic
power_switch       ``xswitch`` and every ``iso_clamp``                  schematic
ci_cell            every ``ci_dac`` (three)                             reduced extraction
ci_mismatch        ``xdut`` (nominal run)                               reduced extraction
ci_sequence        ``xdut``                                             reduced extraction
ci_wake            every ``ci_dac`` (six)                               reduced extraction
pulse_gen          ``xdut``                                             reduced extraction
=================  ===================================================  ===================

The figures come from ``bazinj/stress.py``. Each deck's control section first runs it with
``--saves``, which reads the run folder's ``run.sp`` and ``cells.spice``, flattens the instances
judged down to the kit's nfet and pfet instances and writes their terminal nodes into
``stress_saves.sp`` as ngspice variables. The deck saves them beside its own nodes, runs its analysis
and writes ``stress.raw`` (binary), appending every run for the decks that search with ``alter``.
After the run the bench's post (``python3 -m bazinj.stress --instance xdut``, or ``--cell`` for every
top-level instance of a cell) flattens the same instances, reads the raw file through numpy's memory
map a block of time points at a time, prints the four figures and one line for each that names the
worst device, the terminals, the time and the run, and then deletes the raw file. For example::

   device_vgs_max = 2.14478
   worst device_vgs: xdut.xp.xkick (sky130_fd_pr__nfet_01v8), gate-source 2.1448 V at 62.01 us, run 1 of 1

The post fails with a message, and so voids the bench's figures, when the raw file is missing or
garbled, a device node is not in it, an instance or a subcircuit cannot be found (the kit's
``cap_*`` and ``res_*`` primitives are skipped), or no MOS is found.

The figures below are from ``signoff sim signoff/bazinj.toml BENCH --corner CORNER --samples 0 -j 1``
on the commit that added them, the CI DAC on its reduced extraction and every other block on its
schematic. Many rows are over their limit, each with the device named. Every figure that a deck
printed before is unchanged to the last digit at both corners. CPU is the user and system time of
the whole ``signoff sim``, before and after the change, with one other run of ours and other work
on the machine beside it, so differences of 10% are within its spread:

.. list-table::
   :header-rows: 1
   :widths: 14 4 6 6 6 6 44 10

   * - Bench
     - Corner
     - vgs
     - vgd
     - vds
     - forward
     - Worst device of each (vgs, vgd, vds, forward)
     - CPU before, after (s)
   * - sample_switch
     - ss
     - 1.77
     - 1.83
     - 1.95
     - 0.81 (over)
     - xdut.xn.xkick, xdut.xn.xsw, xdut.xp.xcascode, xdut.xn.xcharge
     - 15, 17
   * - sample_switch
     - ff
     - 2.14 (over)
     - 2.14 (over)
     - 2.06 (over)
     - 0.58 (over)
     - xdut.xp.xkick, xdut.xp.xkick, xdut.xnearlyb, xdut.xn.xcharge
     - 13, 14
   * - cdac
     - ss
     - 1.62
     - 1.62
     - 1.36
     - 0.16
     - xdut.xn.xd0.xnl, xdut.xp.xd2.xpl, xdut.xn.xd0.xpl, xdut.xn.xd0.xnl
     - 22, 25
   * - cdac
     - ff
     - 2.00 (over)
     - 2.00 (over)
     - 1.29
     - 0.09
     - xdut.xp.xd0.xnl, xdut.xn.xdl.xpl, xdut.xp.xd2.xnp, xdut.xp.xd2.xpp
     - 22, 26
   * - cdac_mismatch
     - ss
     - 1.64
     - 1.65
     - 1.25
     - 0.05
     - xdut.xp.xd1.xnl, xdut.xp.xd1.xpl, xdut.xn.xd2.xnp, xdut.xp.xd2.xpp
     - 2, 3
   * - cdac_mismatch
     - ff
     - 2.00 (over)
     - 2.04 (over)
     - 1.28
     - 0.08
     - xdut.xn.xd1.xnl, xdut.xp.xd2.xpl, xdut.xn.xd2.xnp, xdut.xp.xd2.xpp
     - 2, 3
   * - plate_load
     - ss
     - 1.68
     - 1.68
     - 1.74
     - 0.15
     - xcomparator.xnandpc, xcomparator.xnandpc, xcomparator.xinp, xcomparator.xprechargedn
     - 8, 7
   * - plate_load
     - ff
     - 2.05 (over)
     - 2.05 (over)
     - 2.13 (over)
     - 0.19
     - xcomparator.xsensep, xcomparator.xprechargedp, xcomparator.xprechargedp, xcomparator.xprechargedn
     - 7, 8
   * - comparator
     - ss
     - 1.71
     - 1.71
     - 1.68
     - 0.07
     - xcomparator145.xclockbarp, xcomparator145.xclockbarp, xcomparator145.xinvertpp, xcomparator060.xprechargedp
     - 31, 31
   * - comparator
     - ff
     - 2.04 (over)
     - 2.04 (over)
     - 2.03 (over)
     - 0.11
     - xcomparator145.xinvertpp, xcomparator145.xnandhp, xcomparator060.xprechargedn, xcomparator060.xprechargedp
     - 35, 35
   * - comparator_noise
     - ss
     - 1.72
     - 1.72
     - 1.65
     - 0.07
     - xcomparator060.xclockbarp, xcomparator145.xclockbarp, xcomparator060.xnandpa, xcomparator060.xprechargedp
     - 4, 4
   * - comparator_noise
     - ff
     - 2.04 (over)
     - 2.04 (over)
     - 2.02 (over)
     - 0.10
     - xcomparator145.xinvertnp, xcomparator145.xnandhn, xcomparator145.xinvertnn, xcomparator060.xprechargedp
     - 4, 5
   * - comparator_offset
     - ss
     - 1.68
     - 1.68
     - 1.65
     - 0.06
     - xcomparator.xinvertnp, xcomparator.xnandhn, xcomparator.xinvertpn, xcomparator.xlatchnn
     - 3, 4
   * - comparator_offset
     - ff
     - 2.04 (over)
     - 2.04 (over)
     - 1.99 (over)
     - 0.07
     - xcomparator.xinvertnp, xcomparator.xnandhn, xcomparator.xclockbarn, xcomparator.xprechargedn
     - 4, 3
   * - kick
     - ss
     - 1.68
     - 1.68
     - 1.65
     - 0.15
     - xcomparator.xinvertnp, xcomparator.xnandhn, xcomparator.xinvertnn, xcdac.xp.xd0.xpl
     - 38, 42
   * - kick
     - ff
     - 2.04 (over)
     - 2.08 (over)
     - 1.99 (over)
     - 0.17
     - xcomparator.xinvertnp, xcomparator.xprechargedn, xcomparator.xclockbarn, xcdac.xp.xd0.xpl
     - 41, 42
   * - power_switch
     - ss
     - 1.67
     - 1.69
     - 1.69
     - 0.10
     - xswitch.xisolaten, xclampline19.xclamp, xclampline19.xclamp, xclampspare0.xclamp
     - 120, 130
   * - power_switch
     - ff
     - 2.12 (over)
     - 2.01 (over)
     - 2.01 (over)
     - 0.13
     - xswitch.xisolaten, xswitch.xempty, xswitch.xoffn, xclampspare0.xclamp
     - 130, 124
   * - ci_cell
     - ss
     - 2.01 (over)
     - 2.00 (over)
     - 2.01 (over)
     - 0.39 (over)
     - xdhi.x423, xdlo.x1137, xdhi.x1275, xdhi.x367
     - 127, 141
   * - ci_cell
     - ff
     - 2.48 (over)
     - 2.32 (over)
     - 2.48 (over)
     - 0.50 (over)
     - xdmid.x423, xdlo.x423, xdmid.x1275, xdmid.x367
     - 136, 151
   * - ci_mismatch
     - ss
     - 2.02 (over)
     - 1.99 (over)
     - 2.02 (over)
     - 0.40 (over)
     - xdut.x423, xdut.x1137, xdut.x1275, xdut.x367
     - 51, 58
   * - ci_mismatch
     - ff
     - 2.48 (over)
     - 2.32 (over)
     - 2.48 (over)
     - 0.50 (over)
     - xdut.x423, xdut.x423, xdut.x1275, xdut.x367
     - 53, 61
   * - ci_sequence
     - ss
     - 2.02 (over)
     - 2.00 (over)
     - 2.02 (over)
     - 0.40 (over)
     - xdut.x423, xdut.x1137, xdut.x1275, xdut.x367
     - 287, 348
   * - ci_sequence
     - ff
     - 2.48 (over)
     - 2.32 (over)
     - 2.48 (over)
     - 0.50 (over)
     - xdut.x423, xdut.x423, xdut.x1275, xdut.x367
     - 316, 311
   * - ci_wake
     - ss
     - 1.75
     - 1.74
     - 1.75
     - 0.13
     - xw0.x526, xw0.x526, xw0.x816, xw0.x964
     - 114, 116
   * - ci_wake
     - ff
     - 2.12 (over)
     - 2.11 (over)
     - 2.12 (over)
     - 0.14
     - xw15.x526, xw0.x526, xw15.x816, xw15.x964
     - 123, 125
   * - pulse_gen
     - ss
     - 2.02 (over)
     - 2.00 (over)
     - 2.02 (over)
     - 0.40 (over)
     - xdut.x423, xdut.x1137, xdut.x1275, xdut.x367
     - 41, 46
   * - pulse_gen
     - ff
     - 2.48 (over)
     - 2.32 (over)
     - 2.48 (over)
     - 0.50 (over)
     - xdut.x423, xdut.x423, xdut.x1275, xdut.x367
     - 43, 34

The figures of sample_switch, cdac, cdac_mismatch, plate_load and the four comparator benches come
from later runs of the same command, after the two-step switch, the comparator's tail and edge fixes
and the 20 ns moves of the plate_load bench. The power_switch rows come from the change that moved
the pfets sourced from vddl into the vdd well. Their CPU column is from the commit that added the
figures. At ff
the three figures over 1.98 V come from enable and the header gate rising above vdd on enable's
edges, which the design notes describe under power switch gates above the supply.

The largest case is ci_sequence on the extracted CI DAC (751 devices on 397 nodes over 28.5 us):
its raw file is 62 to 64 MB, the post reads it in 0.6 to 0.9 s of CPU, and its CPU was 316 and 311
s at ff and 288 and 348 s at ss. The raw file is deleted once read.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the specification's
ranges, with the corners of ``benches/crossings.toml``: slow and cold (ss_1v62_0c), fast and hot at
low supply (ff_1v62_70c), fast and cold at high supply (ff_1v98_0c), and tt transistors with
resistors and capacitors both high (tt_rc_high) or both low (tt_rc_low). The CI DAC runs on its
reduced extraction, every other block on its schematic. The figures are from one run of ``make
crossings`` on commit 6c7674d's netlists (the double-tail comparator, a reset gate driver in every
CI slice, 7.2 um CDAC units), which took 65 CPU-minutes. ``sample_switch`` ran there with the
former estimated top-plate loads (18 fF a side against the measured 28 fF):

==========================================  ======  ======  ======  ======  ======
Figure (bench)                              ss      ff      ff      tt rc   tt rc
                                            1.62 V  1.62 V  1.98 V  high    low
                                            0 C     70 C    0 C
==========================================  ======  ======  ======  ======  ======
sampling gain error at +-1.08 V (LSB)       -0.083  0.058   0.018   0.078   0.069
largest voltage across a device (V)         1.91    1.61    1.96    1.80    1.77
CDAC code error at +-1.08 V (cdac, LSB,     0.470   0.480   0.470   0.466   0.469
0.5)
wrong decisions (comparator, 0)             0       0       0       0       0
slowest decision (comparator, ns, 40)       15.1    8.6     7.1     10.1    10.1
enable to rstn released (power_switch, ns)  137     88      75      130     80
standby, header and clamps (nA)             0.02    0.27    0.07    0.03    0.03
pulse width (pulse_gen, ns)                 33.8    23.9    13.1    20.2    20.2
pulse end before the strobe (ns, 15)        16.6    30.6    44.5    35.1    35.1
vy release to pulse (ns, 1)                 6.4     4.3     2.4     3.7     3.7
redundant step (ci_sequence, %, 1)          0.26    0.58    0.64    0.50    0.61
steps against their counts (%, 1)           0.44    0.55    0.35    0.54    0.58
trim step, smallest (%, 3.0)                2.95    3.28    3.46    3.21    3.31
trim step, largest (%, 3.67)                3.03    3.60    3.63    3.34    3.49
vrst error at ready (ci_wake, mV, 1)        0.89    0.29    0.36    0.68    0.33
==========================================  ======  ======  ======  ======  ======

Every block works at every crossing, and every row holds there except the trim step at ss
(ci_trim_step_min), which stands in ``signoff/pending``. The redundant step and the weights, which
missed at the fast crossings before every slice had its own reset gate driver, now hold with at
least 0.36% to spare.
