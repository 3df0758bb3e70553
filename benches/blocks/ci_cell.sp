* ci_dac charge per weight at code 8 against top-plate voltage, and standby current

* Gear integration, because trapezoidal rings on the fast control edges.
.option method=gear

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

* control drivers
* The string is on from the operating point at code 8, so vrst is settled, and
* enable falls at 1.5 us for standby. Weights 8, 4, 2 and 1 of the p side fire
* in turn, then the redundant weight-4 cell.
ven en_src 0 pwl(0 {vdd} 1500n {vdd} 1500.5n 0)
xben en_src 0 0 vdd_drv vdd_drv en sky130_fd_sc_hd__buf_2
vfire fire_src 0 pwl(0 0 562.5n 0 563.0n {vdd} 625.0n {vdd} 625.5n 0 687.5n 0 688.0n {vdd} 750.0n {vdd} 750.5n 0 812.5n 0 813.0n {vdd} 875.0n {vdd} 875.5n 0 937.5n 0 938.0n {vdd} 1000.0n {vdd} 1000.5n 0 1062.5n 0 1063.0n {vdd} 1125.0n {vdd} 1125.5n 0)
xbfire fire_src 0 0 vdd_drv vdd_drv fire sky130_fd_sc_hd__buf_2
vpgen pgen_src 0 pwl(0 0 375n 0 375.5n {vdd} 1125n {vdd} 1125.5n 0)
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen sky130_fd_sc_hd__buf_2
varm4 arm4_src 0 pwl(0 0 1062.5n 0 1063.0n {vdd} 1125n {vdd} 1125.5n 0)
xbarm4 arm4_src 0 0 vdd_drv vdd_drv arm4 sky130_fd_sc_hd__buf_2
vsel4 sel4_src 0 pwl(0 0 1062.5n 0 1063.0n {vdd} 1187.5n {vdd} 1188.0n 0)
xbsel4 sel4_src 0 0 vdd_drv vdd_drv sel4 sky130_fd_sc_hd__buf_2
varm3 arm3_src 0 pwl(0 0 562.5n 0 563.0n {vdd} 1125n {vdd} 1125.5n 0)
xbarm3 arm3_src 0 0 vdd_drv vdd_drv arm3 sky130_fd_sc_hd__buf_2
vsel3 sel3_src 0 pwl(0 0 562.5n 0 563.0n {vdd} 625.0n {vdd} 625.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188.0n 0)
xbsel3 sel3_src 0 0 vdd_drv vdd_drv sel3 sky130_fd_sc_hd__buf_2
varm2 arm2_src 0 pwl(0 0 687.5n 0 688.0n {vdd} 1125n {vdd} 1125.5n 0)
xbarm2 arm2_src 0 0 vdd_drv vdd_drv arm2 sky130_fd_sc_hd__buf_2
vsel2 sel2_src 0 pwl(0 0 687.5n 0 688.0n {vdd} 750.0n {vdd} 750.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188.0n 0)
xbsel2 sel2_src 0 0 vdd_drv vdd_drv sel2 sky130_fd_sc_hd__buf_2
varm1 arm1_src 0 pwl(0 0 812.5n 0 813.0n {vdd} 1125n {vdd} 1125.5n 0)
xbarm1 arm1_src 0 0 vdd_drv vdd_drv arm1 sky130_fd_sc_hd__buf_2
vsel1 sel1_src 0 pwl(0 0 812.5n 0 813.0n {vdd} 875.0n {vdd} 875.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188.0n 0)
xbsel1 sel1_src 0 0 vdd_drv vdd_drv sel1 sky130_fd_sc_hd__buf_2
varm0 arm0_src 0 pwl(0 0 937.5n 0 938.0n {vdd} 1125n {vdd} 1125.5n 0)
xbarm0 arm0_src 0 0 vdd_drv vdd_drv arm0 sky130_fd_sc_hd__buf_2
vsel0 sel0_src 0 pwl(0 0 937.5n 0 938.0n {vdd} 1000.0n {vdd} 1000.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188.0n 0)
xbsel0 sel0_src 0 0 vdd_drv vdd_drv sel0 sky130_fd_sc_hd__buf_2

* one DAC at each top-plate voltage
* Sources hold the top plates, so the charge is read from their current.
vtplo tplo 0 0.9
vtnlo tnlo 0 0.9
xdlo tplo tnlo arm4 arm3 arm2 arm1 arm0 lo lo lo lo lo sel4 sel3 sel2 sel1 sel0 lo lo lo lo lo
+ fire pgen lo en hi lo lo lo vref vdd 0 ci_dac
vtpmid tpmid 0 1.2
vtnmid tnmid 0 1.2
xdmid tpmid tnmid arm4 arm3 arm2 arm1 arm0 lo lo lo lo lo sel4 sel3 sel2 sel1 sel0 lo lo lo lo lo
+ fire pgen lo en hi lo lo lo vref vdd 0 ci_dac
vtphi tphi 0 1.45
vtnhi tnhi 0 1.45
xdhi tphi tnhi arm4 arm3 arm2 arm1 arm0 lo lo lo lo lo sel4 sel3 sel2 sel1 sel0 lo lo lo lo lo
+ fire pgen lo en hi lo lo lo vref vdd 0 ci_dac

