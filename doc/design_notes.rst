Design notes
============

Each failure met in the design, with its cause and the fix that went in. Figures
come from schematic simulation with estimated wire loads.

Charge-injection DAC
--------------------

Arm delay overlapping the pulse
   The release delay of a CI cell was 4.3 ns at tt and 7.1 ns at ss, so at ss the cell was still
   on vrst when the pulse arrived. The delay stages had L of 2 um. They now have L of 1 um, which
   gives 1.5 ns at tt and 2.3 ns at ss.

Pulse start too early at ff
   Measured from the buffered fire on a loaded line, the pulse started under 3 ns after fire at
   ff. The start stages were lengthened from L 1.7 um to 2.2 um, which gives 3.9 ns at ff.

Pulse too short
   The first pulse generator gave 7.5 to 15 ns. The width stages went from L 2 um to 2.8 um, which
   gives 15.6 ns at ff to 32 ns at ss.

Binary Cy areas do not give binary charge
   With one M4 size in every cell, a larger Cy ends lower on M4's subthreshold tail, and the fixed
   switch charge on vy weighs more in a small cell. Cy was tuned per weight at tt, and the ratios
   still moved with the corner, by +7% (weight 1 against weight 8 over 8) at ss and -5% at ff.
   Every weight is now w identical unit slices (M4 W 1 um, L 4 um, its own Cy, switches and gate
   driver on vref) behind one control, so the ratios are counts.

Single CI steps read 2 to 5% off with trapezoidal integration
   Trapezoidal integration rang on the fast reset and gate edges, and the ``ci_sequence`` bench
   read single steps 2 to 5% off at its 0.5 ns step. At a 0.2 ns step the old redundant-step error
   at ss fell from -1.85% to +0.1%. The CI block benches integrate with gear, which agrees with a
   trapezoidal run at a 0.1 ns step to about 0.3%. The converter runs keep trapezoidal integration
   for their CPU time (gear cost 45% more on a conversion run).

CI steps measured over the wrong window
   Each step was read from just before its fire to just before the next strobe, which left the
   clear of the re-armed weight-4 cell out of one window and put its reset into another. The steps
   are now read from strobe to strobe, as the comparator sees them. That alone took weights 2 and
   1 at ff from 1.44% and 1.73% to within 1% of their counts.

Redundant step off the first weight-4 step
   The redundant step used to re-arm the weight-4 cell that fired after d5. That cell was
   cleared to vss and reset to vrst on the rising edge before the sixth step, then fired again.
   On the reduced extraction the step read 1.05% (tt), 0.85% (ss) and 1.85% (ff) off the first
   weight-4 step, against 1%. Two effects caused it. First, the charge that M4 holds at its drain
   with its gate at 0 V depends on vy: per slice at ff it is -185 aC with vy at 0, -71 aC at
   0.115 V (code 8) and -2.5 aC where vy stops. So clearing and resetting the re-armed cell left
   4 (Qd(vrst) - Qd(stop)) on its top plate, 0.65 fC at ff and code 15. Second, resetting its
   four slices from vss drew vrst down by 2.6 mV at tt and code 0, so the cell started from a
   lower vy. A 6 pF and a 12 pF vrst reservoir and a longer arm delay did not bring it within 1%.
   Each side now has a fifth cell of four slices that only the redundant step fires, so every
   cell fires at most once a conversion from its settled reset state, and vrst sees no reset
   until the conversion ends. ``ci_sequence`` read 0.24% (tt), 0.32% (ss) and 0.39% (ff) on the
   reduction that grounded vrst's couplings, and 0.71%, 0.18% and 0.62% in the CI run of commit
   07b8334 on the reduction that keeps them. The extra slices add 2.9 fF to each top plate (13.9 fF at tt,
   ``ci_wake``), so the last CDAC capacitor went from 6.03 to 5.91 um.

Weight 1 over its count at tt and ff
   On the reduction that grounded vrst's couplings the weight-1 step read 1.22% over its count at
   ff and code 0 (``ci_sequence``), against 1%, and the other weights stayed within 0.4%. In the CI
   run of commit 07b8334, on the reduction that keeps those couplings, it read 1.24% (tt) and
   2.29% (ff). Two causes added up. Each rst line fell by vdd as its cell armed and pulled vrst
   down through 0.8 fF a slice of wiring (36 fF in all), so the later steps grew. And the reset
   line of the weight-1 cell carried one switch and 26 fF, against 48 to 63 fF for the weight-4
   and weight-8 cells, so its reset switch turned off fastest and left the most channel charge on
   vy. Each control now drives a release line, and every slice has its own reset gate driver on
   vref, so each reset switch turns off on the same edge whatever the weight. In the drawing vrst
   runs in the slice channels on a track between those of vss and vref, and steps away from the
   release column of the next slice. The release lines couple 12.5 fF in all onto vrst, and rise
   as their cells arm. ``ci_sequence`` reads every weight within 0.52% (tt), 0.44% (ss) and 0.49%
   (ff) of its count.

Reset gate drivers widening the slice
   The first drawing of the slice put its reset gate driver right of the switch row, which made
   each slice 2 um wider. The top-plate lines grew by 18 um a side and the CI DAC's load on each
   top plate from 13.9 to 15.2 fF (``ci_wake``). The driver now stands beside M4, where the slice
   had room, and the slices sit at a pitch of 4.3 um against 4.6 um before.

