* ci_dac five-step sequence on 820 fF top plates, trim codes 0, 15 and 8

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
vpre_src pre_in 0 1.25

* control drivers
* boost is held after enable and after each code change, so every sequence
* starts from a settled vrst.
ven en_src 0 pwl(0 0 100.000n 0 100.500n {vdd} 19000.000n {vdd} 19000.500n 0)
xben en_src 0 0 vdd_drv vdd_drv en_drv sky130_fd_sc_hd__buf_2
vboost boost_src 0 pwl(0 0 100.000n 0 100.500n {vdd} 2600.000n {vdd} 2600.500n 0 6000.000n 0 6000.500n {vdd} 8600.000n {vdd} 8600.500n 0 12000.000n 0 12000.500n {vdd} 14600.000n {vdd} 14600.500n 0)
xbboost boost_src 0 0 vdd_drv vdd_drv boost_drv sky130_fd_sc_hd__buf_2
vfire fire_src 0 pwl(0 0 3562.500n 0 3563.000n {vdd} 3625.000n {vdd} 3625.500n 0 3687.500n 0 3688.000n {vdd} 3750.000n {vdd} 3750.500n 0 3812.500n 0 3813.000n {vdd} 3875.000n {vdd} 3875.500n 0 3937.500n 0 3938.000n {vdd} 4000.000n {vdd} 4000.500n 0 4062.500n 0 4063.000n {vdd} 4125.000n {vdd} 4125.500n 0 5062.500n 0 5063.000n {vdd} 5125.000n {vdd} 5125.500n 0 5187.500n 0 5188.000n {vdd} 5250.000n {vdd} 5250.500n 0 5312.500n 0 5313.000n {vdd} 5375.000n {vdd} 5375.500n 0 5437.500n 0 5438.000n {vdd} 5500.000n {vdd} 5500.500n 0 5562.500n 0 5563.000n {vdd} 5625.000n {vdd} 5625.500n 0 9562.500n 0 9563.000n {vdd} 9625.000n {vdd} 9625.500n 0 9687.500n 0 9688.000n {vdd} 9750.000n {vdd} 9750.500n 0 9812.500n 0 9813.000n {vdd} 9875.000n {vdd} 9875.500n 0 9937.500n 0 9938.000n {vdd} 10000.000n {vdd} 10000.500n 0 10062.500n 0 10063.000n {vdd} 10125.000n {vdd} 10125.500n 0 11062.500n 0 11063.000n {vdd} 11125.000n {vdd} 11125.500n 0 11187.500n 0 11188.000n {vdd} 11250.000n {vdd} 11250.500n 0 11312.500n 0 11313.000n {vdd} 11375.000n {vdd} 11375.500n 0 11437.500n 0 11438.000n {vdd} 11500.000n {vdd} 11500.500n 0 11562.500n 0 11563.000n {vdd} 11625.000n {vdd} 11625.500n 0 15562.500n 0 15563.000n {vdd} 15625.000n {vdd} 15625.500n 0 15687.500n 0 15688.000n {vdd} 15750.000n {vdd} 15750.500n 0 15812.500n 0 15813.000n {vdd} 15875.000n {vdd} 15875.500n 0 15937.500n 0 15938.000n {vdd} 16000.000n {vdd} 16000.500n 0 16062.500n 0 16063.000n {vdd} 16125.000n {vdd} 16125.500n 0 17062.500n 0 17063.000n {vdd} 17125.000n {vdd} 17125.500n 0 17187.500n 0 17188.000n {vdd} 17250.000n {vdd} 17250.500n 0 17312.500n 0 17313.000n {vdd} 17375.000n {vdd} 17375.500n 0 17437.500n 0 17438.000n {vdd} 17500.000n {vdd} 17500.500n 0 17562.500n 0 17563.000n {vdd} 17625.000n {vdd} 17625.500n 0)
xbfire fire_src 0 0 vdd_drv vdd_drv fire_drv sky130_fd_sc_hd__buf_2
vpgen pgen_src 0 pwl(0 0 3375.000n 0 3375.500n {vdd} 4125.000n {vdd} 4125.500n 0 4875.000n 0 4875.500n {vdd} 5625.000n {vdd} 5625.500n 0 9375.000n 0 9375.500n {vdd} 10125.000n {vdd} 10125.500n 0 10875.000n 0 10875.500n {vdd} 11625.000n {vdd} 11625.500n 0 15375.000n 0 15375.500n {vdd} 16125.000n {vdd} 16125.500n 0 16875.000n 0 16875.500n {vdd} 17625.000n {vdd} 17625.500n 0)
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen_drv sky130_fd_sc_hd__buf_2
vpre pre_src 0 pwl(0 0 3000.000n 0 3000.500n {vdd} 3312.500n {vdd} 3313.000n 0 4500.000n 0 4500.500n {vdd} 4812.500n {vdd} 4813.000n 0 9000.000n 0 9000.500n {vdd} 9312.500n {vdd} 9313.000n 0 10500.000n 0 10500.500n {vdd} 10812.500n {vdd} 10813.000n 0 15000.000n 0 15000.500n {vdd} 15312.500n {vdd} 15313.000n 0 16500.000n 0 16500.500n {vdd} 16812.500n {vdd} 16813.000n 0)
xbpre pre_src 0 0 vdd_drv vdd_drv pre_drv sky130_fd_sc_hd__buf_2
varmp3 armp3_src 0 pwl(0 0 3562.500n 0 3563.000n {vdd} 4125.000n {vdd} 4125.500n 0 9562.500n 0 9563.000n {vdd} 10125.000n {vdd} 10125.500n 0 15562.500n 0 15563.000n {vdd} 16125.000n {vdd} 16125.500n 0)
xbarmp3 armp3_src 0 0 vdd_drv vdd_drv armp3_drv sky130_fd_sc_hd__buf_2
varmp2 armp2_src 0 pwl(0 0 5312.500n 0 5313.000n {vdd} 5625.000n {vdd} 5625.500n 0 11312.500n 0 11313.000n {vdd} 11625.000n {vdd} 11625.500n 0 17312.500n 0 17313.000n {vdd} 17625.000n {vdd} 17625.500n 0)
xbarmp2 armp2_src 0 0 vdd_drv vdd_drv armp2_drv sky130_fd_sc_hd__buf_2
varmp1 armp1_src 0 pwl(0 0 3937.500n 0 3938.000n {vdd} 4125.000n {vdd} 4125.500n 0 9937.500n 0 9938.000n {vdd} 10125.000n {vdd} 10125.500n 0 15937.500n 0 15938.000n {vdd} 16125.000n {vdd} 16125.500n 0)
xbarmp1 armp1_src 0 0 vdd_drv vdd_drv armp1_drv sky130_fd_sc_hd__buf_2
varmp0 armp0_src 0 pwl(0 0 5562.500n 0 5563.000n {vdd} 5625.000n {vdd} 5625.500n 0 11562.500n 0 11563.000n {vdd} 11625.000n {vdd} 11625.500n 0 17562.500n 0 17563.000n {vdd} 17625.000n {vdd} 17625.500n 0)
xbarmp0 armp0_src 0 0 vdd_drv vdd_drv armp0_drv sky130_fd_sc_hd__buf_2
varmn3 armn3_src 0 pwl(0 0 5062.500n 0 5063.000n {vdd} 5625.000n {vdd} 5625.500n 0 11062.500n 0 11063.000n {vdd} 11625.000n {vdd} 11625.500n 0 17062.500n 0 17063.000n {vdd} 17625.000n {vdd} 17625.500n 0)
xbarmn3 armn3_src 0 0 vdd_drv vdd_drv armn3_drv sky130_fd_sc_hd__buf_2
varmn2 armn2_src 0 pwl(0 0 3687.500n 0 3688.000n {vdd} 3750.000n {vdd} 3750.500n 0 3812.500n 0 3813.000n {vdd} 4125.000n {vdd} 4125.500n 0 5187.500n 0 5188.000n {vdd} 5250.000n {vdd} 5250.500n 0 9687.500n 0 9688.000n {vdd} 9750.000n {vdd} 9750.500n 0 9812.500n 0 9813.000n {vdd} 10125.000n {vdd} 10125.500n 0 11187.500n 0 11188.000n {vdd} 11250.000n {vdd} 11250.500n 0 15687.500n 0 15688.000n {vdd} 15750.000n {vdd} 15750.500n 0 15812.500n 0 15813.000n {vdd} 16125.000n {vdd} 16125.500n 0 17187.500n 0 17188.000n {vdd} 17250.000n {vdd} 17250.500n 0)
xbarmn2 armn2_src 0 0 vdd_drv vdd_drv armn2_drv sky130_fd_sc_hd__buf_2
varmn1 armn1_src 0 pwl(0 0 5437.500n 0 5438.000n {vdd} 5625.000n {vdd} 5625.500n 0 11437.500n 0 11438.000n {vdd} 11625.000n {vdd} 11625.500n 0 17437.500n 0 17438.000n {vdd} 17625.000n {vdd} 17625.500n 0)
xbarmn1 armn1_src 0 0 vdd_drv vdd_drv armn1_drv sky130_fd_sc_hd__buf_2
varmn0 armn0_src 0 pwl(0 0 4062.500n 0 4063.000n {vdd} 4125.000n {vdd} 4125.500n 0 10062.500n 0 10063.000n {vdd} 10125.000n {vdd} 10125.500n 0 16062.500n 0 16063.000n {vdd} 16125.000n {vdd} 16125.500n 0)
xbarmn0 armn0_src 0 0 vdd_drv vdd_drv armn0_drv sky130_fd_sc_hd__buf_2
vselp3 selp3_src 0 pwl(0 0 3562.500n 0 3563.000n {vdd} 3625.000n {vdd} 3625.500n 0 4125.000n 0 4125.500n {vdd} 4187.500n {vdd} 4188.000n 0 9562.500n 0 9563.000n {vdd} 9625.000n {vdd} 9625.500n 0 10125.000n 0 10125.500n {vdd} 10187.500n {vdd} 10188.000n 0 15562.500n 0 15563.000n {vdd} 15625.000n {vdd} 15625.500n 0 16125.000n 0 16125.500n {vdd} 16187.500n {vdd} 16188.000n 0)
xbselp3 selp3_src 0 0 vdd_drv vdd_drv selp3_drv sky130_fd_sc_hd__buf_2
vselp2 selp2_src 0 pwl(0 0 5312.500n 0 5313.000n {vdd} 5375.000n {vdd} 5375.500n 0 5625.000n 0 5625.500n {vdd} 5687.500n {vdd} 5688.000n 0 11312.500n 0 11313.000n {vdd} 11375.000n {vdd} 11375.500n 0 11625.000n 0 11625.500n {vdd} 11687.500n {vdd} 11688.000n 0 17312.500n 0 17313.000n {vdd} 17375.000n {vdd} 17375.500n 0 17625.000n 0 17625.500n {vdd} 17687.500n {vdd} 17688.000n 0)
xbselp2 selp2_src 0 0 vdd_drv vdd_drv selp2_drv sky130_fd_sc_hd__buf_2
vselp1 selp1_src 0 pwl(0 0 3937.500n 0 3938.000n {vdd} 4000.000n {vdd} 4000.500n 0 4125.000n 0 4125.500n {vdd} 4187.500n {vdd} 4188.000n 0 9937.500n 0 9938.000n {vdd} 10000.000n {vdd} 10000.500n 0 10125.000n 0 10125.500n {vdd} 10187.500n {vdd} 10188.000n 0 15937.500n 0 15938.000n {vdd} 16000.000n {vdd} 16000.500n 0 16125.000n 0 16125.500n {vdd} 16187.500n {vdd} 16188.000n 0)
xbselp1 selp1_src 0 0 vdd_drv vdd_drv selp1_drv sky130_fd_sc_hd__buf_2
vselp0 selp0_src 0 pwl(0 0 5562.500n 0 5563.000n {vdd} 5687.500n {vdd} 5688.000n 0 11562.500n 0 11563.000n {vdd} 11687.500n {vdd} 11688.000n 0 17562.500n 0 17563.000n {vdd} 17687.500n {vdd} 17688.000n 0)
xbselp0 selp0_src 0 0 vdd_drv vdd_drv selp0_drv sky130_fd_sc_hd__buf_2
vseln3 seln3_src 0 pwl(0 0 5062.500n 0 5063.000n {vdd} 5125.000n {vdd} 5125.500n 0 5625.000n 0 5625.500n {vdd} 5687.500n {vdd} 5688.000n 0 11062.500n 0 11063.000n {vdd} 11125.000n {vdd} 11125.500n 0 11625.000n 0 11625.500n {vdd} 11687.500n {vdd} 11688.000n 0 17062.500n 0 17063.000n {vdd} 17125.000n {vdd} 17125.500n 0 17625.000n 0 17625.500n {vdd} 17687.500n {vdd} 17688.000n 0)
xbseln3 seln3_src 0 0 vdd_drv vdd_drv seln3_drv sky130_fd_sc_hd__buf_2
vseln2 seln2_src 0 pwl(0 0 3687.500n 0 3688.000n {vdd} 3875.000n {vdd} 3875.500n 0 4125.000n 0 4125.500n {vdd} 4187.500n {vdd} 4188.000n 0 5187.500n 0 5188.000n {vdd} 5312.500n {vdd} 5313.000n 0 5625.000n 0 5625.500n {vdd} 5687.500n {vdd} 5688.000n 0 9687.500n 0 9688.000n {vdd} 9875.000n {vdd} 9875.500n 0 10125.000n 0 10125.500n {vdd} 10187.500n {vdd} 10188.000n 0 11187.500n 0 11188.000n {vdd} 11312.500n {vdd} 11313.000n 0 11625.000n 0 11625.500n {vdd} 11687.500n {vdd} 11688.000n 0 15687.500n 0 15688.000n {vdd} 15875.000n {vdd} 15875.500n 0 16125.000n 0 16125.500n {vdd} 16187.500n {vdd} 16188.000n 0 17187.500n 0 17188.000n {vdd} 17312.500n {vdd} 17313.000n 0 17625.000n 0 17625.500n {vdd} 17687.500n {vdd} 17688.000n 0)
xbseln2 seln2_src 0 0 vdd_drv vdd_drv seln2_drv sky130_fd_sc_hd__buf_2
vseln1 seln1_src 0 pwl(0 0 5437.500n 0 5438.000n {vdd} 5500.000n {vdd} 5500.500n 0 5625.000n 0 5625.500n {vdd} 5687.500n {vdd} 5688.000n 0 11437.500n 0 11438.000n {vdd} 11500.000n {vdd} 11500.500n 0 11625.000n 0 11625.500n {vdd} 11687.500n {vdd} 11688.000n 0 17437.500n 0 17438.000n {vdd} 17500.000n {vdd} 17500.500n 0 17625.000n 0 17625.500n {vdd} 17687.500n {vdd} 17688.000n 0)
xbseln1 seln1_src 0 0 vdd_drv vdd_drv seln1_drv sky130_fd_sc_hd__buf_2
vseln0 seln0_src 0 pwl(0 0 4062.500n 0 4063.000n {vdd} 4187.500n {vdd} 4188.000n 0 10062.500n 0 10063.000n {vdd} 10187.500n {vdd} 10188.000n 0 16062.500n 0 16063.000n {vdd} 16187.500n {vdd} 16188.000n 0)
xbseln0 seln0_src 0 0 vdd_drv vdd_drv seln0_drv sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 pwl(0 0 6000.000n 0 6000.500n {vdd} 12000.000n {vdd} 12000.500n 0)
xbtrim0 trim0_src 0 0 vdd_drv vdd_drv trim0_drv sky130_fd_sc_hd__buf_2
vtrim1 trim1_src 0 pwl(0 0 6000.000n 0 6000.500n {vdd} 12000.000n {vdd} 12000.500n 0)
xbtrim1 trim1_src 0 0 vdd_drv vdd_drv trim1_drv sky130_fd_sc_hd__buf_2
vtrim2 trim2_src 0 pwl(0 0 6000.000n 0 6000.500n {vdd} 12000.000n {vdd} 12000.500n 0)
xbtrim2 trim2_src 0 0 vdd_drv vdd_drv trim2_drv sky130_fd_sc_hd__buf_2
vtrim3 trim3_src 0 pwl(0 0 6000.000n 0 6000.500n {vdd} 24000.000n {vdd} 24000.500n 0)
xbtrim3 trim3_src 0 0 vdd_drv vdd_drv trim3_drv sky130_fd_sc_hd__buf_2

