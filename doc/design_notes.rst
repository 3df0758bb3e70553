Design notes
============

Each failure met while building the first cut, with its cause and the fix that went in. Figures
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
   switch charge on vy weighs more in a small cell. Cy is tuned per weight at tt. The ratios still
   move with the corner, by +7% (weight 1 against weight 8 over 8) at ss and -5% at ff.

Redundant step short after the re-arm
   When the re-armed weight-4 cell goes back to vrst, vrst dips, and the redundant step at trim
   code 0 came out 1.07% away from the first weight-4 step. The vrst reservoir went from 4 to
   6 pF. At code 0 at ff, with the re-armed cell fired again, it is still 1.13%, and 10 pF only
   brings it to 0.90%. With trapezoidal integration, as the converter runs use, the ci_sequence
   bench reads 0.89% at tt, 1.38% at ss and 1.22% at ff. The cause is not found yet, so this stays
   open as the ci_redundant_step row.

vrst settles slowly after a trim change or a wake
   The string impedance and the 6.5 pF on vrst give a time constant of about 2.5 us at code 0, so
   vrst needs about 15 us after enable to settle to 0.1%. The macro is ready 3 us after enable,
   so the first conversion after a wake sees a vrst that is still rising. The wake bench measures
   what this does to the first code.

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

Comparator and power switch
---------------------------

Comparator remembering its last decision
   A NAND set-reset latch straight on the StrongARM outputs loaded them unequally by its state. A
   4.7 mV input then went the wrong way after an opposite 100 mV decision (6 of 16 at tt). Each
   output now drives its own inverter, and the inverters set a NOR latch, so both nodes see the
   same load.

Comparator offset above the estimate
   With the input pair at W 4 um, L 0.5 um the kit's mismatch model gave 8.1 mV sigma over 20
   draws, against 5.5 mV from a Pelgrom estimate. The pair is now W 8 um, which gives 5.5 mV.

Header inrush
   The first header-gate driver switched the 200 um header in under 1 ns and drew 28 mA. Its
   pull-down is now W 0.42 um, L 2 um, which limits the inrush to about 5 mA at ff.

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
   decides within 0.3 ns of the strobe, while its input pair kicks both top plates by about 25 mV
   of common mode. The CDAC plates lifted to vref hung on hvt pfets that were much weaker than the
   nfets holding the grounded plates, so the side with more lifted plates dropped further, and the
   kick read as 3 to 4 LSB (ss) or 1.4 LSB (tt) of offset toward the other side. That side follows
   the sign of the input, so the offset showed as gain. The plate drivers are now 24 times the
   first widths, with the pfet three times the nfet, which leaves about 0.5 LSB of kick at the
   decision. The rest comes from the comparator itself and is the next thing to remove.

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