CDAC code error at ss and ff with the larger CI DAC
   With the CI DAC's 13.9 fF on each top plate the fixed part is 28.0 fF, and the ``cdac`` bench
   reads 0.053 (tt), 0.507 (ss) and 0.504 (ff) LSB against 0.5 with the last capacitor
   resized. The fixed part does not follow the MIM corner, and each fF of it widens the spread
   between ss and ff by about 0.017 LSB. Most of the CI DAC's load is its M4 drains: 0.44 fF a
   slice at tt, of which 0.13 fF is the junction and the rest the gate overlap, so 8.4 fF for the
   19 slices of a side whatever the drawing. A met2 top-plate line 0.14 um wide, and slices at a
   pitch of 4.3 um against 4.6 um, took the wiring on each line to 4.9 fF, and top-plate lines on
   met3 or met4 added 1.1 and 1.5 fF for their via stacks at every drain. With the CI DAC at 13.8
   fF (tt) and the last capacitor at 5.915 um the bench reads 0.050 (tt), 0.502 (ss) and 0.505
   (ff) LSB, and no centring of the last capacitor brings both corners under 0.5. The CDAC unit is
   now 7.2 um (108.0 fF at tt) instead of 7 um, so the fixed part is 3.2% of the array instead of
   3.4%, and the last capacitor is 6.15 um. The bench then reads 0.047 (tt), 0.470 (ss) and 0.479
   (ff) LSB. A last capacitor of 6.1 um gave 0.21, 0.63 and 0.32, so each 0.05 um of it moves ss
   and ff by about 0.16 LSB apart. The CI DAC's slices keep their Cy, so code 8 gives about 5%
   less of an LSB than before, and the trim takes it up.

Trim steps that do not quite follow the overdrive (open)
   The string hangs from a replica of M4 with its gate on vref, so its taps are fractions of the
   level where vy stops. A DC replica cannot see that vy stops on a subthreshold tail set by the
   pulse width (15.9 ns at ff against 33 ns at ss), so the step per code still moves with the
   corner: 3.25 to 3.43% at tt, 3.02 to 3.10% at ss and 3.48 to 3.87% at ff, against 3.0 to 3.67%.
   A 4-unit replica with 22 units above tap 16 gave 3.8 to 4.9%, a 16-unit replica did not move
   the spread between corners, and 30 units above tap 16 centred it.

vrst settles slowly after a trim change or a wake
   The string impedance and the 6.5 pF on vrst give a time constant of about 2.5 us at code 0, so
   on its own vrst would need about 15 us after enable to settle to 0.1%, and the first conversion
   after a wake saw a vrst still rising. A boost divider of ten parallel copies of each string
   segment now drives vrst until ready. With the boost ending 3.0 us after enable the worst vrst
   error over the first conversion was 0.49 mV at ss on the schematic (4.2 mV with 2.0 us), but
   1.67 mV on the drawn block's extraction. Ready now comes 27 clock periods after the logic's
   reset releases, 3.5 us after enable.

Pulse too long on the drawn block
   On the extraction the pulse lasted 47.7 ns at ss and 21.7 ns at ff, against 33.0 and 15.9 ns
   on the schematic, and ended only 1.3 ns before the next strobe at ss. Each node of the
   long-channel delay line carries 4 to 6 fF of wire, which is as much as the gates themselves.
   The width stages went from L 2.8 um to 2.2 um, which gives 32.5 ns at ss (16.6 ns before the
   strobe) and 14.4 ns at ff on the extraction.

Pulse end close to the strobe at ss
   On the reduction that keeps the pulse generator's couplings the pulse at ss ended 15.03 ns
   before the next strobe, against 15. Buffering the pulse line on each side would not have given
   the margin, because the line is not where the time goes. At ss a weight-1 slice's M4 gate falls
   1.7 ns after the last width stage (0.24 ns of it on the pulse line), while the start delay takes
   12.1 ns and the width delay 33.3 ns. The start stages went from L 2.2 um to 1.9 um, which moves
   the whole pulse about 2 ns earlier at ss and leaves its width alone. It now ends 16.6 ns before
   the strobe at ss, and reaches M4 2.7 ns (2.4 ns at the redundant cell's drive line) after the
   release at ff.

Conversion runs too slow on Magic's extraction
   Magic's extraction of the CI DAC holds about 4,100 capacitors, 3,800 of them couplings between
   control nets, and a conversion run on it cost more than twice the CPU of the schematic. The
   runs now take it through ``bazinj/extraction.py``, which keeps the couplings onto the top plates
   and splits every other coupling to ground at both of its ends, so each net keeps its
   capacitance. A run on the reduction costs about 6% more than on the schematic. On the reduced
   extraction the unit CI step at trim code 8 is 1.125 LSB at tt against 0.995 on the schematic,
   which the trim takes up, and the CI logic and pulse_gen draw 0.86 uW against 0.48.

Small cells short of charge on the first drawing
   On the first drawing the weight-4, 2 and 1 cells gave about 70% of their charge at ss. Long
   tracks put 130 to 230 fF on the pulse and control lines and doubled pulse_gen's start delay.
   Keeping each gate's transistors together, pairing the controls over the slice rows and routing
   the slice lines beside the rows brought the pulse line to about 47 fF.

lvtn within 0.18 um of the switch gates
   Each slice's lvtn ran 0.18 um past M4's diffusion, to 0.12 um from the gates of the switch row
   above it, against lvtn.3a's 0.18 um (SkyWater SKY130 periphery rules, section lvtn). The
   kit's KLayout deck checks lvtn for width, space and grid only, and signoff's DRC passed it. The
   lvtn now ends 0.18 um short of those gates, which still covers the diffusion by 0.12 um and
   M4's gate by 0.405 um; Magic's extraction of the block is unchanged, line for line. The
   project's own deck, ``layout/kit_rules.drc``, checks lvtn.3a and lvtn.4b in ``make test``.

Delay stages past the rails (open)
   The device-voltage rows found the CI DAC's long-channel delay inverters driving their own
   outputs past the rails. When fire rises, the L 1.9 um stage of the pulse generator's start delay
   loses its nfet channel and forms its pfet channel within the input edge, and both charges leave
   the small output node xpulse_s2, which falls to -0.50 V at ff_1v98_70c and -0.40 V at
   ss_1v62_0c. The next stage then sees 2.48 V (ff) and 2.02 V (ss), and the node's junction is
   forward biased by as much. The boost delay's L 1 um stages do the same in a milder form (2.12 V
   at ff). The fix is delay stages whose long devices keep a static gate (current-starved
   inverters) or an RC delay, as the sampling switch's bootstrap delay now is, and the drawing
   follows. Figures from ``signoff sim signoff/bazinj.toml BENCH --corner CORNER`` on the reduced
   extraction, listed in ``signoff/pending``.