* top-plate precharge
xpre_i pre_drv 0 0 vdd_drv vdd_drv pre_b sky130_fd_sc_hd__inv_1
rpre pre_in pre_node 100
xprep pre_node pre_b topp vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren pre_node pre_b topn vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top-plate loads
xloadp topp 0 sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1
xloadn topn 0 sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1

xdut topp topn armp3_drv armp2_drv armp1_drv armp0_drv armn3_drv armn2_drv armn1_drv armn0_drv
+ selp3_drv selp2_drv selp1_drv selp0_drv seln3_drv seln2_drv seln1_drv seln0_drv
+ fire_drv pgen_drv boost_drv en_drv trim3_drv trim2_drv trim1_drv trim0_drv vref vdd 0 ci_dac

.save v(topp) v(topn) v(xdut.vrst) i(vsup) i(vref_src)
.tran 1n 23000n 0 5n

* steps in LSB, each as the differential change across its pulse
.meas tran code0_same_0a find v(topp) at=3560.500n
.meas tran code0_same_0b find v(topp) at=3623.000n
.meas tran code0_same_0c find v(topn) at=3560.500n
.meas tran code0_same_0d find v(topn) at=3623.000n
.meas tran code0_same_w8_lsb param='(code0_same_0a-code0_same_0b-code0_same_0c+code0_same_0d)/0.009375'
.meas tran code0_same_1a find v(topn) at=3685.500n
.meas tran code0_same_1b find v(topn) at=3748.000n
.meas tran code0_same_1c find v(topp) at=3685.500n
.meas tran code0_same_1d find v(topp) at=3748.000n
.meas tran code0_same_w4_lsb param='(code0_same_1a-code0_same_1b-code0_same_1c+code0_same_1d)/0.009375'
.meas tran code0_same_2a find v(topn) at=3810.500n
.meas tran code0_same_2b find v(topn) at=3873.000n
.meas tran code0_same_2c find v(topp) at=3810.500n
.meas tran code0_same_2d find v(topp) at=3873.000n
.meas tran code0_same_w4r_lsb param='(code0_same_2a-code0_same_2b-code0_same_2c+code0_same_2d)/0.009375'
.meas tran code0_same_3a find v(topp) at=3935.500n
.meas tran code0_same_3b find v(topp) at=3998.000n
.meas tran code0_same_3c find v(topn) at=3935.500n
.meas tran code0_same_3d find v(topn) at=3998.000n
.meas tran code0_same_w2_lsb param='(code0_same_3a-code0_same_3b-code0_same_3c+code0_same_3d)/0.009375'
.meas tran code0_same_4a find v(topn) at=4060.500n
.meas tran code0_same_4b find v(topn) at=4123.000n
.meas tran code0_same_4c find v(topp) at=4060.500n
.meas tran code0_same_4d find v(topp) at=4123.000n
.meas tran code0_same_w1_lsb param='(code0_same_4a-code0_same_4b-code0_same_4c+code0_same_4d)/0.009375'
.meas tran code0_same_redundant_err_pct param='100*(code0_same_w4r_lsb-code0_same_w4_lsb)/code0_same_w4_lsb'
.meas tran code0_same_unit_lsb param='(code0_same_w8_lsb+code0_same_w4_lsb+code0_same_w4r_lsb+code0_same_w2_lsb+code0_same_w1_lsb)/19'
.meas tran code0_same_w8_ratio_pct param='100*(code0_same_w8_lsb/(8*code0_same_unit_lsb)-1)'
.meas tran code0_same_w4_ratio_pct param='100*(code0_same_w4_lsb/(4*code0_same_unit_lsb)-1)'
.meas tran code0_same_w4r_ratio_pct param='100*(code0_same_w4r_lsb/(4*code0_same_unit_lsb)-1)'
.meas tran code0_same_w2_ratio_pct param='100*(code0_same_w2_lsb/(2*code0_same_unit_lsb)-1)'
.meas tran code0_same_w1_ratio_pct param='100*(code0_same_w1_lsb/(1*code0_same_unit_lsb)-1)'
.meas tran code0_other_0a find v(topn) at=5060.500n
.meas tran code0_other_0b find v(topn) at=5123.000n
.meas tran code0_other_0c find v(topp) at=5060.500n
.meas tran code0_other_0d find v(topp) at=5123.000n
.meas tran code0_other_w8_lsb param='(code0_other_0a-code0_other_0b-code0_other_0c+code0_other_0d)/0.009375'
.meas tran code0_other_1a find v(topn) at=5185.500n
.meas tran code0_other_1b find v(topn) at=5248.000n
.meas tran code0_other_1c find v(topp) at=5185.500n
.meas tran code0_other_1d find v(topp) at=5248.000n
.meas tran code0_other_w4_lsb param='(code0_other_1a-code0_other_1b-code0_other_1c+code0_other_1d)/0.009375'
.meas tran code0_other_2a find v(topp) at=5310.500n
.meas tran code0_other_2b find v(topp) at=5373.000n
.meas tran code0_other_2c find v(topn) at=5310.500n
.meas tran code0_other_2d find v(topn) at=5373.000n
.meas tran code0_other_w4r_lsb param='(code0_other_2a-code0_other_2b-code0_other_2c+code0_other_2d)/0.009375'
.meas tran code0_other_3a find v(topn) at=5435.500n
.meas tran code0_other_3b find v(topn) at=5498.000n
.meas tran code0_other_3c find v(topp) at=5435.500n
.meas tran code0_other_3d find v(topp) at=5498.000n
.meas tran code0_other_w2_lsb param='(code0_other_3a-code0_other_3b-code0_other_3c+code0_other_3d)/0.009375'
.meas tran code0_other_4a find v(topp) at=5560.500n
.meas tran code0_other_4b find v(topp) at=5623.000n
.meas tran code0_other_4c find v(topn) at=5560.500n
.meas tran code0_other_4d find v(topn) at=5623.000n
.meas tran code0_other_w1_lsb param='(code0_other_4a-code0_other_4b-code0_other_4c+code0_other_4d)/0.009375'
.meas tran code0_other_redundant_err_pct param='100*(code0_other_w4r_lsb-code0_other_w4_lsb)/code0_other_w4_lsb'
.meas tran code0_other_unit_lsb param='(code0_other_w8_lsb+code0_other_w4_lsb+code0_other_w4r_lsb+code0_other_w2_lsb+code0_other_w1_lsb)/19'
.meas tran code0_other_w8_ratio_pct param='100*(code0_other_w8_lsb/(8*code0_other_unit_lsb)-1)'
.meas tran code0_other_w4_ratio_pct param='100*(code0_other_w4_lsb/(4*code0_other_unit_lsb)-1)'
.meas tran code0_other_w4r_ratio_pct param='100*(code0_other_w4r_lsb/(4*code0_other_unit_lsb)-1)'
.meas tran code0_other_w2_ratio_pct param='100*(code0_other_w2_lsb/(2*code0_other_unit_lsb)-1)'
.meas tran code0_other_w1_ratio_pct param='100*(code0_other_w1_lsb/(1*code0_other_unit_lsb)-1)'
.meas tran code15_same_0a find v(topp) at=9560.500n
.meas tran code15_same_0b find v(topp) at=9623.000n
.meas tran code15_same_0c find v(topn) at=9560.500n
.meas tran code15_same_0d find v(topn) at=9623.000n
.meas tran code15_same_w8_lsb param='(code15_same_0a-code15_same_0b-code15_same_0c+code15_same_0d)/0.009375'
.meas tran code15_same_1a find v(topn) at=9685.500n
.meas tran code15_same_1b find v(topn) at=9748.000n
.meas tran code15_same_1c find v(topp) at=9685.500n
.meas tran code15_same_1d find v(topp) at=9748.000n
.meas tran code15_same_w4_lsb param='(code15_same_1a-code15_same_1b-code15_same_1c+code15_same_1d)/0.009375'
.meas tran code15_same_2a find v(topn) at=9810.500n
.meas tran code15_same_2b find v(topn) at=9873.000n
.meas tran code15_same_2c find v(topp) at=9810.500n
.meas tran code15_same_2d find v(topp) at=9873.000n
.meas tran code15_same_w4r_lsb param='(code15_same_2a-code15_same_2b-code15_same_2c+code15_same_2d)/0.009375'
.meas tran code15_same_3a find v(topp) at=9935.500n
.meas tran code15_same_3b find v(topp) at=9998.000n
.meas tran code15_same_3c find v(topn) at=9935.500n
.meas tran code15_same_3d find v(topn) at=9998.000n
.meas tran code15_same_w2_lsb param='(code15_same_3a-code15_same_3b-code15_same_3c+code15_same_3d)/0.009375'
.meas tran code15_same_4a find v(topn) at=10060.500n
.meas tran code15_same_4b find v(topn) at=10123.000n
.meas tran code15_same_4c find v(topp) at=10060.500n
.meas tran code15_same_4d find v(topp) at=10123.000n
.meas tran code15_same_w1_lsb param='(code15_same_4a-code15_same_4b-code15_same_4c+code15_same_4d)/0.009375'
.meas tran code15_same_redundant_err_pct param='100*(code15_same_w4r_lsb-code15_same_w4_lsb)/code15_same_w4_lsb'
.meas tran code15_same_unit_lsb param='(code15_same_w8_lsb+code15_same_w4_lsb+code15_same_w4r_lsb+code15_same_w2_lsb+code15_same_w1_lsb)/19'
.meas tran code15_same_w8_ratio_pct param='100*(code15_same_w8_lsb/(8*code15_same_unit_lsb)-1)'
.meas tran code15_same_w4_ratio_pct param='100*(code15_same_w4_lsb/(4*code15_same_unit_lsb)-1)'
.meas tran code15_same_w4r_ratio_pct param='100*(code15_same_w4r_lsb/(4*code15_same_unit_lsb)-1)'
.meas tran code15_same_w2_ratio_pct param='100*(code15_same_w2_lsb/(2*code15_same_unit_lsb)-1)'
.meas tran code15_same_w1_ratio_pct param='100*(code15_same_w1_lsb/(1*code15_same_unit_lsb)-1)'
.meas tran code15_other_0a find v(topn) at=11060.500n
.meas tran code15_other_0b find v(topn) at=11123.000n
.meas tran code15_other_0c find v(topp) at=11060.500n
.meas tran code15_other_0d find v(topp) at=11123.000n
.meas tran code15_other_w8_lsb param='(code15_other_0a-code15_other_0b-code15_other_0c+code15_other_0d)/0.009375'
.meas tran code15_other_1a find v(topn) at=11185.500n
.meas tran code15_other_1b find v(topn) at=11248.000n
.meas tran code15_other_1c find v(topp) at=11185.500n
.meas tran code15_other_1d find v(topp) at=11248.000n
.meas tran code15_other_w4_lsb param='(code15_other_1a-code15_other_1b-code15_other_1c+code15_other_1d)/0.009375'
.meas tran code15_other_2a find v(topp) at=11310.500n
.meas tran code15_other_2b find v(topp) at=11373.000n
.meas tran code15_other_2c find v(topn) at=11310.500n
.meas tran code15_other_2d find v(topn) at=11373.000n
.meas tran code15_other_w4r_lsb param='(code15_other_2a-code15_other_2b-code15_other_2c+code15_other_2d)/0.009375'
.meas tran code15_other_3a find v(topn) at=11435.500n
.meas tran code15_other_3b find v(topn) at=11498.000n
.meas tran code15_other_3c find v(topp) at=11435.500n
.meas tran code15_other_3d find v(topp) at=11498.000n
.meas tran code15_other_w2_lsb param='(code15_other_3a-code15_other_3b-code15_other_3c+code15_other_3d)/0.009375'
.meas tran code15_other_4a find v(topp) at=11560.500n
.meas tran code15_other_4b find v(topp) at=11623.000n
.meas tran code15_other_4c find v(topn) at=11560.500n
.meas tran code15_other_4d find v(topn) at=11623.000n
.meas tran code15_other_w1_lsb param='(code15_other_4a-code15_other_4b-code15_other_4c+code15_other_4d)/0.009375'
.meas tran code15_other_redundant_err_pct param='100*(code15_other_w4r_lsb-code15_other_w4_lsb)/code15_other_w4_lsb'
.meas tran code15_other_unit_lsb param='(code15_other_w8_lsb+code15_other_w4_lsb+code15_other_w4r_lsb+code15_other_w2_lsb+code15_other_w1_lsb)/19'
.meas tran code15_other_w8_ratio_pct param='100*(code15_other_w8_lsb/(8*code15_other_unit_lsb)-1)'
.meas tran code15_other_w4_ratio_pct param='100*(code15_other_w4_lsb/(4*code15_other_unit_lsb)-1)'
.meas tran code15_other_w4r_ratio_pct param='100*(code15_other_w4r_lsb/(4*code15_other_unit_lsb)-1)'
.meas tran code15_other_w2_ratio_pct param='100*(code15_other_w2_lsb/(2*code15_other_unit_lsb)-1)'
.meas tran code15_other_w1_ratio_pct param='100*(code15_other_w1_lsb/(1*code15_other_unit_lsb)-1)'
.meas tran code8_same_0a find v(topp) at=15560.500n
.meas tran code8_same_0b find v(topp) at=15623.000n
.meas tran code8_same_0c find v(topn) at=15560.500n
.meas tran code8_same_0d find v(topn) at=15623.000n
.meas tran code8_same_w8_lsb param='(code8_same_0a-code8_same_0b-code8_same_0c+code8_same_0d)/0.009375'
.meas tran code8_same_1a find v(topn) at=15685.500n
.meas tran code8_same_1b find v(topn) at=15748.000n
.meas tran code8_same_1c find v(topp) at=15685.500n
.meas tran code8_same_1d find v(topp) at=15748.000n
.meas tran code8_same_w4_lsb param='(code8_same_1a-code8_same_1b-code8_same_1c+code8_same_1d)/0.009375'
.meas tran code8_same_2a find v(topn) at=15810.500n
.meas tran code8_same_2b find v(topn) at=15873.000n
.meas tran code8_same_2c find v(topp) at=15810.500n
.meas tran code8_same_2d find v(topp) at=15873.000n
.meas tran code8_same_w4r_lsb param='(code8_same_2a-code8_same_2b-code8_same_2c+code8_same_2d)/0.009375'
.meas tran code8_same_3a find v(topp) at=15935.500n
.meas tran code8_same_3b find v(topp) at=15998.000n
.meas tran code8_same_3c find v(topn) at=15935.500n
.meas tran code8_same_3d find v(topn) at=15998.000n
.meas tran code8_same_w2_lsb param='(code8_same_3a-code8_same_3b-code8_same_3c+code8_same_3d)/0.009375'
.meas tran code8_same_4a find v(topn) at=16060.500n
.meas tran code8_same_4b find v(topn) at=16123.000n
.meas tran code8_same_4c find v(topp) at=16060.500n
.meas tran code8_same_4d find v(topp) at=16123.000n
.meas tran code8_same_w1_lsb param='(code8_same_4a-code8_same_4b-code8_same_4c+code8_same_4d)/0.009375'
.meas tran code8_same_redundant_err_pct param='100*(code8_same_w4r_lsb-code8_same_w4_lsb)/code8_same_w4_lsb'
.meas tran code8_same_unit_lsb param='(code8_same_w8_lsb+code8_same_w4_lsb+code8_same_w4r_lsb+code8_same_w2_lsb+code8_same_w1_lsb)/19'
.meas tran code8_same_w8_ratio_pct param='100*(code8_same_w8_lsb/(8*code8_same_unit_lsb)-1)'
.meas tran code8_same_w4_ratio_pct param='100*(code8_same_w4_lsb/(4*code8_same_unit_lsb)-1)'
.meas tran code8_same_w4r_ratio_pct param='100*(code8_same_w4r_lsb/(4*code8_same_unit_lsb)-1)'
.meas tran code8_same_w2_ratio_pct param='100*(code8_same_w2_lsb/(2*code8_same_unit_lsb)-1)'
.meas tran code8_same_w1_ratio_pct param='100*(code8_same_w1_lsb/(1*code8_same_unit_lsb)-1)'
.meas tran code8_other_0a find v(topn) at=17060.500n
.meas tran code8_other_0b find v(topn) at=17123.000n
.meas tran code8_other_0c find v(topp) at=17060.500n
.meas tran code8_other_0d find v(topp) at=17123.000n
.meas tran code8_other_w8_lsb param='(code8_other_0a-code8_other_0b-code8_other_0c+code8_other_0d)/0.009375'
.meas tran code8_other_1a find v(topn) at=17185.500n
.meas tran code8_other_1b find v(topn) at=17248.000n
.meas tran code8_other_1c find v(topp) at=17185.500n
.meas tran code8_other_1d find v(topp) at=17248.000n
.meas tran code8_other_w4_lsb param='(code8_other_1a-code8_other_1b-code8_other_1c+code8_other_1d)/0.009375'
.meas tran code8_other_2a find v(topp) at=17310.500n
.meas tran code8_other_2b find v(topp) at=17373.000n
.meas tran code8_other_2c find v(topn) at=17310.500n
.meas tran code8_other_2d find v(topn) at=17373.000n
.meas tran code8_other_w4r_lsb param='(code8_other_2a-code8_other_2b-code8_other_2c+code8_other_2d)/0.009375'
.meas tran code8_other_3a find v(topn) at=17435.500n
.meas tran code8_other_3b find v(topn) at=17498.000n
.meas tran code8_other_3c find v(topp) at=17435.500n
.meas tran code8_other_3d find v(topp) at=17498.000n
.meas tran code8_other_w2_lsb param='(code8_other_3a-code8_other_3b-code8_other_3c+code8_other_3d)/0.009375'
.meas tran code8_other_4a find v(topp) at=17560.500n
.meas tran code8_other_4b find v(topp) at=17623.000n
.meas tran code8_other_4c find v(topn) at=17560.500n
.meas tran code8_other_4d find v(topn) at=17623.000n
.meas tran code8_other_w1_lsb param='(code8_other_4a-code8_other_4b-code8_other_4c+code8_other_4d)/0.009375'
.meas tran code8_other_redundant_err_pct param='100*(code8_other_w4r_lsb-code8_other_w4_lsb)/code8_other_w4_lsb'
.meas tran code8_other_unit_lsb param='(code8_other_w8_lsb+code8_other_w4_lsb+code8_other_w4r_lsb+code8_other_w2_lsb+code8_other_w1_lsb)/19'
.meas tran code8_other_w8_ratio_pct param='100*(code8_other_w8_lsb/(8*code8_other_unit_lsb)-1)'
.meas tran code8_other_w4_ratio_pct param='100*(code8_other_w4_lsb/(4*code8_other_unit_lsb)-1)'
.meas tran code8_other_w4r_ratio_pct param='100*(code8_other_w4r_lsb/(4*code8_other_unit_lsb)-1)'
.meas tran code8_other_w2_ratio_pct param='100*(code8_other_w2_lsb/(2*code8_other_unit_lsb)-1)'
.meas tran code8_other_w1_ratio_pct param='100*(code8_other_w1_lsb/(1*code8_other_unit_lsb)-1)'

