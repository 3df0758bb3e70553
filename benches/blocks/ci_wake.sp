* ci_dac wake: vrst at ready against its settled level at trim codes 0, 8 and 15, and the idle top-plate capacitance

* Gear integration, because trapezoidal rings on the fast control edges.
.option method=gear

.param t_boost_on=240n
.param t_ready=3600n

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p

* static levels
vhi_src hi_src 0 {vdd}
xbhi hi_src 0 0 vdd_drv vdd_drv hi sky130_fd_sc_hd__buf_2
vlo_src lo_src 0 0
xblo lo_src 0 0 vdd_drv vdd_drv lo sky130_fd_sc_hd__buf_2

* wake
* The logic's reset releases 80 to 140 ns after enable, and boost is taken to
* rise at the late end. ready is when boost falls.
ven en_src 0 pwl(0 0 100n 0 100.5n {vdd})
xben en_src 0 0 vdd_drv vdd_drv en sky130_fd_sc_hd__buf_2
vboost boost_src 0 pwl(0 0 {t_boost_on} 0 {t_boost_on+0.5n} {vdd} {t_ready} {vdd} {t_ready+0.5n} 0)
xbboost boost_src 0 0 vdd_drv vdd_drv boost sky130_fd_sc_hd__buf_2

* top plates held near the start of the CI steps
vtop top 0 1.25

* waking DACs at codes 0, 8 and 15
xw0 top top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo boost en lo lo lo lo vref vdd 0 ci_dac
xw8 top top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo boost en hi lo lo lo vref vdd 0 ci_dac
xw15 top top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo boost en hi hi hi hi vref vdd 0 ci_dac

* settled DACs at the same codes
* Enabled from the operating point on, so their vrst is the settled level.
xs0 top top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo vref vdd 0 ci_dac
xs8 topc top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi lo lo lo vref vdd 0 ci_dac
xs15 top top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi vref vdd 0 ci_dac

* idle top-plate capacitance of one DAC
* A 10 mV step on one settled DAC's topp, read as the charge it draws.
vtopc topc 0 pwl(0 1.25 5000n 1.25 5010n 1.26)

.save v(xw0.vrst) v(xw8.vrst) v(xw15.vrst) v(xs0.vrst) v(xs8.vrst) v(xs15.vrst) i(vtopc)
.tran 1n 5300n 0 5n

* vrst error over the first conversion after ready
.meas tran err0_hi max par('v(xw0.vrst)-v(xs0.vrst)') from={t_ready+125n} to={t_ready+1250n}
.meas tran err0_lo min par('v(xw0.vrst)-v(xs0.vrst)') from={t_ready+125n} to={t_ready+1250n}
.meas tran err8_hi max par('v(xw8.vrst)-v(xs8.vrst)') from={t_ready+125n} to={t_ready+1250n}
.meas tran err8_lo min par('v(xw8.vrst)-v(xs8.vrst)') from={t_ready+125n} to={t_ready+1250n}
.meas tran err15_hi max par('v(xw15.vrst)-v(xs15.vrst)') from={t_ready+125n} to={t_ready+1250n}
.meas tran err15_lo min par('v(xw15.vrst)-v(xs15.vrst)') from={t_ready+125n} to={t_ready+1250n}
.meas tran vrst0_settled find v(xs0.vrst) at=100n
.meas tran vrst8_settled find v(xs8.vrst) at=100n
.meas tran vrst15_settled find v(xs15.vrst) at=100n
.meas tran vrst0_error_mv param='1e3*max(abs(err0_hi),abs(err0_lo))'
.meas tran vrst8_error_mv param='1e3*max(abs(err8_hi),abs(err8_lo))'
.meas tran vrst15_error_mv param='1e3*max(abs(err15_hi),abs(err15_lo))'
.meas tran vrst_error_mv param='max(max(vrst0_error_mv,vrst8_error_mv),vrst15_error_mv)'
.meas tran boost_time_ns param='(t_ready-100n)*1e9'

.meas tran q_topc integ i(vtopc) from=4990n to=5200n
.meas tran topp_cap_ff param='-q_topc/0.01*1e15'

* device voltages, read by bazinj.stress after the run
* The analysis runs here so that the block's device nodes can be saved and written. The save
* command also drops ngspice's own saves of par() nodes, so the list names them too, and remcirc
* keeps batch mode from running the analysis a second time.
.control
shell python3 $ROOT/bazinj/stress.py --saves --cell ci_dac
source stress_saves.sp
* ngspice takes at most 1,000 words a command, and the DACs have more nodes than that
save $stress_nodes
save $stress_nodes2
save $stress_nodes3
save $stress_nodes4
run
write stress.raw
remcirc
.endc

.end