Sampling switch and CDAC
------------------------

Cascode over-stress at the hold edge
   The cascode of the boot discharge path saw 1.99 V across it at ss for a moment when hold rose,
   because its tail fell faster than its gate. The cascode is now twice the width of the discharge
   device, which brings the peak to 1.91 V. Narrowing the discharge device instead doubled the
   gain error at ff.

Leakage of standard-threshold PMOS
   A minimum pfet_01v8 leaks 0.9 nA at 1.2 V at ff and 70 C, and a 10 um one 243 nA. Every PMOS in
   the sampling switch, the CDAC drivers, the comparator and the power switch is hvt (4.5 pA for a
   minimum device).

Bootstrapped gate far above a top plate on its old sample
   With the bottom plates returned before track, a top plate comes back to its last sample, and the
   gate, bootstrapped at once to the pin plus about 0.93 vdd, stood up to 2.57 V above it at ff when
   the pin had risen from 0 to 1.2 V between samples (2.42 V at tt, 2.26 V at ss). The bench had
   measured the gate only against the pin. A plain switch with its gate at vdd now connects the top
   plate first, and the bootstrap connects 12 to 23 ns later, which keeps the gate within 1.89 V of
   the top plate. The bench measures the gate against both top plates. A first delay of 8 ns at ff
   (a 6 x 6 um MIM) was enough for the bench's step but not for the converter's first track edge
   after a wake, where both top plates start from 0 V. The plain switch, whose overdrive is small
   near 1 V, had lifted the top plate only to 1.0 V when the gate rose to 2.97 V (2.016 V across
   the switch). A 7.5 x 7.5 um MIM gives 1.88 V there (the ``plates`` bench).

Held errors that moved with the integration method
   At the default tolerance the ``sample_switch`` bench gave a gain error of +0.019 LSB at ff with
   trapezoidal integration and -0.146 LSB with gear, and the bootstrapped gate rang by up to 0.1 V
   after each kick. At reltol 1e-5 both methods give -0.103 LSB, as do reltol 1e-6 and a 0.2 ns
   step, so the bench runs at 1e-5. At the default tolerance the discharge tail also appeared to
   charge up to 3 V during track, which the converged run does not show (1.9 V at most).

Bottom node of the boot capacitor below vss at the kick
   At the kick, pgate and the rising gate draw their charge through the bottom node while it
   floats, which took it to -0.37 V at ss and forward biased its junctions. A device on clockb now
   holds it on vss until about 0.5 ns after the kick, and it stays above -0.15 V.

Early bootstrap through the cascode
   A pfet that held the discharge tail on vdd during track pulled the floating gate up through the
   cascode within 1 ns of the track edge, and the pgate follower then bootstrapped the gate before
   the plain switch had done its work. The tail is left floating, as before, and a pull-down on early
   holds the gate low through the window.

Turn-on delay from a long pfet
   A long pfet charging the delay node gave 8 ns at ff and 27 ns at ss, and the charge of its large
   gate pulled the node 0.11 V below vss at each track edge, 2.09 V across the device. An RC of
   four res_high_po units and a MIM gives 12 to 23 ns, and the switch in front of it is minimum size.
   In the same way the first clockb, slowed by a long pfet, was pulled 0.4 to 0.5 V past the rails by
   its gate charge and by the bottom nodes under xrest. It is now a plain inverter loaded by a MIM.

Comparator and power switch
---------------------------

Comparator remembering its last decision
   A NAND set-reset latch straight on the StrongARM outputs loaded them unequally by its state. A
   4.7 mV input then went the wrong way after an opposite 100 mV decision (6 of 16 at tt). Each
   output now drives its own inverter, and the inverters set the output latch, so both nodes see the
   same load.

Comparator offset above the estimate
   With the input pair at W 4 um, L 0.5 um the kit's mismatch model gave 8.1 mV sigma over 20
   draws, against 5.5 mV from a Pelgrom estimate. The pair is now W 8 um, which gives 5.5 mV.

Header inrush
   The first header-gate driver switched the 200 um header in under 1 ns and drew 28 mA. Its
   pull-down is now W 0.42 um, L 2 um, which limits the inrush to about 5 mA at ff.

