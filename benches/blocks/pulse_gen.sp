* pulse_gen timing, gap to the slice release, power and idle current, inside ci_dac

* Gear integration, because trapezoidal rings on the fast control edges.
.option method=gear

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
vtop top 0 1.2

* static levels
* The string is on from the operating point at code 8, so vrst is settled.
vhi_src hi_src 0 {vdd}
xbhi hi_src 0 0 vdd_drv vdd_drv hi sky130_fd_sc_hd__buf_2
vlo_src lo_src 0 0
xblo lo_src 0 0 vdd_drv vdd_drv lo sky130_fd_sc_hd__buf_2

* control drivers
* The five fires of one conversion: p3, n2, n4, p1, n0.
vfire fire_src 0 pwl(0 0 562.5n 0 563n {vdd} 625n {vdd} 625.5n 0 687.5n 0 688n {vdd} 750n {vdd} 750.5n 0
+ 812.5n 0 813n {vdd} 875n {vdd} 875.5n 0 937.5n 0 938n {vdd} 1000n {vdd} 1000.5n 0
+ 1062.5n 0 1063n {vdd} 1125n {vdd} 1125.5n 0)
vpgen pgen_src 0 pwl(0 0 375n 0 375.5n {vdd} 1125n {vdd} 1125.5n 0)
varmp3 armp3_src 0 pwl(0 0 562.5n 0 563n {vdd} 1125n {vdd} 1125.5n 0)
vselp3 selp3_src 0 pwl(0 0 562.5n 0 563n {vdd} 625n {vdd} 625.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188n 0)
varmn2 armn2_src 0 pwl(0 0 687.5n 0 688n {vdd} 1125n {vdd} 1125.5n 0)
vseln2 seln2_src 0 pwl(0 0 687.5n 0 688n {vdd} 750n {vdd} 750.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188n 0)
varmn4 armn4_src 0 pwl(0 0 812.5n 0 813n {vdd} 1125n {vdd} 1125.5n 0)
vseln4 seln4_src 0 pwl(0 0 812.5n 0 813n {vdd} 875n {vdd} 875.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188n 0)
varmp1 armp1_src 0 pwl(0 0 937.5n 0 938n {vdd} 1125n {vdd} 1125.5n 0)
vselp1 selp1_src 0 pwl(0 0 937.5n 0 938n {vdd} 1000n {vdd} 1000.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188n 0)
varmn0 armn0_src 0 pwl(0 0 1062.5n 0 1063n {vdd} 1125n {vdd} 1125.5n 0)
vseln0 seln0_src 0 pwl(0 0 1062.5n 0 1063n {vdd} 1187.5n {vdd} 1188n 0)
xbfire fire_src 0 0 vdd_drv vdd_drv fire sky130_fd_sc_hd__buf_2
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen sky130_fd_sc_hd__buf_2
xbarmp3 armp3_src 0 0 vdd_drv vdd_drv armp3 sky130_fd_sc_hd__buf_2
xbselp3 selp3_src 0 0 vdd_drv vdd_drv selp3 sky130_fd_sc_hd__buf_2
xbarmn2 armn2_src 0 0 vdd_drv vdd_drv armn2 sky130_fd_sc_hd__buf_2
xbseln2 seln2_src 0 0 vdd_drv vdd_drv seln2 sky130_fd_sc_hd__buf_2
xbarmn4 armn4_src 0 0 vdd_drv vdd_drv armn4 sky130_fd_sc_hd__buf_2
xbseln4 seln4_src 0 0 vdd_drv vdd_drv seln4 sky130_fd_sc_hd__buf_2
xbarmp1 armp1_src 0 0 vdd_drv vdd_drv armp1 sky130_fd_sc_hd__buf_2
xbselp1 selp1_src 0 0 vdd_drv vdd_drv selp1 sky130_fd_sc_hd__buf_2
xbarmn0 armn0_src 0 0 vdd_drv vdd_drv armn0 sky130_fd_sc_hd__buf_2
xbseln0 seln0_src 0 0 vdd_drv vdd_drv seln0 sky130_fd_sc_hd__buf_2

xdut top top lo armp3 lo armp1 lo armn4 lo armn2 lo armn0 lo selp3 lo selp1 lo seln4 lo seln2 lo seln0
+ fire pgen lo hi hi lo lo lo vref vdd 0 ci_dac

* Probes sit on the weight-1 slices and on the control lines, because those keep their names in
* the drawn block's extraction, where the slices of one weight are interchangeable. Each slice
* drives its own reset gate, so the release of cell n0 is read there.
.save v(fire) v(xdut.pulse) v(xdut.xsn0_0.rst) v(xdut.xsn0_0.gate) v(xdut.releasen4) v(xdut.drvn4) i(vsup) i(vref_src)
.tran 0.5n 3u 0 2n

* fifth fire, cell n0 from reset
.meas tran t_fire when v(fire)='vdd/2' rise=5
.meas tran t_rise when v(xdut.xsn0_0.gate)='vref/2' rise=1
.meas tran t_fall when v(xdut.xsn0_0.gate)='vref/2' fall=1
.meas tran t_release when v(xdut.xsn0_0.rst)=0.3 fall=last from=1062n to=1080n
.meas tran t_gate when v(xdut.xsn0_0.gate)=0.3 rise=1
.meas tran start_ns param='(t_rise-t_fire)*1e9'
.meas tran width_ns param='(t_fall-t_rise)*1e9'
.meas tran end_after_fire_ns param='(t_fall-t_fire)*1e9'
.meas tran end_before_strobe_ns param='(1125n-t_fall)*1e9'
.meas tran gap_reset_ns param='(t_gate-t_release)*1e9'

* third fire, the redundant cell n4 from reset
* Read where the cell's release line rises and its drive line falls, ahead of the slices' own
* reset and gate drivers. The gate driver carries M4's gate and is the slower of the two, so the
* gap is short of the one at the slice.
.meas tran t_release_redundant when v(xdut.releasen4)='vdd/2' rise=last from=812n to=830n
.meas tran t_gate_redundant when v(xdut.drvn4)='vdd/2' fall=1 from=812n
.meas tran gap_redundant_ns param='(t_gate_redundant-t_release_redundant)*1e9'

* power at 100 kS/s, five pulses a conversion, less the idle current
.meas tran i_gen avg i(vsup) from=2u to=3u
.meas tran i_ref avg i(vref_src) from=2u to=3u
.meas tran q_gen integ i(vsup) from=300n to=1300n
.meas tran q_ref integ i(vref_src) from=300n to=1300n
.meas tran power_logic_uw param='-(q_gen-i_gen*1u)*vdd/10u*1e6'
.meas tran power_driver_uw param='-(q_ref-i_ref*1u)*vref/10u*1e6'

* idle
.meas tran v_line max v(xdut.pulse) from=2u to=3u
.meas tran idle_vdd_na param='-i_gen*1e9'
.meas tran idle_line_mv param='v_line*1e3'

* device voltages, read by bazinj.stress after the run
* The analysis runs here so that the block's device nodes can be saved and written. The save
* command also drops ngspice's own saves of par() nodes, so the list names them too, and remcirc
* keeps batch mode from running the analysis a second time.
.control
shell python3 $ROOT/bazinj/stress.py --saves --instance xdut
source stress_saves.sp
save $stress_nodes
run
write stress.raw
remcirc
.endc

.end
