* ci_dac weights against their counts over mismatch, trim code 8, every weight fired once on each side

* Gear integration, because trapezoidal rings on the fast control edges.
.option method=gear

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
vpre_src pre_in 0 1.25

* static levels
* Enabled from the operating point at code 8, so vrst is settled and the boost stays off.
vhi_src hi_src 0 {vdd}
xbhi hi_src 0 0 vdd_drv vdd_drv hi sky130_fd_sc_hd__buf_2
vlo_src lo_src 0 0
xblo lo_src 0 0 vdd_drv vdd_drv lo sky130_fd_sc_hd__buf_2

* top plates precharged to the start of the CI steps, then left floating
vpre pre_src 0 pwl(0 {vdd} 312.5n {vdd} 313n 0)
xbpre pre_src 0 0 vdd_drv vdd_drv pre_drv sky130_fd_sc_hd__buf_2
xpre_i pre_drv 0 0 vdd_drv vdd_drv pre_b sky130_fd_sc_hd__inv_1
rpre pre_in pre_node 100
xprep pre_node pre_b topp vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren pre_node pre_b topn vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp topp 0 sky130_fd_pr__cap_mim_m3_1 w=20.64 l=20.64
xloadn topn 0 sky130_fd_pr__cap_mim_m3_1 w=20.64 l=20.64

* fires on the falling edges of an 8 MHz clock: p3, p2, p4, p1, p0, then n3, n2, n4, n1, n0
vfire fire_src 0 pulse(0 {vdd} 562.5n 0.5n 0.5n 62n 125n 10)
xbfire fire_src 0 0 vdd_drv vdd_drv fire sky130_fd_sc_hd__buf_2
vpgen pgen_src 0 pwl(0 0 375n 0 375.5n {vdd} 1812.5n {vdd} 1813n 0)
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen sky130_fd_sc_hd__buf_2

* each cell armed at its fire and selected for half a period, then left alone
varmp4 armp4_src 0 pwl(0 0 812.5n 0 813n {vdd})
varmp3 armp3_src 0 pwl(0 0 562.5n 0 563n {vdd})
varmp2 armp2_src 0 pwl(0 0 687.5n 0 688n {vdd})
varmp1 armp1_src 0 pwl(0 0 937.5n 0 938n {vdd})
varmp0 armp0_src 0 pwl(0 0 1062.5n 0 1063n {vdd})
varmn4 armn4_src 0 pwl(0 0 1437.5n 0 1438n {vdd})
varmn3 armn3_src 0 pwl(0 0 1187.5n 0 1188n {vdd})
varmn2 armn2_src 0 pwl(0 0 1312.5n 0 1313n {vdd})
varmn1 armn1_src 0 pwl(0 0 1562.5n 0 1563n {vdd})
varmn0 armn0_src 0 pwl(0 0 1687.5n 0 1688n {vdd})
vselp4 selp4_src 0 pwl(0 0 812.5n 0 813n {vdd} 875n {vdd} 875.5n 0)
vselp3 selp3_src 0 pwl(0 0 562.5n 0 563n {vdd} 625n {vdd} 625.5n 0)
vselp2 selp2_src 0 pwl(0 0 687.5n 0 688n {vdd} 750n {vdd} 750.5n 0)
vselp1 selp1_src 0 pwl(0 0 937.5n 0 938n {vdd} 1000n {vdd} 1000.5n 0)
vselp0 selp0_src 0 pwl(0 0 1062.5n 0 1063n {vdd} 1125n {vdd} 1125.5n 0)
vseln4 seln4_src 0 pwl(0 0 1437.5n 0 1438n {vdd} 1500n {vdd} 1500.5n 0)
vseln3 seln3_src 0 pwl(0 0 1187.5n 0 1188n {vdd} 1250n {vdd} 1250.5n 0)
vseln2 seln2_src 0 pwl(0 0 1312.5n 0 1313n {vdd} 1375n {vdd} 1375.5n 0)
vseln1 seln1_src 0 pwl(0 0 1562.5n 0 1563n {vdd} 1625n {vdd} 1625.5n 0)
vseln0 seln0_src 0 pwl(0 0 1687.5n 0 1688n {vdd} 1750n {vdd} 1750.5n 0)
xbarmp4 armp4_src 0 0 vdd_drv vdd_drv armp4 sky130_fd_sc_hd__buf_2
xbarmp3 armp3_src 0 0 vdd_drv vdd_drv armp3 sky130_fd_sc_hd__buf_2
xbarmp2 armp2_src 0 0 vdd_drv vdd_drv armp2 sky130_fd_sc_hd__buf_2
xbarmp1 armp1_src 0 0 vdd_drv vdd_drv armp1 sky130_fd_sc_hd__buf_2
xbarmp0 armp0_src 0 0 vdd_drv vdd_drv armp0 sky130_fd_sc_hd__buf_2
xbarmn4 armn4_src 0 0 vdd_drv vdd_drv armn4 sky130_fd_sc_hd__buf_2
xbarmn3 armn3_src 0 0 vdd_drv vdd_drv armn3 sky130_fd_sc_hd__buf_2
xbarmn2 armn2_src 0 0 vdd_drv vdd_drv armn2 sky130_fd_sc_hd__buf_2
xbarmn1 armn1_src 0 0 vdd_drv vdd_drv armn1 sky130_fd_sc_hd__buf_2
xbarmn0 armn0_src 0 0 vdd_drv vdd_drv armn0 sky130_fd_sc_hd__buf_2
xbselp4 selp4_src 0 0 vdd_drv vdd_drv selp4 sky130_fd_sc_hd__buf_2
xbselp3 selp3_src 0 0 vdd_drv vdd_drv selp3 sky130_fd_sc_hd__buf_2
xbselp2 selp2_src 0 0 vdd_drv vdd_drv selp2 sky130_fd_sc_hd__buf_2
xbselp1 selp1_src 0 0 vdd_drv vdd_drv selp1 sky130_fd_sc_hd__buf_2
xbselp0 selp0_src 0 0 vdd_drv vdd_drv selp0 sky130_fd_sc_hd__buf_2
xbseln4 seln4_src 0 0 vdd_drv vdd_drv seln4 sky130_fd_sc_hd__buf_2
xbseln3 seln3_src 0 0 vdd_drv vdd_drv seln3 sky130_fd_sc_hd__buf_2
xbseln2 seln2_src 0 0 vdd_drv vdd_drv seln2 sky130_fd_sc_hd__buf_2
xbseln1 seln1_src 0 0 vdd_drv vdd_drv seln1 sky130_fd_sc_hd__buf_2
xbseln0 seln0_src 0 0 vdd_drv vdd_drv seln0 sky130_fd_sc_hd__buf_2