* worst redundant step of the six cases
.meas tran redundant_err_max_pct param='max(max(max(max(max(abs(code0_same_redundant_err_pct),abs(code0_other_redundant_err_pct)),abs(code15_same_redundant_err_pct)),abs(code15_other_redundant_err_pct)),abs(code8_same_redundant_err_pct)),abs(code8_other_redundant_err_pct))'

* each weight against its count
* The unit is the sum of the five steps over the 19 LSB that they should make,
* per code and case. w4 takes the first and the redundant weight-4 steps.
.meas tran w8_ratio_err_pct param='max(max(max(max(max(abs(code0_same_w8_ratio_pct),abs(code0_other_w8_ratio_pct)),abs(code15_same_w8_ratio_pct)),abs(code15_other_w8_ratio_pct)),abs(code8_same_w8_ratio_pct)),abs(code8_other_w8_ratio_pct))'
.meas tran w4_ratio_err_pct param='max(max(max(max(max(max(max(max(max(max(max(abs(code0_same_w4_ratio_pct),abs(code0_other_w4_ratio_pct)),abs(code15_same_w4_ratio_pct)),abs(code15_other_w4_ratio_pct)),abs(code8_same_w4_ratio_pct)),abs(code8_other_w4_ratio_pct)),abs(code0_same_w4r_ratio_pct)),abs(code0_other_w4r_ratio_pct)),abs(code15_same_w4r_ratio_pct)),abs(code15_other_w4r_ratio_pct)),abs(code8_same_w4r_ratio_pct)),abs(code8_other_w4r_ratio_pct))'
.meas tran w2_ratio_err_pct param='max(max(max(max(max(abs(code0_same_w2_ratio_pct),abs(code0_other_w2_ratio_pct)),abs(code15_same_w2_ratio_pct)),abs(code15_other_w2_ratio_pct)),abs(code8_same_w2_ratio_pct)),abs(code8_other_w2_ratio_pct))'
.meas tran w1_ratio_err_pct param='max(max(max(max(max(abs(code0_same_w1_ratio_pct),abs(code0_other_w1_ratio_pct)),abs(code15_same_w1_ratio_pct)),abs(code15_other_w1_ratio_pct)),abs(code8_same_w1_ratio_pct)),abs(code8_other_w1_ratio_pct))'
.meas tran ratio_err_max_pct param='max(max(max(w8_ratio_err_pct,w4_ratio_err_pct),w2_ratio_err_pct),w1_ratio_err_pct)'