Reset node pulled below ground in standby
   The ``power_switch`` bench read 2.94 V from gate to drain on the upper pull-up of the rstn NOR
   at ff_1v98_70c, 6.8 us into the 20 us off period (2.18 V at ss_1v62_0c). When enable falls,
   rstn is pulled low while the lower pull-up, whose gate is late, is still on, so the node between
   the two pull-ups follows rstn down to about 0.76 V and is left floating once late rises. Its
   junctions sat in the vddl well, so as vddl collapsed from 1.98 V the node was carried down to
   -0.96 V, under a gate held at vdd. The detector's pull-up had the same kind of fault in a milder
   form: late lagged the collapsing well by 0.28 V at ss. The three pfets that are sourced from
   vddl now sit in the always-on vdd well. The worst gate-drain voltage of the upper pull-up is
   1.985 V at ff, and the node stays between 0 and 0.76 V. Swapping the two pull-ups kept the vddl
   well and the standby current, but the rise of late then lifted the floating node 0.1 V above
   vddl, which put 2.08 V across the lower pull-up. The vdd well costs 17 pA of standby at ff
   (0.419 nA against 0.402 nA). Figures from ``signoff sim signoff/bazinj.toml power_switch``,
   schematic.

Power switch gates above the supply at ff (open)
   At ff_1v98_70c the supply is the 1.98 V limit, so any gate that rises above vdd over a
   grounded source is over it. Every rising enable lifts the header gate (off) 31 mV above vdd in
   the ``power_switch`` bench, or 40 mV with the time step held to 10 ps. The driver's pfet and the
   long pull-down couple enable's 150 ps edge into off while the pull-down is still too weak to
   take the charge away. The other edges of enable lift or drop off, iso and rstn by 3 to 13 mV. A
   50 kohm resistor in series with the driver's gates left 14.5 mV and slowed vddl_ready from 7.4
   to 8.2 ns, and a driver pfet of W 1 um or 0.42 um left 22 or 18 mV, because the long
   pull-down's own gate charge then dominates. None of these went in.
   Enable itself comes from the bench's kit buffer. At the bench's 0.2 ns step a rising edge
   shows one point at 2.11 V (0.13 V above vdd), which is a trapezoidal-integration artefact: with
   the step held to 10 ps the same edge stays at or below 1.98 V. The buffer's output stage does
   kick enable 22 mV above vdd at the start of each falling edge and 8 mV below ground at the
   start of each rising edge, which the block's input gates see in full. The 10 ps figures come
   from a copy of the bench deck with a short enable sequence, schematic.

Converter
---------

Co-simulation outputs above bit 31
   With one 36-bit output vector, the controls came out wrong. ngspice's Verilator shim tests each
   output bit with a shift of an int, so bit 35 read bit 3. The wrapper now has two output
   vectors of at most 32 bits, and the Makefile checks their order in the generated header.

Standby current of 40 uA
   The first standby deck held enable low from the start. The comparator's latch then sat at the
   metastable point of the operating point, both outputs at 0.87 V, and drew crowbar current,
   because nothing ever strobed it. Real noise would resolve it at once. The standby deck now
   converts once and drops enable, as at the end of a radio burst, and reads 3.7 nA at
   ff_1v98_70c. A clamp on the latch output was tried first and only fought the latch (75 uA).

Comparator kick read as an offset and a gain error
   At ss the redundant step after d6 went the wrong way, and at tt the DC codes read about 1 LSB
   low for negative inputs and 1 LSB high for positive ones (2 LSB at worst). The comparator
   decided within 0.3 ns of the strobe, while its input pair kicked both top plates by about 25 mV
   of common mode. The CDAC plates lifted to vref hung on hvt pfets that were much weaker than the
   nfets holding the grounded plates, so the side with more lifted plates dropped further, and the
   kick read as 3 to 4 LSB (ss) or 1.4 LSB (tt) of offset toward the other side. That side follows
   the sign of the input, so the offset showed as gain. The first cut widened the plate drivers 24
   times, which left about 0.5 LSB. The cause was removed later (next note).

Comparator threshold moving with the lifted plates
   The ``kick`` bench finds the comparator's threshold on the real CDAC and drivers in each of the
   eight plate states of the CI strobes. With the 24-times drivers the thresholds spread over 0.89
   LSB (tt), 0.97 (ss) and 0.81 (ff), which is DNL at every CDAC segment boundary that the trim
   cannot remove. The fast tail (W 1 um, L 0.15 um) pulled about 25 mV of the pair's gate charge
   onto both plates within 0.3 ns, and a lifted plate gave way about 2.8 times more than a grounded
   one even at a 3 to 1 driver ratio. The tail is now W 0.42 um, L 4 um, so the pair turns on slowly
   and moves little charge before the decision (17 times less spread), and the plate drivers have
   their pfet 8.4 times their nfet, which makes a lifted and a grounded plate equally stiff. The
   spread is now 0.008 to 0.010 LSB at the three corners. The drivers keep half their former pfet
   width, because a quarter gave 0.058 LSB and the old ratio at a quarter width 0.21 LSB. The
   decision now takes up to 24 ns at ss, against 40 ns.

Comparator decisions that depended on the time step
   At the default tolerance the ``comparator`` bench reported 4 wrong 0.5 LSB decisions at tt and ff,
   and the first kick runs showed a 0.1 LSB memory of the last decision. Both moved with the time
   step, and both were gone with a 20 ps step or reltol 1e-5. The comparator, kick and offset
   benches run at reltol 1e-5.

Last capacitor sized for an estimate
   The last capacitor was one unit less an estimated 19 fF. The ``plate_load`` bench measures the
   comparator and the held sampling switch at 10.1 fF on each top plate over a conversion (9.2 fF
   with the comparator not clocked, so the bench strobes it). With 10 fF for the CI DAC and 4 fF of
   wiring the fixed part is 24.1 fF a side, and one unit less it is 78.1 fF, which gave -0.53 LSB
   at ff. The capacitor is 0.7 fF smaller (6.07 x 6.07 um), which puts ss and ff at +0.44 and -0.43
   LSB. The margin on cdac_gain is thin: each fF more on a top plate moves the code at +-1.08 V by
   about 0.14 LSB, so the capacitor is resized whenever the CI DAC's extracted capacitance changes.