xdut topp topn armp4 armp3 armp2 armp1 armp0 armn4 armn3 armn2 armn1 armn0
+ selp4 selp3 selp2 selp1 selp0 seln4 seln3 seln2 seln1 seln0 fire pgen lo hi hi lo lo lo vref vdd 0 ci_dac

.save v(topp) v(topn)
.tran 0.5n 1760n 0 2n

* steps from strobe to strobe, in LSB of the differential input
.meas tran s0p find v(topp) at=624.5n
.meas tran s0n find v(topn) at=624.5n
.meas tran s1p find v(topp) at=749.5n
.meas tran s1n find v(topn) at=749.5n
.meas tran s2p find v(topp) at=874.5n
.meas tran s2n find v(topn) at=874.5n
.meas tran s3p find v(topp) at=999.5n
.meas tran s3n find v(topn) at=999.5n
.meas tran s4p find v(topp) at=1124.5n
.meas tran s4n find v(topn) at=1124.5n
.meas tran s5p find v(topp) at=1249.5n
.meas tran s5n find v(topn) at=1249.5n
.meas tran s6p find v(topp) at=1374.5n
.meas tran s6n find v(topn) at=1374.5n
.meas tran s7p find v(topp) at=1499.5n
.meas tran s7n find v(topn) at=1499.5n
.meas tran s8p find v(topp) at=1624.5n
.meas tran s8n find v(topn) at=1624.5n
.meas tran s9p find v(topp) at=1749.5n
.meas tran s9n find v(topn) at=1749.5n
.meas tran before_p find v(topp) at=560n
.meas tran before_n find v(topn) at=560n
.meas tran p8_lsb param='(before_p-s0p-before_n+s0n)/0.009375'
.meas tran p4_lsb param='(s0p-s1p-s0n+s1n)/0.009375'
.meas tran p4r_lsb param='(s1p-s2p-s1n+s2n)/0.009375'
.meas tran p2_lsb param='(s2p-s3p-s2n+s3n)/0.009375'
.meas tran p1_lsb param='(s3p-s4p-s3n+s4n)/0.009375'
.meas tran n8_lsb param='(s4n-s5n-s4p+s5p)/0.009375'
.meas tran n4_lsb param='(s5n-s6n-s5p+s6p)/0.009375'
.meas tran n4r_lsb param='(s6n-s7n-s6p+s7p)/0.009375'
.meas tran n2_lsb param='(s7n-s8n-s7p+s8p)/0.009375'
.meas tran n1_lsb param='(s8n-s9n-s8p+s9p)/0.009375'

* each weight against its count of the side's unit step (the side's total over 19)
.meas tran unit_p param='(p8_lsb+p4_lsb+p4r_lsb+p2_lsb+p1_lsb)/19'
.meas tran unit_n param='(n8_lsb+n4_lsb+n4r_lsb+n2_lsb+n1_lsb)/19'
.meas tran w8_p_pct param='100*(p8_lsb/(8*unit_p)-1)'
.meas tran w4_p_pct param='100*(p4_lsb/(4*unit_p)-1)'
.meas tran w4r_p_pct param='100*(p4r_lsb/(4*unit_p)-1)'
.meas tran w2_p_pct param='100*(p2_lsb/(2*unit_p)-1)'
.meas tran w1_p_pct param='100*(p1_lsb/unit_p-1)'
.meas tran w8_n_pct param='100*(n8_lsb/(8*unit_n)-1)'
.meas tran w4_n_pct param='100*(n4_lsb/(4*unit_n)-1)'
.meas tran w4r_n_pct param='100*(n4r_lsb/(4*unit_n)-1)'
.meas tran w2_n_pct param='100*(n2_lsb/(2*unit_n)-1)'
.meas tran w1_n_pct param='100*(n1_lsb/unit_n-1)'
.meas tran side_gain_pct param='100*(unit_p/unit_n-1)'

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
