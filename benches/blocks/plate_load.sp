Top-plate capacitance of the comparator and the sampling switch in hold

vsupply vdd 0 {vdd}

* sampling switch held, inputs at mid-scale through 1 kohm
vinput input_source 0 0.6
rinp input_source inp 1k
rinn input_source inn 1k
vtrack track_source 0 0
rtrack track_source track_in 100
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xswitch inp inn topp topn track vdd 0 sample_switch

* comparator strobed as in a conversion, 125 ns period, high for the first half
vstrobe_bar strobe_bar 0 pulse({vdd} 0 100n 0.5n 0.5n 62n 125n)
rstrobe strobe_bar strobe_in 100
xstrobe strobe_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
cwire_clk clk 0 10f
xcomparator topp topn clk outp outn vdd 0 comparator
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_1
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* top plates forced through 100 ohm
* Every step comes 20 ns after a falling strobe, as a CDAC step would. The moves between the
* windows take 20 ns, because a 1.4 V jump in 1 ns, which no conversion makes, pushed the
* comparator's nodes 0.2 V past the rails. The charge is read over
* whole strobe periods, from 1 ns before a rising strobe to 1 ns before a later one, because the
* comparator's input draws a little charge through each period even when the plate stands still.
* topp: 10 mV steps at 0.1, 0.35, 0.6, 0.9, 1.2 and 1.45 V, then the moving side of a
* +1.08 V conversion (0.06 V, 4C, 2C and 1C steps, then the last step on both sides)
vforcep forcep 0 pwl(
+ 0n 0.1 432.5n 0.1 433.5n 0.11
+ 480n 0.11 500n 0.35 932.5n 0.35 933.5n 0.36
+ 980n 0.36 1000n 0.6 1432.5n 0.6 1433.5n 0.61
+ 1480n 0.61 1500n 0.9 1932.5n 0.9 1933.5n 0.91
+ 1980n 0.91 2000n 1.2 2432.5n 1.2 2433.5n 1.21
+ 2480n 1.21 2500n 1.45 2932.5n 1.45 2933.5n 1.46
+ 2980n 1.46 3000n 0.06 3432.5n 0.06 3433.5n 0.66 3557.5n 0.66 3558.5n 0.96
+ 3682.5n 0.96 3683.5n 1.11 3807.5n 1.11 3808.5n 1.23)
vforcen forcen 0 pwl(0 0.6 2980n 0.6 3000n 1.14 3807.5n 1.14 3808.5n 1.26)
rforcep forcep topp 100
rforcen forcen topn 100

.options reltol=1e-5
.tran 1n 3855n
.save i(vforcep)

* charge into topp over each window
.meas tran q010 integ par('-i(vforcep)') from=349n to=474n
.meas tran q035 integ par('-i(vforcep)') from=849n to=974n
.meas tran q060 integ par('-i(vforcep)') from=1349n to=1474n
.meas tran q090 integ par('-i(vforcep)') from=1849n to=1974n
.meas tran q120 integ par('-i(vforcep)') from=2349n to=2474n
.meas tran q145 integ par('-i(vforcep)') from=2849n to=2974n
.meas tran qconversion integ par('-i(vforcep)') from=3349n to=3724n
.meas tran qlast integ par('-i(vforcep)') from=3724n to=3849n

* capacitance of each window
.meas tran plate_c010_ff param='q010 / 0.01 * 1e15'
.meas tran plate_c035_ff param='q035 / 0.01 * 1e15'
.meas tran plate_c060_ff param='q060 / 0.01 * 1e15'
.meas tran plate_c090_ff param='q090 / 0.01 * 1e15'
.meas tran plate_c120_ff param='q120 / 0.01 * 1e15'
.meas tran plate_c145_ff param='q145 / 0.01 * 1e15'
.meas tran plate_conversion_ff param='qconversion / 1.05 * 1e15'
.meas tran plate_last_ff param='qlast / 0.12 * 1e15'

* device voltages, read by bazinj.stress after the run
* The analysis runs here so that the block's device nodes can be saved and written. The save
* command also drops ngspice's own saves of par() nodes, so the list names them too, and remcirc
* keeps batch mode from running the analysis a second time.
.control
shell python3 $ROOT/bazinj/stress.py --saves --instance xswitch --instance xcomparator
source stress_saves.sp
save $stress_nodes
run
write stress.raw
remcirc
.endc

.end