Comparator offset moving with common mode at ss
   The ``comparator_offset`` bench finds the offset at 0.9 and 1.45 V common mode over 30 mismatch
   draws. The StrongARM's latch nfets turned on only once the pair's drains had fallen by about 0.8
   V. At ss_1v62_0c and 1.45 V the pair's source sits near 0.8 V, so by then the pair was in triode,
   its drains were shorted together through its source, and it gained less than 2. The latch's
   mismatch then showed at the input: 17.4 mV sigma in the first cut. A tail of L 2 um gave 11.9 mV
   (change between the common modes 10.1 mV), latch nfets of 4 x 0.5 um 8.5 mV (7.1), and the tail
   of L 4 um 7.7 mV (6.3), against 0.94 mV for the change (0.1 LSB, the threshold shift that the
   error model allows between d1 and the CI decisions). Over 20 draws of the same deck, lvt latch
   nfets gave a change of 2.1 mV, and a standard-threshold pair, whose source sits about 0.2 V
   lower, gave 0.59 mV but took 52 ns to decide at 0.6 V against 40. The comparator is now a
   double-tail one. Its second stage is a pfet latch with its lvt input pair on the first stage's
   drains, so it senses them within about 0.5 V of vdd and decides while the first pair is still
   saturated, where it gains about 12. With the tail still at L 4 um the change read 0.37 mV sigma
   at ss, 0.08 mV at tt and 0.24 mV at ff. Second-stage input pfets of W 1 um, L 0.35 um gave 1.05
   mV over 20 draws, and W 4 um, L 0.5 um 0.33 mV at 35% more energy a strobe, so they are W 2 um,
   L 0.35 um.

Comparator offset moving with common mode at the sf corner
   The kit's sf corner (slow nfets, fast pfets) is not one of the specification's, but at 1.62 V
   and 0 C the double-tail comparator with the tail at L 4 um read an offset change of 1.44 mV over
   20 draws. It fell as the first stage was slowed, and rose when the second stage was made either
   faster or slower. The tail is now L 8 um (0.78 mV at sf, and 0.15, 0.09 and 0.43 mV at ss, tt
   and ff over 30 draws). A tail of L 12 um on the strobe gave 0.53 mV at sf but 0.82 mV at ff,
   because the strobe, through the tail's gate, lifted the pair's source to 2.5 V there. A small
   strobe switch below a device of L 12 um with its gate on vdd gave 0.61 mV at sf and 0.13 mV at
   ff, but put 0.3 fF more on each top plate, because the long device's gate then loads the pair's
   source. The same switch above the long device gave 0.61 mV at ff, and 10 fF more on each of the
   first stage's drains gave 0.42 mV at sf at a quarter more energy a strobe.

Comparator tail node above the supply
   The double-tail comparator's first stage had a tail of L 8 um with its gate on the strobe. At
   ff_1v98_70c and 1.45 V common mode the tail node rose to 2.50 V on the first strobe and 2.18 V
   on later ones, so the tail carried 2.5 V from drain to source against 1.98 V, and at 0.6 V common
   mode the node fell to -0.22 V on the strobe's fall. The channel of the long device forms on
   every rising edge, and in the kit's quasi-static model about 40% of its charge is drawn from the
   drain. The tail node is small and the weak tail could not discharge it as fast, and the
   returning charge pushed it below vss on the fall.
   Three other cures failed. A short strobe switch below the long device, whose gate was on vdd,
   still lifted the tail to 2.32 V at ff, because the long channel then formed as the switch pulled
   its source down. Splitting the long device into four of L 2 um moved the charge onto the small
   nodes between them, which reached 3.6 to 4.2 V. A weak inverter on the long gate (pfet of L 2
   to 6 um) left the gate node itself up to 0.8 V outside the rails and slowed the decision at
   0.6 V to 13 to 22 ns at ff.
   The long device now stays on with its gate on vdd and its source on vss, so its channel never
   forms or collapses, and a minimum switch between it and the tail takes the strobe. The tail
   then falls at once to about 0.9 V as it shares its charge with the long channel, and the pair
   turns on fast. Its own channel charge lifted dip and din to 2.2 V at ff, so two hold pfets keep
   them at vdd until a delayed strobe, clkd, releases them 0.25 ns (ff) to 0.8 ns (ss) after the
   strobe. The delay comes from about 10 fF of MIM on each of clkb and clkd. The ``comparator``
   bench now prints the tail node's extremes (tail_max_v and tail_min_v): 1.35 and -0.011 V at
   ff, 1.21 and -0.005 V at ss. A saved-node run of the same bench at ff_1v98_70c found no device
   of the comparator above 2.18 V between two terminals (2.50 V before), and the worst is now in
   the output latch (next note). The comparator draws 0.25 uW at tt against 0.21 uW, and decides
   0.5 LSB at 0.6 V within 10.5 ns at ss against 15.1 ns. These figures are from the schematic, by
   ``signoff sim signoff/bazinj.toml comparator --corner CORNER``, and the device voltages from
   that bench's deck rerun with every node saved.

