Design review
=============

The plan was reviewed before any circuit work by readers who had only the specification and the
plan. They worked concrete cases through it by hand and by arithmetic with the kit's numbers, and
simulated nothing. A second reading of the plan later added the cases S1 to S4. Every fix below is
in the plan the blocks were built to. "Pending" means the covering part is not built yet and is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A CI cell reset to vrst after each pulse dumps up to 32 fC into a high-impedance tap, so
       later steps come out 4 to 12% short and DNL reaches 0.6 to 0.9 LSB.
     - breaks model_dnl, dac_settling
     - Steps 8, 4, 4, 2, 1. Fired cells are left alone, and only the weight-4 cell fired after d5
       is re-armed, to vss and then vrst. At least 1 pF on vrst. The model takes CI steps from
       five-pulse sequences.
     - ``ci_sequence`` block bench (redundant step against the first weight-4 step at codes 0, 8
       and 15), row dac_settling, row model_dnl (pending)
   * - R2
     - After standby every vy is stale, so the first weight-8 step after enable is 9.9 to 11.2 LSB
       and the first code is off by 2 to 3 LSB.
     - breaks wake_error
     - Cells are held in reset whenever arm is 0, which is also the clamped standby level.
     - ``wake`` bench with 9.3 LSB of CI residue, row wake_error
   * - R3
     - A reset synchronised inside the gated domain can power up released, and the logic starts
       with garbage state.
     - breaks the circuit
     - power_switch makes rstn, which rises only after vddl is up. dout and valid are clamped
       while enable is low.
     - ``power_switch`` block bench, ``wake`` bench, row logic_reset (pending)
   * - R4
     - Always-on kit isolation cells and buffers leak 29 to 58 nA at ff_1v98_70c before any
       analog block counts.
     - breaks standby_current
     - Kit buffers sit on vddl behind the header. Isolation is long-channel NMOS clamps driven by
       one always-on inverter. The standby deck is run first and budgeted device by device.
     - ``standby`` bench, row standby_current, block benches' standby figures
   * - R5
     - A start 0.5 us after enable was ignored, so the first code came 11.7 us after enable.
     - breaks wake_time
     - A start before ready is remembered and converted at ready.
     - ``wake`` bench (start 0.25 us after enable), row wake_time
   * - R6
     - Picking the nearest of the 3.3% trim steps leaves up to 1.67% gain error and 0.52 LSB of
       DNL from the trim alone.
     - breaks model_dnl
     - The trim measures the gain to about 0.3% from two bisected transitions and picks the code
       whose residual lies between -1.1% and +2.2%.
     - ``tests/test_trim.py`` (synthetic converter of known gain), row model_dnl (pending)
   * - R7
     - The MIM unit moves by +15.7% and -14.3% at the cap corners while top-plate parasitics do
       not, which moves the CDAC gain by 0.6 to 0.7 LSB at +-1.08 V.
     - threatens dc_error
     - C about 100 fF, top-plate parasitics under 2.5% of the array, and the last capacitor one
       C less them.
     - ``cdac`` block bench at each corner, row dc_error at ss and ff
   * - R8
     - Reset release and the pulse on the same falling edge let M4 conduct into vrst if the
       pulse wins.
     - breaks the circuit
     - The pulse reaches M4 only once the cell's reset is off, and pulse_gen starts 3 ns or more
       after fire.
     - ``pulse_gen`` block bench at ss and ff (gap from release to pulse)
   * - R9
     - An inverter delay line varies 2.4 to 2.9 times over the corners, so a 20 to 35 ns pulse
       was not reachable.
     - degrades margin
     - Pulse of 13 ns at ff to 35 ns at ss, the short ff pulse counted in the CI gain spread.
     - ``pulse_gen`` block bench at ss and ff, row dac_settling
   * - R10
     - valid rose only when dout changed, and the gated clock stopped before track and the
       bottom-plate return.
     - breaks wake and sine benches
     - valid after every conversion, and the gated clock runs to edge 11.
     - ``wake`` bench (every conversion's valid counted), row logic_bench (pending)
   * - R11
     - Conversions, model draws and faults added up to 60 to 70 minutes of CI.
     - degrades CI
     - One conversion run at most 30 s of CPU, dc with two workers, the untrimmed error taken
       from the trim's own runs.
     - CPU per conversion printed by ``dc``; CI wall time recorded with each landing
   * - S1
     - The DNL budget assumes that the CDAC decisions and the last ones switch at the same
       threshold. An unsettled 4C step or an offset that moves with common mode shifts them and
       gives DNL down to about -0.6 LSB, which a model with one offset and static steps hides.
     - breaks model_dnl
     - The error model must give each decision its own threshold error (settling, and offset at
       its common mode, per draw), and the trim window must be chosen with that shift included.
     - model rows (pending, the model is not built)
   * - S2
     - With 0.25 LSB rms comparator noise, single conversions per bisection step measure the CI
       gain to about 1.2% rms, not 0.3%.
     - breaks model_dnl
     - The trim takes the majority of about 25 conversions per bisection step on the tester and
       in the model, whose trim runs with noise on. Noiseless transistor runs keep one.
     - ``tests/test_trim.py`` (majority vote), model rows (pending)
   * - S3
     - After a short enable-low the logic may keep its state, wake without a reset and convert
       while vrst is still settling.
     - breaks wake_error
     - Enable low pulls rstn low at once and discharges its delay, whatever vddl is.
     - ``power_switch`` block bench (1 us enable-low), ``wake`` bench (20 us off while idle and
       1 us off cut into a conversion)
   * - S4
     - valid was high at rising edges 10 and 11, so a synchronous user stored each code twice.
     - breaks the user's interface
     - valid falls on the falling edge after edge 10, so exactly one rising edge sees it.
     - ``wake`` bench (valid counted on rising clk edges), row logic_bench (pending)

Checked and found sound by the first review: the correction formula, the conversion time of
1.19 us, the top-plate range and the comparator common mode, M4's drain headroom, the untrimmed CI
gain spread inside the trim range, kT/C, hold droop, and SNDR near 45 dB at -1 dBFS.

Review of the first cut
-----------------------

The landed first cut (netlists, benches, the CI run's waveforms and logs) was read by one reader
who had no part in it, with three short block runs, and the changes to the plan that followed were
read again by a second reader by arithmetic alone. Their cases are R12 to R24.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - vrst settles with a 2 to 3 us time constant, and every converter bench converted while it was
       still rising: at ss and code 0 the first code was 154 against 157 settled, and the trim read
       a gain slope of 2.35%/code against 3.3%.
     - breaks wake_error, threatens dac_settling
     - A boost divider of ten parallel copies of each string segment drives vrst until ready (a
       new logic output, boost).
     - ``ci_wake`` block bench (vrst error at ready, codes 0, 8, 15, row ci_wake_vrst), ``wake``
       bench at codes 0, 8 and 15, ``timing`` bench after a conversion at 100 kS/s
   * - R13
     - With one M4 a cell and Cy scaled, weight 1 against weight 8 moved +8.2% (ss) to -1.3% (ff),
       and a small vy moved with its parasitics.
     - threatens model_dnl
     - Each weight is w identical unit slices behind one control.
     - ``ci_sequence`` (each step against its weight times the unit step, row ci_weight_count)
   * - R14
     - The last capacitor was sized for an estimate of the top-plate parasitics, and each fF it
       misses moves the code at +-1.08 V by 0.14 LSB.
     - threatens dc_error, cdac_gain
     - The last capacitor is one unit less the measured fixed load: 10.1 fF from the comparator
       and switch (``plate_load`` bench), 11.0 fF of the CI DAC from its extraction (``ci_wake``
       bench) and 4 fF of wiring between the blocks.
     - row cdac_gain at every corner, row comparator_plate_load
   * - R15
     - A code error of 1 can hide up to 2 LSB of analog error.
     - the row cannot show margin
     - The locked row is kept. dc prints for each input the analog error its code allows, and the
       lowest and highest bounds over the sixteen.
     - ``dc`` bench (analog_error_low_lsb, analog_error_high_lsb), ``tests/test_codes.py``
   * - R16
     - The comparator kick read as a threshold that moved with the lifted plates, about 0.2 LSB
       at the CI strobes (0.8 to 1 LSB over the eight CDAC states).
     - threatens model_dnl
     - The comparator's tail is long and weak, so the pair moves little charge before deciding,
       and each plate driver's pfet is 8.4 times its nfet, so lifted and grounded plates are
       equally stiff. The spread is 0.01 LSB.
     - ``kick`` block bench (rows comparator_kick_spread, comparator_kick_search)
   * - R17
     - The redundant step was 1.38% off the first weight-4 step at ss.
     - open row
     - Part was integration error (trapezoidal integration on the fast reset and gate edges) and
       part the bench's window, so the CI benches integrate with gear and read each step from
       strobe to strobe. The rest is M4's drain charge, which depends on vy while the gate is at
       0 V, and the vrst dip when the re-armed cell is reset. The redundant step now has a cell
       of its own (four slices a side), so no cell is re-armed inside a conversion. ci_sequence
       reads 0.71% (tt) and 0.62% (ff) on the reduction that keeps vrst's couplings, and 0.32% at
       ss on the one before it.
     - row ci_redundant_step
   * - R18
     - CI took 22.9 minutes and 123 CPU-minutes on 8 cores, with the sine on the critical path.
     - threatens the landing
     - The second trim code is bisected in a narrow bracket around its prediction (24
       conversions, not 28), the DC runs and the sine take the first conversion after ready, the
       drawn CI DAC is simulated from a reduced extraction (Magic's full one cost about three
       times the CPU of the schematic), and every ngspice run is one thread. The runs now use KLU
       (half the CPU of Sparse 1.3), dc and sine share the trim at tt, the sine runs as two
       parallel halves, and runs off the trim-then-sine path are niced.
     - CI time in the README and ``signoff/pending``
   * - R19
     - Fifteen slice drains of W 2 um put about 18 fF on each top plate.
     - threatens dc_error
     - M4 is W 1 um, L 4 um. The CI DAC's idle load on one top plate is 10.3 fF.
     - ``ci_wake`` (topp_cap_ff), row comparator_plate_load, row cdac_gain
   * - R20
     - One gate line a weight loaded the pulse by 80 to 130 fF for weight 8 against 15 to 20 fF
       for weight 1.
     - threatens model_dnl
     - Every slice has its own unit gate driver on vref.
     - ``ci_sequence`` weight figures at every corner
   * - R21
     - The model's fit decks could start from a failed operating point, keep the boost on, and
       lose the draw on a trim change.
     - threatens model_dnl, model_agreement
     - Rules for the fit decks in ``doc/error_model.rst``.
     - model bench (pending)
   * - R22
     - A boost divider cut to a tenth by shortening segments misses by up to 28 mV.
     - threatens wake_error
     - The boost is ten parallel copies of each of the string's own segments, with switches
       scaled alike.
     - ``ci_wake`` (row ci_wake_vrst)
   * - R23
     - Taps at fixed fractions of vref gave steps of 2.7 to 3.1% and a reach of about +-20%.
     - misses the trim range
     - The string hangs from a replica of M4 with its gate on vref, so the taps are fractions of
       the level where vy stops.
     - ``ci_sequence`` (rows ci_trim_step_min and ci_trim_step_max)
   * - R24
     - The kit cells of the top level came from the kit's SPICE, which has no junction areas.
     - degrades realism
     - Every kit cell is simulated from the kit's extracted layout.
     - every bench (``[[cell]]`` entries with parasitics "c" in ``signoff/bazinj.toml``)

Review of the sliced and drawn CI DAC
-------------------------------------

The changes above (the slices, boost and replica string, ready at 3.5 us, the comparator's slow
tail, the drawn CI DAC and its reduced extraction, and the converter benches) were read by one
reader who had no part in them, by arithmetic on the netlists, the extraction and the recorded
runs, with no simulation. The cases below are open, and ``signoff/pending`` lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - The reduction grounds vrst's 25.5 fF of coupling to the rst lines. In the drawing each
       cell's rst falls by vdd as it arms and pulls vrst down by 2.4 mV (weight 8) to 5.5 mV
       (before the weight-1 step) at ff, so the later steps are 0.5 to 1.3% larger than the
       benches read.
     - threatens ci_weight_count, ci_redundant_step
     - The reduction keeps vrst's couplings. On it ci_sequence at ff read weight 1 2.29% above
       its count (1.22% with them grounded). The cells now drive release lines, each slice turns
       its own into its reset gate, and in the drawing vrst runs between the vss and vref tracks
       and clear of the release columns. The release lines couple 12.5 fF onto vrst, against 36
       fF for the rst lines before, and the weights read within 0.49% of their counts at ff.
     - ``ci_sequence`` at every corner, rows ci_weight_count and ci_redundant_step
   * - R26
     - The reduction counts the 0.3 to 0.5 fF couplings between successive delay nodes of
       pulse_gen once to ground, where the nodes swing apart. The pulse at ss can grow by 2 to 5%
       and end 15.0 to 15.9 ns before the strobe, against 15.
     - degrades margin on ci_pulse_end
     - The reduction keeps every coupling of pulse_gen's nets. The pulse at ss then ended 15.09 ns
       before the strobe, against 15. With the shorter start delay of R34 it ends 16.6 ns before.
     - ``pulse_gen`` at ss, row ci_pulse_end
   * - R27
     - A start that comes before rstn releases (80 to 137 ns after enable) is cleared with the
       logic's reset, so a system that raises start with enable gets its first code about 11.4 us
       after enable.
     - threatens wake_time for that use
     - Stated in the pin table: a start is held if it rises 0.25 us or more after enable.
     - ``wake`` bench (start 0.25 us after enable)
   * - R28
     - The converter runs decide at the default tolerance, at which the comparator bench saw
       wrong 0.5 LSB decisions. One wrong d8 or d9 in a bisection moves a transition by up to 0.5
       LSB, 2.1% of CI gain, and the narrow bracket would accept it.
     - threatens dc_error after trim
     - The trim at tt was run at reltol 1e-5 and at the default: the same code 5, gains 0.9829
       and 1.1289 against 0.9829 and 1.1313, at 4.5 times the CPU. The default stays. ss and ff
       were not run (``signoff/pending``).
     - ``trim`` at tt at both tolerances
   * - R29
     - The wake bench's codes 0 and 15 take their settled code 10 us after the first conversion,
       when the end-of-conversion dip of vrst (10 to 12 mV at code 0) still leaves 0.9 to 1.6 mV.
     - the figure shows less than it claims
     - The settled code of codes 0 and 15 is now taken 20 us after the first conversion.
     - ``wake``, row wake_error
   * - R30
     - Row texts said schematic where the benches simulate the reduced extraction.
     - breaks the rule that each figure says its source
     - Relabelled.
     - ``signoff/bazinj.toml``

Review of the redundant step's own cell
---------------------------------------

The redundant weight-4 step moved from a re-armed cell to a fifth cell a side of its own (four
more slices a side, five arm and sel lines a side, no re-arm in the logic). One reader went
through the change's netlists, logic, drawing, benches and documents, ran an Icarus bench of
sar_ctrl (1,601 conversions with an ideal comparator, some with a threshold error on the early
strobes, and a reset in mid-conversion) and ci_sequence at ss. Each cell fired exactly once a
conversion, the codes and the correction were right, the 32-bit control vector matches the
wrapper, and vrst now takes one reset of 19 slices after every conversion and none inside one.
The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R31
     - On the reduction that keeps vrst's couplings, weight 1 reads 1.24% (tt) and 2.29% (ff)
       over its count, at trim code 0 on the side opposite the redundant step; the redundant step
       reads 0.71%, 0.18% and 0.62% (tt, ss, ff). The rst lines that fall as cells arm pull vrst
       down (R25), and the weight-1 cell's lightly loaded rst line opens its reset fastest.
     - breaks a row
     - Every slice has its own reset gate driver on vref, fed by its cell's release line, so each
       reset switch turns off on the same edge, and vrst is kept clear of the release lines in
       the drawing (R25). The weights read within 0.52% (tt), 0.44% (ss) and 0.49% (ff) of their
       counts, and the redundant step 0.51%, 0.27% and 0.37%.
     - ``ci_sequence``, row ci_weight_count
   * - R32
     - The fixed top-plate load is 28.0 fF (CI DAC 13.9 fF), and cdac_gain reads 0.507 LSB at ss
       and 0.504 at ff. The benches lump 13.9 fF at every corner where ci_wake reads 14.26 fF at
       ss, about 0.003 LSB on the optimistic side.
     - breaks a row
     - The M4 drains alone put 8.4 fF on each top plate, 0.13 fF a slice of junction and 0.32 fF
       of gate overlap, so the drawing can take little off. A narrower top-plate line and a tighter
       slice pitch bring the CI DAC to 13.8 fF at tt. The CDAC units are now 7.2 um (Cy unchanged,
       the trim takes up the 5% less CI gain) with the last capacitor at 6.15 um, and cdac_gain
       reads 0.047, 0.470 and 0.479 LSB at tt, ss and ff. The 0.5 fF more that ci_wake reads at ss
       costs about 0.01 LSB of the 0.03 left.
     - ``cdac`` at every corner, row cdac_gain
   * - R33
     - signoff/pending still held the redundant-step rows, which now pass, and lacked cdac_gain.
     - breaks CI
     - Brought up to date.
     - ``signoff run``
   * - R34
     - The pulse at ss ends 15.03 ns before the strobe on the reduction that keeps pulse_gen's
       couplings, against 15. The longer pulse line of ten columns loads the pulse.
     - degrades margin
     - The pulse line takes only 0.24 ns of the 1.7 ns from the last width stage to M4's gate at
       ss, so buffering it could not give the margin. The start stages went from L 2.2 um to 1.9
       um instead, which moves the pulse about 2 ns earlier and leaves its width alone. It ends
       16.6 ns before the strobe at ss, and the gap from the release is 2.7 ns (2.4 ns for the
       redundant cell) at ff.
     - ``pulse_gen`` at ss and ff, rows ci_pulse_end, ci_pulse_gap and ci_pulse_gap_redundant
   * - R35
     - The re-arm gap row measured the redundant cell fired from reset, and the arm delay's
       comment spoke of a cell fired from clear.
     - documentation
     - The row is now ci_pulse_gap_redundant, and the comment gives the delay's present purpose.
     - ``pulse_gen``
   * - R36
     - The README spoke of eight cells, and R17 said that the fix waited for its review. The plan
       still describes the re-arm, 30 slices and the 25 fF budget.
     - documentation
     - README and R17 corrected. The plan's text is not ours to change; this table and
       doc/blocks.rst describe the design as built.
     - reading
   * - R37
     - ci_sequence never fires cell p2, and the redundant cell always fires after the first
       weight-4 cell, so order and placement are not told apart.
     - degrades margin
     - ci_sequence has two more sequences at code 8, one with p2 as the first weight-4 cell and
       one with the redundant cell fired before the first, both counted in ci_redundant_step and
       ci_weight_count. With the same cells at code 8 the redundant step reads -0.37% and +0.25%
       (tt), +0.09% and +0.10% (ss), and -0.20% and +0.14% (ff) in the two orders, so the part
       that follows the order is up to 0.31% and the part that follows placement under 0.1%.
     - ``ci_sequence``, rows ci_redundant_step and ci_weight_count
   * - R38
     - The crossings were not run again after the change; before it, the redundant step missed at
       ff_1v62_70c and ff_1v98_0c.
     - threatens ci_weight_count at the crossings
     - ``make crossings`` ran on the netlists of commit 6c7674d, with every slice's own reset
       gate driver. The redundant step reads at most 0.64% and the weights at most 0.58% at the
       crossings. Only the trim step at ss misses, as at the ss corner.
     - crossings (Blocks document, Crossings)
   * - R39
     - The co-simulation control vector now uses all 32 bits that the shim reads.
     - documentation
     - Noted in the wrapper.
     - ``make rtl``

Review of the double-tail comparator, the slice reset drivers, the larger CDAC unit and the converter sessions
--------------------------------------------------------------------------------------------------------------

One reader went through the changes to the comparator, the CI cell and its drawing, the pulse
generator, the CDAC, the block benches and the converter runs, with their documents. The
comparator bench was run at ff_1v98_70c, and the same deck was run again with the first stage's
tail node, dip, the second stage's tail and the inverted strobe saved. The cdac bench was run at
tt, ss and ff on the netlists as they stand. No converter bench was run. The slice reset drivers
were found to hold the release edge, the reset level and the standby state as described, the
extraction puts 12.5 fF of the release lines on vrst as the Blocks document says, and a conversion
run's end 10.5 periods after its start leaves about 95 ns after dout is read. The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R40
     - At ff_1v98_70c and 1.45 V common mode the strobe lifts the first stage's tail node to
       2.50 V on the first strobe and to 2.18 V on later ones, against a 1.98 V supply, so the
       tail nfet carries 2.5 V from drain to source and the pair's sources sit 0.47 V above
       dip. At 1.2 V common mode the node reaches 2.26 V. At 0.6 V it falls to -0.22 V at the
       strobe's fall, which slightly forward-biases the tail's drain junction. The same edge lifts inp by
       19.6 mV at 1.45 V. The comment beside the tail gives 2.5 V at ff as the
       reason L 12 um was refused, but L 8 um reaches the same level. No row holds a voltage
       inside the comparator.
     - threatens reliability
     - Open: keep the tail node below vdd, for instance by strobing the tail through a slower,
       weaker driver or by a smaller tail gate with the slow turn-on taken from a series device,
       and add the largest voltage across a comparator device to the comparator bench at ff.
     - ``comparator`` at ff with v(tail) saved in each of the four comparators
   * - R41
     - The CDAC unit went from 7 to 7.2 um and the last capacitor to 6.1 um, 1.9 fF below one
       unit less the fixed part, with no bench run afterwards. The cdac bench now reads code
       errors of +0.208 LSB (tt), +0.632 LSB (ss) and -0.315 LSB (ff), so cdac_gain misses by
       0.13 LSB at ss. The spread from ss to ff did fall, from 1.007 to 0.947 LSB, but the last
       capacitor is about 1.1 fF too small by the 0.14 LSB a fF that the Blocks document gives
       under Capacitor DAC, so the corners are not centred as its comment says. The pending
       cdac_gain row, the README and the Capacitor DAC table still give 0.502 and 0.505
       LSB and a 5.915 um last capacitor. The Blocks document still puts ci_sequence on 820 fF
       plates, and its ci_sequence, ci_mismatch and comparator figures were made before the
       benches' lumps went to 864 fF.
     - breaks a row
     - The last capacitor is now 6.15 um, 0.6 fF below one unit less the fixed part. The cdac
       bench reads 0.047 (tt), 0.470 (ss) and 0.479 (ff) LSB, the pending row is gone and the
       Capacitor DAC table gives these figures. ci_sequence on the 864 fF lumps reads a redundant
       step of 0.52% and 0.36% and weights within 0.52% and 0.53% of their counts at tt and ff.
       The crossings were not run again.
     - ``cdac`` at tt, ss and ff, row cdac_gain
   * - R42
     - The wake bench now simulates 22.25 us and 45 us where it simulated 62 us, seven starts
       where there were six, and two power-ups where there was one. Each extra process reads and
       expands the kit's models again, about 17 s of CPU by the design notes, and four runs go at
       once where two did. The split shortens the longest run by 17 us, but it adds about 8% of
       simulated time and one more model load to a CI that already takes 370 CPU-minutes against
       200. The dc bench likewise goes from two to four sessions a corner, twelve ngspice
       processes for three corners on eight cores, where the README reports that loaded runs
       cost up to 105 s of CPU against 37 s alone.
     - worsens ci_time
     - Open. CI on the changed runs took 40.4 minutes and 313 CPU-minutes, against 48.5 and
       370, so the split costs less than the sessions and bypass save, but the budget is still
       missed. Dropping the off-and-on run's first conversion is the next step for the wake bench.
     - ``.ci/run`` CPU-minutes, ci_time (``signoff/pending``)
   * - R43
     - The design notes (Conversion runs sharing one ngspice) say the results kept in memory cost
       a few kilobytes a run. By the same notes a conversion run has about 4,700 time points, and
       a session run keeps valid, the eight dout lines and time, about 0.38 MB a run, and the
       event-driven nodes' histories besides.
     - documentation
     - The note now gives about 0.4 MB a run, counted from the time points, with the
       event-driven nodes' histories besides.
     - reading

Review of the device voltages, the plates' return and the CI time
-----------------------------------------------------------------

One reader went through the landed converter (netlists, RTL, benches and a clean clone's CI run)
and ran the converter deck at ff_1v98_70c with the top plates, input pins and switch gates saved.
A second reader then went through the changed plan by arithmetic, without simulation (R49 to R53).
R45, R46, R48, R51 and R53 are answered by later work on the CI time and the CI DAC's area, and
stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R44
     - The logic raised track on rising edge 10 and returned upp, upn and last on the falling edge
       after it, with the switch already on. At ff_1v98_70c and -118 LSB the lifted plate pulled
       its top plate to -0.67 V (4.3 ns below -0.1 V) and the input pin to -0.19 V, and the switch
       gate sat 2.32 V above its source.
     - breaks device ratings, kicks the source by 0.7 V every sample
     - The plates return on the falling edge after edge 10 with the switch open, and track rises
       on edge 11. The ``plates`` bench reads a lowest top plate of -0.039 V (ff) and -0.057 V
       (ss), and a lowest input pin of -0.043 V and -0.004 V, at -118, -60 and +118 LSB and trim
       code 15 (``.ci/run`` on a clean clone of commit 27deea7, CI DAC extracted, the other blocks
       schematic). ``sample_switch`` returns its plates 62.5 ns before track.
     - ``plates`` at ss_1v62_0c and ff_1v98_70c, rows converter_top_plate_min,
       converter_input_pin_min, converter_switch_gate_source, converter_switch_gate_drain
   * - R45
     - dc and sine take a corner's trim from ``build/trim/``, written by whichever ran first.
     - breaks the rule that benches share no results
     - Open: each bench will run its own, cheaper trim.
     - ``signoff/pending`` (shared_trim)
   * - R46
     - CI took 45 min 57 s and 339 CPU-minutes on 8 cores, with about 30 ngspice processes at once.
     - threatens every landing
     - Open: fewer processes than cores, a shorter wake and a cheaper conversion run.
     - ``signoff/pending`` (ci_time)
   * - R47
     - The comparator's first-stage tail node rose to 2.50 V at ff_1v98_70c and 1.45 V common mode
       and fell to -0.22 V at 0.6 V. No bench printed any device voltage.
     - breaks device ratings
     - The long tail device now has its gate on vdd below a minimum strobe switch, so its channel
       never forms or collapses on an edge, and the first stage's drains precharge on a delayed
       strobe. The tail node stays between -0.04 and 1.35 V (``comparator`` bench in the same CI
       run, schematic). Every block bench now prints its
       own transistors' largest gate-source, gate-drain and drain-source voltage and junction
       forward bias (``bazinj/stress.py``), as rows at ss_1v62_0c and ff_1v98_70c. Edge
       excursions of 0.03 to 0.1 V beyond the rails remain at ff in several blocks and are listed.
     - ``comparator`` (tail_max_v, tail_min_v), rows BENCH_device_vgs, _vgd, _vds and
       _forward_bias on every block bench
   * - R48
     - The drawn CI DAC covers 82,312 um2, about 60% of it resistor.
     - the design's purpose lost on area
     - Open until the specification is built: the trim string and boost from a few short units.
     - ``signoff/pending`` (ci_dac_area)
   * - R49
     - With the plates returned before tracking, a top plate comes back to its old sample, and a
       pin that rose 1.07 V between samples put the bootstrapped gate 2.35 V (tt) and 2.49 V (ff)
       above the top plate at the track edge.
     - breaks device ratings in normal operation
     - The switch turns on in two steps. A plain switch, whose gate never exceeds vdd, connects
       the top plate for the first 12 ns (ff) to 23 ns (ss) of tracking, and the bootstrap then
       connects. The last CDAC capacitor went from 6.15 to 6.135 um for the 0.3 fF it adds.
       ``sample_switch`` steps a pin by 1.2 V between samples and reads the gate against both top
       plates. The converter's first track edge after a wake, with both plates at 0 V, is the
       same case and is held by ``plates``.
     - ``sample_switch`` rows sample_switch_gate_top and sample_switch_gate_source, ``plates`` row
       converter_switch_gate_drain, at ss_1v62_0c and ff_1v98_70c
   * - R50
     - A start earlier than the logic's reset release is lost, and the plan promised to hold any
       start before ready.
     - the first-conversion row for an early start
     - The pin table states that start must rise 0.25 us or more after enable. In the wake bench
       the clock edge that first sees start comes 0.25 us after enable, and the start pin rises
       75 ns before that edge.
     - ``wake`` at every corner, row wake_time
   * - R51
     - A smaller vrst reservoir has a floor: arming the cells couples about 10.7 fC onto vrst, 1%
       of its swing at code 0 below about 2.5 pF.
     - threatens the redundant step if the reservoir is cut for a faster wake
     - The reservoir stays at 3 pF or more, and a faster wake comes from the boost, in the work on
       the CI time.
     - ``ci_sequence`` redundant step and weights at codes 0, 8 and 15
   * - R52
     - A device-voltage rule held to each corner's own supply failed the switch's discharge cascode
       at ss (1.91 V against 1.62 V) and passed it at ff.
     - a rule that passes where it is printed and fails where it is not
     - The limit is 1.98 V at every corner, and each block bench prints it at ss_1v62_0c and
       ff_1v98_70c.
     - the device-voltage rows
   * - R53
     - The CPU budget is not reached by a shorter wake and fewer processes alone: about 220
       conversion runs and 8,600 s of block benches.
     - threatens the CPU budget
     - Open: a cheaper conversion run, fewer trim runs, shorter wake and ci_sequence runs, with the
       CPU of each bench written down first.
     - ``signoff/pending`` (ci_time)

Review of the SAR logic's clocking
----------------------------------

The power bench's first run with the logic as kit cells gave R54. One reader who had no part in the
rework then went through the reworked RTL, its clock gate cells and the clock and start receivers
against the specification and the previous RTL, with Icarus runs of the RTL and of the gate
netlist and OpenSTA at the kit's Liberty corners, and no transistor runs (R55, R56).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R54
     - The power bench co-simulated the SAR logic, which draws nothing; as kit cells after a first
       rework, the macro read 7.22 uW.
     - breaks active_power
     - Logic as kit cells in the bench; clocking cut; 4.79 uW, open.
     - ``power`` (pending)
   * - R55
     - Idle, start falls within about 0.1 ns of a rising clk edge: the pulse it launches is cut,
       the stop flag misses the launch, and one conversion spreads over later starts.
     - breaks the circuit for a start not synchronous to clk
     - The pin table asks for a start synchronous to clk, with setup and hold about that edge,
       which a flip-flop on clk meets. Open: a stop flag that the launch itself clears.
     - ``signoff/pending`` (start_async)
   * - R56
     - An Icarus bench that holds rstn low from time 0, with no edge, leaves 39 outputs unknown:
       the gated registers see no clock during reset.
     - breaks logic_reset with such a bench
     - The reset test is to apply rstn from X, which Icarus takes as an edge; the RTL says so.
     - row logic_reset (pending)