* trim gain
* The gain at a code is its mean unit over both cases, against code 8. The
* step is taken from codes 0, 8 and 15 with their spacing, in % of the
* mid-range gain (the mean of codes 0 and 15), which should be 1/30.
.meas tran unit0_lsb param='(code0_same_unit_lsb+code0_other_unit_lsb)/2'
.meas tran unit8_lsb param='(code8_same_unit_lsb+code8_other_unit_lsb)/2'
.meas tran unit15_lsb param='(code15_same_unit_lsb+code15_other_unit_lsb)/2'
.meas tran gain0_rel param='unit0_lsb/unit8_lsb'
.meas tran gain15_rel param='unit15_lsb/unit8_lsb'
.meas tran gain_mid_lsb param='(unit0_lsb+unit15_lsb)/2'
.meas tran reach_low param='unit0_lsb/gain_mid_lsb'
.meas tran reach_high param='unit15_lsb/gain_mid_lsb'
.meas tran trim_step_low_pct param='100*(unit8_lsb-unit0_lsb)/8/gain_mid_lsb'
.meas tran trim_step_high_pct param='100*(unit15_lsb-unit8_lsb)/7/gain_mid_lsb'
.meas tran trim_step_min_pct param='min(trim_step_low_pct,trim_step_high_pct)'
.meas tran trim_step_max_pct param='max(trim_step_low_pct,trim_step_high_pct)'

* power at 100 kS/s and standby
* One conversion's charge plus the idle current over the rest of a 10 us period.
.meas tran q_vdd integ i(vsup) from=16500n to=17800n
.meas tran q_ref integ i(vref_src) from=16500n to=17800n
.meas tran ivdd_idle avg i(vsup) from=18000n to=18900n
.meas tran iref_idle avg i(vref_src) from=18000n to=18900n
.meas tran power_vdd_uw param='-(q_vdd+ivdd_idle*8.7u)*vdd/10u*1e6'
.meas tran power_string_uw param='-iref_idle*vref*1e6'
.meas tran power_pulse_vref_uw param='-(q_ref-iref_idle*1.3u)*vref/10u*1e6'
.meas tran istandby_vdd avg i(vsup) from=22000n to=23000n
.meas tran istandby_vref avg i(vref_src) from=22000n to=23000n
.meas tran vrst_end find v(xdut.vrst) at=23000n
.meas tran standby_vdd_na param='-istandby_vdd*1e9'
.meas tran standby_vref_na param='-istandby_vref*1e9'
.meas tran standby_vrst_mv param='vrst_end*1e3'
.end