Comparator nodes beyond the rails on the strobe edges
   The saved-node run above also showed nodes that stepped outside the rails for a fraction of a
   nanosecond on the strobe edges at ff_1v98_70c, and the worst device saw 2.18 V. Each came from
   an edge moving charge onto a node that nothing held at that moment. The causes and fixes:

   * The output latch's stack node (nandp, nandn) was left at vss with both series nfets off when an
     output flipped, and the falling gate of the lower one pulled it to -0.196 V, so Xnandna and
     Xnandnc saw 2.18 V. Swapping the series devices only moves the fault to the other order of
     events (2.17 V when the latch keeps its state), because each order leaves the node floating in
     one of the two cases. A minimum nfet follower from vdd, gated by x (y), now holds the node near
     a threshold below vdd whenever setpb (setnb) is low.
   * dip and din were charged on the strobe's fall while the second stage's tail was still on, and
     pushed its top node, sp and sn to 2.15 V through the sense pfets' gates at 0.6 V common mode
     (0.29 V of forward bias on Xtail2's drain at ss_1v62_0c). The precharge pfets now take clkd, so
     they charge dip and din only after clkb has reset the second stage, and a wider nfet in clkd's
     inverter lets clkd fall soon after clkb rises. The hold pfets merged into them (W 1.42 um).
   * The reset switches on sp and sn left those nodes 0.12 V below vss as clkb fell, while dip sat
     above vdd on the sense pfets' gates (2.13 V gate to drain). sp and sn are no longer reset. They
     fall through the latch pfets to about one threshold above vss.
   * On the strobe's fall the winning node, reset to vss, pulled the losing one 0.13 V below vss
     through the latch's gates (2.12 V on the output inverters). A minimum equalizing switch between
     x and y on clkb now shares the winner's charge with the loser.
   * The release of the x and y resets as clkb falls still pulls x and y below vss. Xclockbarn went
     from L 0.15 to 0.3 um, so clkb falls more slowly, and a minimum nfet on each of x and y with its
     gate on clkd returns them to vss once clkd rises.

   The worst device voltage, from the ``comparator`` bench's deck rerun with every node saved, went
   from 2.18 to 2.04 V at ff_1v98_70c and from 1.89 to 1.71 V at ss_1v62_0c, and the largest forward
   bias from 0.20 to 0.11 V (ff) and 0.29 to 0.07 V (ss). The ``kick`` bench's deck, rerun the same
   way over all 81 of its runs, went from 2.16 to 2.08 V at ff, and the ``comparator_offset``
   bench's deck of its first mismatch draw, over its 24 runs, from 2.16 to 2.04 V. The comparator
   now draws 0.29 uW at tt against 0.25 uW, and decides 0.5 LSB at 0.6 V within 11.2 ns at ss
   against 10.5 ns. Figures from the schematic, by ``signoff sim signoff/bazinj.toml BENCH --corner
   CORNER``.

Comparator edge excursions of 0.03 to 0.1 V (open)
   After the fixes above every comparator device stays within 1.71 V at ss_1v62_0c, but at
   ff_1v98_70c 34 of its 36 transistors still see more than 1.98 V on the ``comparator`` bench, for
   a fraction of a nanosecond each. The worst is 2.04 V there and on the ``comparator_offset``
   bench, and 2.08 V on the ``kick`` bench. Every one is an edge on a node held by a resistive
   device or by none:

   * x and y fall 0.06 V below vss as clkb releases their resets (2.04 V on the output inverters and
     the stack followers, first strobe, 1.45 V common mode). With Xclockbarn at L 0.15 um and the
     clkd nfets the worst was 2.06 V, and without the clkd nfets 2.07 V. The same nfets on the
     strobe instead of clkd gave 2.06 V, because the strobe rises while the resets are still on.
     Xclockbarn at L 0.5 um brought x and y within 2.03 V, but clkb itself then dipped 0.06 V below
     vss as the strobe fell (2.04 V on Xtail2).
   * dip and din rise 0.05 V above vdd while the pair turns on, through the precharge pfets'
     resistance, and at 0.6 V common mode to 2.09 V after clkd releases them, because the tail keeps
     falling and the pair draws its channel charge partly from its drains. The precharge gate then
     sees 2.03 V. Precharge and hold pfets of W 0.42 um each gave 2.05 V, and pfets on dip and din
     that form a channel as clkb falls (W 0.42 and 0.84 um, L 0.5 um) gave 2.04 V at 0.015 uW more
     at ff. They came too late, because the tail falls while the strobe rises, before clkb.
   * On the strobe's fall at 0.6 V common mode, dip and din fall 0.05 V below vss before clkd
     charges them, because the second stage's top node falls through the sense pfets' gates (2.03 V
     on the precharge pfets). With the precharge on clkd alone this was 2.16 V, with the faster clkd
     fall 2.11 V, and without the sp and sn resets 2.03 V.
   * On the ``kick`` bench the CDAC's plate step lifts a top plate by up to 1.15 V within 0.05 ns,
     and the pair's gate-drain capacitance lifts dip by 0.1 V against the precharge pfets (2.08 V,
     2.12 V before).
   * Static gates overshoot their rail by 10 to 50 mV as their inputs switch, which is the
     capacitance between a gate and its own drain. The strobe from the bench's kit buffer reaches
     2.005 V at ff itself, so every device with its gate on the strobe sees that much.

   The figures are from the same saved-node reruns. No cure yet keeps every node inside the rails,
   and the first three of these are the next to work on. The comparator's power (0.29 uW at tt) is
   also above its former 0.25 uW.