.save i(vtplo) i(vtpmid) i(vtphi) i(vtnlo) i(vtnmid) i(vtnhi) i(vsup) i(vref_src) v(xdmid.vrst)
.tran 0.5n 4u 0 2n

* charge per weight
.meas tran q8lo integ i(vtplo) from=560.5n to=623.0n
.meas tran q8mid integ i(vtpmid) from=560.5n to=623.0n
.meas tran q8hi integ i(vtphi) from=560.5n to=623.0n
.meas tran q8_fc param='-q8mid*1e15'
.meas tran q8_lsb param='-q8mid/7.6875e-15'
.meas tran q8_top_dev_pct param='100*max(abs(q8lo-q8mid),abs(q8hi-q8mid))/abs(q8mid)'
.meas tran q8_top_span_pct param='100*(q8lo-q8hi)/abs(q8mid)'
.meas tran q4lo integ i(vtplo) from=685.5n to=748.0n
.meas tran q4mid integ i(vtpmid) from=685.5n to=748.0n
.meas tran q4hi integ i(vtphi) from=685.5n to=748.0n
.meas tran q4_fc param='-q4mid*1e15'
.meas tran q4_lsb param='-q4mid/7.6875e-15'
.meas tran q4_top_dev_pct param='100*max(abs(q4lo-q4mid),abs(q4hi-q4mid))/abs(q4mid)'
.meas tran q4_top_span_pct param='100*(q4lo-q4hi)/abs(q4mid)'
.meas tran q2lo integ i(vtplo) from=810.5n to=873.0n
.meas tran q2mid integ i(vtpmid) from=810.5n to=873.0n
.meas tran q2hi integ i(vtphi) from=810.5n to=873.0n
.meas tran q2_fc param='-q2mid*1e15'
.meas tran q2_lsb param='-q2mid/7.6875e-15'
.meas tran q2_top_dev_pct param='100*max(abs(q2lo-q2mid),abs(q2hi-q2mid))/abs(q2mid)'
.meas tran q2_top_span_pct param='100*(q2lo-q2hi)/abs(q2mid)'
.meas tran q1lo integ i(vtplo) from=935.5n to=998.0n
.meas tran q1mid integ i(vtpmid) from=935.5n to=998.0n
.meas tran q1hi integ i(vtphi) from=935.5n to=998.0n
.meas tran q1_fc param='-q1mid*1e15'
.meas tran q1_lsb param='-q1mid/7.6875e-15'
.meas tran q1_top_dev_pct param='100*max(abs(q1lo-q1mid),abs(q1hi-q1mid))/abs(q1mid)'
.meas tran q1_top_span_pct param='100*(q1lo-q1hi)/abs(q1mid)'
.meas tran q4rlo integ i(vtplo) from=1060.5n to=1123.0n
.meas tran q4rmid integ i(vtpmid) from=1060.5n to=1123.0n
.meas tran q4rhi integ i(vtphi) from=1060.5n to=1123.0n
.meas tran q4r_fc param='-q4rmid*1e15'
.meas tran q4r_lsb param='-q4rmid/7.6875e-15'
.meas tran q4r_top_dev_pct param='100*max(abs(q4rlo-q4rmid),abs(q4rhi-q4rmid))/abs(q4rmid)'
.meas tran q4r_top_span_pct param='100*(q4rlo-q4rhi)/abs(q4rmid)'
.meas tran top_dev_max_pct param='max(max(max(max(q8_top_dev_pct,q4_top_dev_pct),q4r_top_dev_pct),q2_top_dev_pct),q1_top_dev_pct)'

* each weight against its count, from the mid top-plate voltage
.meas tran unit_lsb param='(q8_lsb+q4_lsb+q4r_lsb+q2_lsb+q1_lsb)/19'
.meas tran w8_count_err_pct param='100*(q8_lsb/(8*unit_lsb)-1)'
.meas tran w4_count_err_pct param='100*(q4_lsb/(4*unit_lsb)-1)'
.meas tran w4r_count_err_pct param='100*(q4r_lsb/(4*unit_lsb)-1)'
.meas tran w2_count_err_pct param='100*(q2_lsb/(2*unit_lsb)-1)'
.meas tran w1_count_err_pct param='100*(q1_lsb/(1*unit_lsb)-1)'

* standby, enable and every control low, per DAC
.meas tran i_vdd avg i(vsup) from=3u to=4u
.meas tran i_ref avg i(vref_src) from=3u to=4u
.meas tran i_top avg par('i(vtplo)+i(vtpmid)+i(vtphi)+i(vtnlo)+i(vtnmid)+i(vtnhi)') from=3u to=4u
.meas tran vrst_standby find v(xdmid.vrst) at=4u
.meas tran standby_dac_vdd_na param='-i_vdd/3*1e9'
.meas tran standby_dac_vref_na param='-i_ref/3*1e9'
.meas tran standby_dac_top_na param='-i_top/3*1e9'
.meas tran standby_vrst_mv param='vrst_standby*1e3'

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