Bottom plates returned after the switch closed
   The first logic raised track on rising edge 10 and returned the lifted bottom plates on the
   falling edge 62.5 ns later. By then the switch was on, so the falling bottom plate pulled its top
   plate below ground faster than the switch could restore it. At ff_1v98_70c and -118 LSB the top
   plate fell to -0.67 V and the input pin to -0.19 V behind its 1 kohm source, which forward-biases
   the switch's junctions and kicks the source by 0.7 V every sample. The sampling-switch bench
   returned its plates before tracking, so it never showed this. The plates now return on the
   falling edge after edge 10 with the switch still open, and track rises on edge 11. Each top
   plate then comes back to its sampled value less the CI charge. The ``plates`` bench reads a
   lowest top plate of -0.039 V at ff_1v98_70c and -0.057 V at ss_1v62_0c at trim code 15
   (``.ci/run`` on a clean clone of commit 27deea7, CI DAC extracted, the other blocks schematic).

First code after a wake one above the settled code at trim code 0
   After the two-step switch and the comparator's tail fix, the ``wake`` bench read a first code
   of 155 against a settled 154 at ss_1v62_0c, and 156 against 155 at ff_1v98_70c, at trim code 0
   (0 before). At that code the 25.3 LSB input leaves about -0.25 LSB on the top plates at the
   ninth strobe, so the last decision sits near the comparator's threshold. The same run at ss,
   repeated with the top plates and vrst saved, gave a residue of -0.253 LSB in the first
   conversion and -0.261 LSB in the settled one, with vrst 0.3 mV apart, and read 154 for both. The
   first conversion is as settled as the later one, and the code turns on a difference of 0.01 LSB
   in a residue that sits near the threshold. wake_error still holds at 1 LSB, with no margin at these two corners.

Conversion runs too slow
   The first whole-converter run took about 2 minutes of CPU for one conversion. The print step
   of 1 ns capped the time step, the tolerance was tighter than needed, and the 41 logic output
   drivers were six-transistor kit buffers. The step is now 20 ns, the integration is
   trapezoidal at the default tolerance, and the drivers are kit inverters that the logic feeds
   with the complement. A conversion run now costs about 54 s of CPU, still above the plan's 30 s.

Short sine driven at twice full scale
   The first sine run held inputs up to 1.88 V differential, because the bench took 1.07 V as a
   peak-to-peak value and applied half of twice it to each side, so each input swung from -0.47 V
   to 1.67 V. The bench now applies the -1 dBFS differential peak of 1.07 V as 0.535 V on each
   side, and a unit test holds that amplitude.

Conversion runs on the sparse solver
   The converter runs spent 72 s of CPU on one conversion (one run alone on an idle machine), 47
   s of it loading the matrix. ngspice 45 here starts with Sparse 1.3, not KLU. With ``klu`` in
   the options a run takes 37 s and gives the same codes, and a ci_sequence run gives the same
   redundant step to the fifth digit. The comparator noise deck keeps Sparse, because KLU breaks
   ``.noise``. With every core busy, as in CI, a run still costs 97 to 105 s of CPU, because the
   runs then contend for memory, so CI's CPU did not fall (370 CPU-minutes against 339).

Converter runs at XSPICE's time-step tolerance
   A converter run spends most of its CPU on small steps. With any XSPICE device in the circuit,
   ngspice lowers trtol from 7 to 1 for the whole run, so it takes about 4,700 time points for one
   conversion, 42 to every idle clock period. ``set xtrtol=7`` halves the points and the CPU (47 s
   against 96 s a conversion with the machine loaded), but it moves the CI steps. On one
   conversion at tt the weight-8 step read 0.10 LSB (1.1%) smaller than with reltol 1e-4, where
   trtol 1 at the default reltol agreed to 0.007 LSB on every step. The dc bench at tt then gave
   gains of 1.1313 and 0.9933 at codes 8 and 4 against 1.1430 and 0.9952, and two codes moved by
   one. The runs keep trtol 1. ``xtrtol`` takes only whole numbers, so 0.25 became 0 and the run
   stopped at its first step. Device bypass (``.options bypass=1``) skips the model of a
   transistor whose terminals have not moved. It cut the matrix load from 33 s to 20 s on the same
   conversion, moved every step by 0.016 LSB or less against reltol 1e-4, and on the dc bench at tt
   gave the same trim code, the same sixteen codes and gains of 1.1453 and 0.9951. The converter
   runs use it.

Conversion runs sharing one ngspice
   Each conversion run read and expanded the kit's models again, which costs about 17 s of CPU
   before the first time point. The dc and trim runs now keep one ngspice process per worker and
   change only the input and trim sources between runs (``alter``, then ``tran`` from time 0).
   The codes, the trim's gains and the edge times are the same as those of separate runs. Clearing
   the old results with ``destroy all`` between runs also cleared the event-driven nodes, so the
   logic never started again and every later run gave no valid pulse. The results are now left in
   memory, about 0.4 MB a run by the count of time points, with the event-driven nodes' histories
   besides.

CI DAC drawn differently on each build
   Two builds of the same commit gave redundant steps of 1.02% and 1.18% at tt, because the
   drawing script placed the vertical spines of nets with equal use in the order of a Python set
   of strings, which changes with the interpreter's hash seed. The trim taps then carried 22 to 27
   fF from one build to the next. The spines are now ordered by use and then by name, and four
   hash seeds give the same geometry on every layer.

SAR logic
---------

Active power without the SAR logic (open)
   The power bench ran the SAR logic in d_cosim, which draws no supply current, so active_power
   read the analog blocks alone, 2.28 uW at tt against 4. The logic clocked all 81 of its
   flip-flops in every period of a conversion, held each CI control as a rising-edge and a
   falling-edge copy combined by XOR, and ran its start flag and clock-gate latch at 8 MHz between
   conversions. On the kit's extracted cells at tt a dfrtp_1 or dfrtn_1 draws 43 to 46 fJ a clock
   cycle with its data held and 85 fJ with it toggling, a dlxtn_1 latch 28 fJ and an inv_1 on 4 fF
   19 fJ (single-cell decks, 8 MHz, 0.3 ns edges). The power bench now runs the logic as kit cells
   (``make synth``), and three reworks followed, each keeping every output edge for edge against
   the previous RTL (random starts, resets and decisions in Icarus and Verilator):

   1. Latch clock gates on six groups of registers, the decision register dropped (the code is read
      from the CDAC and CI controls), and the correction as a six-bit increment: the macro 7.22 uW
      (``signoff sim`` of power at tt), the logic alone 4.50 uW over a period with a conversion.
   2. Each decision a pair of registers on its own falling edge, every gate an OR or an AND whose
      control comes from registers on the other edge (no latch), sel as arm XOR a copy taken on the
      next rising edge, and the decisions cleared together from edge 10: the logic alone 2.46 uW,
      0.24 uW of it between conversions.
   3. The clock receiver passing clk only while the logic asks for it, a latch that holds start as
      the rising edge samples it, a ripple edge counter, and each clock gate a cell that synthesis
      keeps apart: the logic alone with its receivers 2.25 uW and 7 nW between conversions; the
      macro 4.79 uW (the power bench in the CI run of 212b423).

   The analog blocks with the logic co-simulated draw 2.18 uW, so the macro run holds about 0.4 uW
   more than its two parts measured apart. That difference is not traced; the logic-alone deck
   drives cmp_p, clk and start from sources and loads each output with 3 fF. The wire loads come
   from the kit Liberty's fanout table at the flow's met1 and met3 capacitance, about 9,500 um of
   wire in all, where a global placement of the same netlist in OpenROAD gives 4,100 um of
   half-perimeter; the flow's routed block will replace them. The logic-alone figures come from
   decks outside the project, the macro figures from the power bench. The row stays open.

Switch gate above its top plate after the conversion (open)
   With the gated clock and start receivers, plates at ff_1v98_70c read 1.989 V from the switch
   gate to the top plate (limit 1.98; 1.868 V in the CI run before), in the +118 LSB case, as the
   bootstrap connects 13 ns after the track edge that ends the conversion: the plain switch had
   moved the top plate from 1.00 to 1.12 V of the pin's 1.15 V when the gate went to 2.98 V
   (CI run of 212b423). The same change made the bench's second and third runs in one ngspice
   session convert from a cleanly restarted co-simulation, so whether the case ran the same way
   before is not known. Cause not traced; listed in ``signoff/pending``.

Clock stopped for good in the co-simulation
   The first gated clock receiver stopped the logic's clock after reset in the timing bench, and
   the bench found no strobe. Verilator starts every register at 0 and takes no reset edge from an
   rstn that is low from time 0, and the power switch releases rstn within one clk period, so the
   flag that keeps the clock running, which reset to 1, stayed at 0. Every register now resets to
   0. The dc and sine benches then found no valid pulse in the second conversion of each ngspice
   session: at each new transient ngspice starts d_cosim's outputs low and the Verilator model
   keeps its state, so a clock enable that had been high stayed low at the receiver, and the model
   reported no change that would raise it. The logic now drives clkstop, and the receiver passes
   clk while it is low, so a restarted co-simulation always finds the clock running.

Clock gates folded into the decodes
   ABC merged the OR clock gates with the edge-count decodes, so clk reached some flip-flops
   through shared gates such as a nor3 of clk, a count bit and a decode: the same function, but
   nothing kept such a net free of glitches. Each clock gate is now a module of its own that
   synthesis keeps (read_slang --keep-hierarchy), mapped on its own and flattened afterwards.

Power bench past signoff's time-out
   signoff ends a deck after 30 minutes. The power bench with the gate netlist took 1,150 s alone
   with an earlier netlist of the third rework and 911 s in the CI run of 212b423, against 406 s
   with the logic co-simulated. The original logic, 605 kit cells, did not finish in 30 minutes
   beside two other runs, so its figure is not measured. The power bench now has 90 minutes.

Benches
-------

par() measures lost with the device voltages
   A deck that saved its devices' nodes from its control section lost every ``.meas`` on a
   ``par('...')`` expression (``no such vector as 'v(pa_00)'``). ngspice saves the nodes pa_00,
   pa_01 ... that it makes for those expressions only while no save command runs. The save list
   from ``bazinj.stress --saves`` now names them first.

Analysis run twice in batch mode
   With a ``.tran`` line and a control section that runs it, batch mode ran the analysis once more
   after the control section and printed every measure again, each ``param`` measure as failed.
   The decks end their control section with ``remcirc``, which leaves nothing to run again.

Saves lost from a sourced script and from long lists
   ``save`` commands in a script read with ``source`` saved nothing, so the script only sets
   variables and the deck's own ``save`` names them. ngspice also refuses a ``set`` or ``save`` of
   more than 1,000 words (``set: too many args``) and then saves only the deck's own nodes, which
   ci_cell's three DACs (about 1,100 device nodes) and ci_wake's six (about 2,200) exceeded. The
   list now comes in four parts of at most 900 nodes, and those two decks save all four.

Plate steps no conversion makes
   The ``plate_load`` bench moved its top plates by up to 1.4 V in 1 ns between its measurement
   windows, which put 2.19 V across the comparator's input devices at ff_1v98_70c. No conversion
   steps a plate that far that fast. The moves between windows now take 20 ns, and the row's
   figure moved from 10.54 to 10.49 fF. What remains (2.13 V on a precharge pfet) comes at the
   first strobe of a +1.08 V conversion, with the inputs at 0.06 and 1.14 V, and is listed.
