* ci_dac five-step sequence on 820 fF top plates, trim codes 0, 8 and 15

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
vpre_src pre_in 0 1.25

* control drivers
ven en_src 0 pwl(0 0 100.000n 0 100.500n {vdd} 90000.000n {vdd} 90000.500n 0)
xben en_src 0 0 vdd_drv vdd_drv en_drv sky130_fd_sc_hd__buf_2
vfire fire_src 0 pwl(0 0 16562.500n 0 16563.000n {vdd} 16625.000n {vdd} 16625.500n 0 16687.500n 0 16688.000n {vdd} 16750.000n {vdd} 16750.500n 0 16812.500n 0 16813.000n {vdd} 16875.000n {vdd} 16875.500n 0 16937.500n 0 16938.000n {vdd} 17000.000n {vdd} 17000.500n 0 17062.500n 0 17063.000n {vdd} 17125.000n {vdd} 17125.500n 0 26562.500n 0 26563.000n {vdd} 26625.000n {vdd} 26625.500n 0 26687.500n 0 26688.000n {vdd} 26750.000n {vdd} 26750.500n 0 26812.500n 0 26813.000n {vdd} 26875.000n {vdd} 26875.500n 0 26937.500n 0 26938.000n {vdd} 27000.000n {vdd} 27000.500n 0 27062.500n 0 27063.000n {vdd} 27125.000n {vdd} 27125.500n 0 46562.500n 0 46563.000n {vdd} 46625.000n {vdd} 46625.500n 0 46687.500n 0 46688.000n {vdd} 46750.000n {vdd} 46750.500n 0 46812.500n 0 46813.000n {vdd} 46875.000n {vdd} 46875.500n 0 46937.500n 0 46938.000n {vdd} 47000.000n {vdd} 47000.500n 0 47062.500n 0 47063.000n {vdd} 47125.000n {vdd} 47125.500n 0 56562.500n 0 56563.000n {vdd} 56625.000n {vdd} 56625.500n 0 56687.500n 0 56688.000n {vdd} 56750.000n {vdd} 56750.500n 0 56812.500n 0 56813.000n {vdd} 56875.000n {vdd} 56875.500n 0 56937.500n 0 56938.000n {vdd} 57000.000n {vdd} 57000.500n 0 57062.500n 0 57063.000n {vdd} 57125.000n {vdd} 57125.500n 0 76562.500n 0 76563.000n {vdd} 76625.000n {vdd} 76625.500n 0 76687.500n 0 76688.000n {vdd} 76750.000n {vdd} 76750.500n 0 76812.500n 0 76813.000n {vdd} 76875.000n {vdd} 76875.500n 0 76937.500n 0 76938.000n {vdd} 77000.000n {vdd} 77000.500n 0 77062.500n 0 77063.000n {vdd} 77125.000n {vdd} 77125.500n 0 86562.500n 0 86563.000n {vdd} 86625.000n {vdd} 86625.500n 0 86687.500n 0 86688.000n {vdd} 86750.000n {vdd} 86750.500n 0 86812.500n 0 86813.000n {vdd} 86875.000n {vdd} 86875.500n 0 86937.500n 0 86938.000n {vdd} 87000.000n {vdd} 87000.500n 0 87062.500n 0 87063.000n {vdd} 87125.000n {vdd} 87125.500n 0)
xbfire fire_src 0 0 vdd_drv vdd_drv fire_drv sky130_fd_sc_hd__buf_2
vpgen pgen_src 0 pwl(0 0 16375.000n 0 16375.500n {vdd} 17125.000n {vdd} 17125.500n 0 26375.000n 0 26375.500n {vdd} 27125.000n {vdd} 27125.500n 0 46375.000n 0 46375.500n {vdd} 47125.000n {vdd} 47125.500n 0 56375.000n 0 56375.500n {vdd} 57125.000n {vdd} 57125.500n 0 76375.000n 0 76375.500n {vdd} 77125.000n {vdd} 77125.500n 0 86375.000n 0 86375.500n {vdd} 87125.000n {vdd} 87125.500n 0)
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen_drv sky130_fd_sc_hd__buf_2
vpre pre_src 0 pwl(0 0 16000.000n 0 16000.500n {vdd} 16312.500n {vdd} 16313.000n 0 26000.000n 0 26000.500n {vdd} 26312.500n {vdd} 26313.000n 0 46000.000n 0 46000.500n {vdd} 46312.500n {vdd} 46313.000n 0 56000.000n 0 56000.500n {vdd} 56312.500n {vdd} 56313.000n 0 76000.000n 0 76000.500n {vdd} 76312.500n {vdd} 76313.000n 0 86000.000n 0 86000.500n {vdd} 86312.500n {vdd} 86313.000n 0)
xbpre pre_src 0 0 vdd_drv vdd_drv pre_drv sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 pwl(0 0 60050.000n 0 60050.500n {vdd})
xbtrim0 trim0_src 0 0 vdd_drv vdd_drv trim0_drv sky130_fd_sc_hd__buf_2
vtrim1 trim1_src 0 pwl(0 0 60050.000n 0 60050.500n {vdd})
xbtrim1 trim1_src 0 0 vdd_drv vdd_drv trim1_drv sky130_fd_sc_hd__buf_2
vtrim2 trim2_src 0 pwl(0 0 60050.000n 0 60050.500n {vdd})
xbtrim2 trim2_src 0 0 vdd_drv vdd_drv trim2_drv sky130_fd_sc_hd__buf_2
vtrim3 trim3_src 0 pwl(0 0 30050.000n 0 30050.500n {vdd})
xbtrim3 trim3_src 0 0 vdd_drv vdd_drv trim3_drv sky130_fd_sc_hd__buf_2
varmp3 armp3_src 0 pwl(0 0 16562.500n 0 16563.000n {vdd} 17125.000n {vdd} 17125.500n 0 26562.500n 0 26563.000n {vdd} 27125.000n {vdd} 27125.500n 0 46562.500n 0 46563.000n {vdd} 47125.000n {vdd} 47125.500n 0 56562.500n 0 56563.000n {vdd} 57125.000n {vdd} 57125.500n 0 76562.500n 0 76563.000n {vdd} 77125.000n {vdd} 77125.500n 0 86562.500n 0 86563.000n {vdd} 87125.000n {vdd} 87125.500n 0)
xbarmp3 armp3_src 0 0 vdd_drv vdd_drv armp3_drv sky130_fd_sc_hd__buf_2
varmp2 armp2_src 0 pwl(0 0 26812.500n 0 26813.000n {vdd} 27125.000n {vdd} 27125.500n 0 56812.500n 0 56813.000n {vdd} 57125.000n {vdd} 57125.500n 0 86812.500n 0 86813.000n {vdd} 87125.000n {vdd} 87125.500n 0)
xbarmp2 armp2_src 0 0 vdd_drv vdd_drv armp2_drv sky130_fd_sc_hd__buf_2
varmp1 armp1_src 0 pwl(0 0 16937.500n 0 16938.000n {vdd} 17125.000n {vdd} 17125.500n 0 46937.500n 0 46938.000n {vdd} 47125.000n {vdd} 47125.500n 0 76937.500n 0 76938.000n {vdd} 77125.000n {vdd} 77125.500n 0)
xbarmp1 armp1_src 0 0 vdd_drv vdd_drv armp1_drv sky130_fd_sc_hd__buf_2
varmp0 armp0_src 0 pwl(0 0 27062.500n 0 27063.000n {vdd} 27125.000n {vdd} 27125.500n 0 57062.500n 0 57063.000n {vdd} 57125.000n {vdd} 57125.500n 0 87062.500n 0 87063.000n {vdd} 87125.000n {vdd} 87125.500n 0)
xbarmp0 armp0_src 0 0 vdd_drv vdd_drv armp0_drv sky130_fd_sc_hd__buf_2
varmn3 armn3_src 0 pwl(0 0)
xbarmn3 armn3_src 0 0 vdd_drv vdd_drv armn3_drv sky130_fd_sc_hd__buf_2
varmn2 armn2_src 0 pwl(0 0 16687.500n 0 16688.000n {vdd} 16750.000n {vdd} 16750.500n 0 16812.500n 0 16813.000n {vdd} 17125.000n {vdd} 17125.500n 0 26687.500n 0 26688.000n {vdd} 26750.000n {vdd} 26750.500n 0 46687.500n 0 46688.000n {vdd} 46750.000n {vdd} 46750.500n 0 46812.500n 0 46813.000n {vdd} 47125.000n {vdd} 47125.500n 0 56687.500n 0 56688.000n {vdd} 56750.000n {vdd} 56750.500n 0 76687.500n 0 76688.000n {vdd} 76750.000n {vdd} 76750.500n 0 76812.500n 0 76813.000n {vdd} 77125.000n {vdd} 77125.500n 0 86687.500n 0 86688.000n {vdd} 86750.000n {vdd} 86750.500n 0)
xbarmn2 armn2_src 0 0 vdd_drv vdd_drv armn2_drv sky130_fd_sc_hd__buf_2
varmn1 armn1_src 0 pwl(0 0 26937.500n 0 26938.000n {vdd} 27125.000n {vdd} 27125.500n 0 56937.500n 0 56938.000n {vdd} 57125.000n {vdd} 57125.500n 0 86937.500n 0 86938.000n {vdd} 87125.000n {vdd} 87125.500n 0)
xbarmn1 armn1_src 0 0 vdd_drv vdd_drv armn1_drv sky130_fd_sc_hd__buf_2
varmn0 armn0_src 0 pwl(0 0 17062.500n 0 17063.000n {vdd} 17125.000n {vdd} 17125.500n 0 47062.500n 0 47063.000n {vdd} 47125.000n {vdd} 47125.500n 0 77062.500n 0 77063.000n {vdd} 77125.000n {vdd} 77125.500n 0)
xbarmn0 armn0_src 0 0 vdd_drv vdd_drv armn0_drv sky130_fd_sc_hd__buf_2
vselp3 selp3_src 0 pwl(0 0 16562.500n 0 16563.000n {vdd} 16625.000n {vdd} 16625.500n 0 17125.000n 0 17125.500n {vdd} 17187.500n {vdd} 17188.000n 0 26562.500n 0 26563.000n {vdd} 26625.000n {vdd} 26625.500n 0 27125.000n 0 27125.500n {vdd} 27187.500n {vdd} 27188.000n 0 46562.500n 0 46563.000n {vdd} 46625.000n {vdd} 46625.500n 0 47125.000n 0 47125.500n {vdd} 47187.500n {vdd} 47188.000n 0 56562.500n 0 56563.000n {vdd} 56625.000n {vdd} 56625.500n 0 57125.000n 0 57125.500n {vdd} 57187.500n {vdd} 57188.000n 0 76562.500n 0 76563.000n {vdd} 76625.000n {vdd} 76625.500n 0 77125.000n 0 77125.500n {vdd} 77187.500n {vdd} 77188.000n 0 86562.500n 0 86563.000n {vdd} 86625.000n {vdd} 86625.500n 0 87125.000n 0 87125.500n {vdd} 87187.500n {vdd} 87188.000n 0)
xbselp3 selp3_src 0 0 vdd_drv vdd_drv selp3_drv sky130_fd_sc_hd__buf_2
vselp2 selp2_src 0 pwl(0 0 26812.500n 0 26813.000n {vdd} 26875.000n {vdd} 26875.500n 0 27125.000n 0 27125.500n {vdd} 27187.500n {vdd} 27188.000n 0 56812.500n 0 56813.000n {vdd} 56875.000n {vdd} 56875.500n 0 57125.000n 0 57125.500n {vdd} 57187.500n {vdd} 57188.000n 0 86812.500n 0 86813.000n {vdd} 86875.000n {vdd} 86875.500n 0 87125.000n 0 87125.500n {vdd} 87187.500n {vdd} 87188.000n 0)
xbselp2 selp2_src 0 0 vdd_drv vdd_drv selp2_drv sky130_fd_sc_hd__buf_2
vselp1 selp1_src 0 pwl(0 0 16937.500n 0 16938.000n {vdd} 17000.000n {vdd} 17000.500n 0 17125.000n 0 17125.500n {vdd} 17187.500n {vdd} 17188.000n 0 46937.500n 0 46938.000n {vdd} 47000.000n {vdd} 47000.500n 0 47125.000n 0 47125.500n {vdd} 47187.500n {vdd} 47188.000n 0 76937.500n 0 76938.000n {vdd} 77000.000n {vdd} 77000.500n 0 77125.000n 0 77125.500n {vdd} 77187.500n {vdd} 77188.000n 0)
xbselp1 selp1_src 0 0 vdd_drv vdd_drv selp1_drv sky130_fd_sc_hd__buf_2
vselp0 selp0_src 0 pwl(0 0 27062.500n 0 27063.000n {vdd} 27187.500n {vdd} 27188.000n 0 57062.500n 0 57063.000n {vdd} 57187.500n {vdd} 57188.000n 0 87062.500n 0 87063.000n {vdd} 87187.500n {vdd} 87188.000n 0)
xbselp0 selp0_src 0 0 vdd_drv vdd_drv selp0_drv sky130_fd_sc_hd__buf_2
vseln3 seln3_src 0 pwl(0 0)
xbseln3 seln3_src 0 0 vdd_drv vdd_drv seln3_drv sky130_fd_sc_hd__buf_2
vseln2 seln2_src 0 pwl(0 0 16687.500n 0 16688.000n {vdd} 16875.000n {vdd} 16875.500n 0 17125.000n 0 17125.500n {vdd} 17187.500n {vdd} 17188.000n 0 26687.500n 0 26688.000n {vdd} 26812.500n {vdd} 26813.000n 0 27125.000n 0 27125.500n {vdd} 27187.500n {vdd} 27188.000n 0 46687.500n 0 46688.000n {vdd} 46875.000n {vdd} 46875.500n 0 47125.000n 0 47125.500n {vdd} 47187.500n {vdd} 47188.000n 0 56687.500n 0 56688.000n {vdd} 56812.500n {vdd} 56813.000n 0 57125.000n 0 57125.500n {vdd} 57187.500n {vdd} 57188.000n 0 76687.500n 0 76688.000n {vdd} 76875.000n {vdd} 76875.500n 0 77125.000n 0 77125.500n {vdd} 77187.500n {vdd} 77188.000n 0 86687.500n 0 86688.000n {vdd} 86812.500n {vdd} 86813.000n 0 87125.000n 0 87125.500n {vdd} 87187.500n {vdd} 87188.000n 0)
xbseln2 seln2_src 0 0 vdd_drv vdd_drv seln2_drv sky130_fd_sc_hd__buf_2
vseln1 seln1_src 0 pwl(0 0 26937.500n 0 26938.000n {vdd} 27000.000n {vdd} 27000.500n 0 27125.000n 0 27125.500n {vdd} 27187.500n {vdd} 27188.000n 0 56937.500n 0 56938.000n {vdd} 57000.000n {vdd} 57000.500n 0 57125.000n 0 57125.500n {vdd} 57187.500n {vdd} 57188.000n 0 86937.500n 0 86938.000n {vdd} 87000.000n {vdd} 87000.500n 0 87125.000n 0 87125.500n {vdd} 87187.500n {vdd} 87188.000n 0)
xbseln1 seln1_src 0 0 vdd_drv vdd_drv seln1_drv sky130_fd_sc_hd__buf_2
vseln0 seln0_src 0 pwl(0 0 17062.500n 0 17063.000n {vdd} 17187.500n {vdd} 17188.000n 0 47062.500n 0 47063.000n {vdd} 47187.500n {vdd} 47188.000n 0 77062.500n 0 77063.000n {vdd} 77187.500n {vdd} 77188.000n 0)
xbseln0 seln0_src 0 0 vdd_drv vdd_drv seln0_drv sky130_fd_sc_hd__buf_2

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
+ fire_drv pgen_drv en_drv trim3_drv trim2_drv trim1_drv trim0_drv vref vdd 0 ci_dac

.save v(topp) v(topn) v(xdut.vrst) i(vsup) i(vref_src)
.tran 2n 94.0u 0 10n

* steps
.meas tran code0_same_0a find v(topp) at=16560.500n
.meas tran code0_same_0b find v(topp) at=16623.000n
.meas tran code0_same_0c find v(topn) at=16560.500n
.meas tran code0_same_0d find v(topn) at=16623.000n
.meas tran code0_same_w8_lsb param='(code0_same_0a-code0_same_0b-code0_same_0c+code0_same_0d)/0.009375'
.meas tran code0_same_1a find v(topn) at=16685.500n
.meas tran code0_same_1b find v(topn) at=16748.000n
.meas tran code0_same_1c find v(topp) at=16685.500n
.meas tran code0_same_1d find v(topp) at=16748.000n
.meas tran code0_same_w4_lsb param='(code0_same_1a-code0_same_1b-code0_same_1c+code0_same_1d)/0.009375'
.meas tran code0_same_2a find v(topn) at=16810.500n
.meas tran code0_same_2b find v(topn) at=16873.000n
.meas tran code0_same_2c find v(topp) at=16810.500n
.meas tran code0_same_2d find v(topp) at=16873.000n
.meas tran code0_same_w4r_lsb param='(code0_same_2a-code0_same_2b-code0_same_2c+code0_same_2d)/0.009375'
.meas tran code0_same_3a find v(topp) at=16935.500n
.meas tran code0_same_3b find v(topp) at=16998.000n
.meas tran code0_same_3c find v(topn) at=16935.500n
.meas tran code0_same_3d find v(topn) at=16998.000n
.meas tran code0_same_w2_lsb param='(code0_same_3a-code0_same_3b-code0_same_3c+code0_same_3d)/0.009375'
.meas tran code0_same_4a find v(topn) at=17060.500n
.meas tran code0_same_4b find v(topn) at=17123.000n
.meas tran code0_same_4c find v(topp) at=17060.500n
.meas tran code0_same_4d find v(topp) at=17123.000n
.meas tran code0_same_w1_lsb param='(code0_same_4a-code0_same_4b-code0_same_4c+code0_same_4d)/0.009375'
.meas tran code0_same_redundant_err_pct param='100*(code0_same_w4r_lsb-code0_same_w4_lsb)/code0_same_w4_lsb'
.meas tran code0_other_0a find v(topp) at=26560.500n
.meas tran code0_other_0b find v(topp) at=26623.000n
.meas tran code0_other_0c find v(topn) at=26560.500n
.meas tran code0_other_0d find v(topn) at=26623.000n
.meas tran code0_other_w8_lsb param='(code0_other_0a-code0_other_0b-code0_other_0c+code0_other_0d)/0.009375'
.meas tran code0_other_1a find v(topn) at=26685.500n
.meas tran code0_other_1b find v(topn) at=26748.000n
.meas tran code0_other_1c find v(topp) at=26685.500n
.meas tran code0_other_1d find v(topp) at=26748.000n
.meas tran code0_other_w4_lsb param='(code0_other_1a-code0_other_1b-code0_other_1c+code0_other_1d)/0.009375'
.meas tran code0_other_2a find v(topp) at=26810.500n
.meas tran code0_other_2b find v(topp) at=26873.000n
.meas tran code0_other_2c find v(topn) at=26810.500n
.meas tran code0_other_2d find v(topn) at=26873.000n
.meas tran code0_other_w4r_lsb param='(code0_other_2a-code0_other_2b-code0_other_2c+code0_other_2d)/0.009375'
.meas tran code0_other_3a find v(topn) at=26935.500n
.meas tran code0_other_3b find v(topn) at=26998.000n
.meas tran code0_other_3c find v(topp) at=26935.500n
.meas tran code0_other_3d find v(topp) at=26998.000n
.meas tran code0_other_w2_lsb param='(code0_other_3a-code0_other_3b-code0_other_3c+code0_other_3d)/0.009375'
.meas tran code0_other_4a find v(topp) at=27060.500n
.meas tran code0_other_4b find v(topp) at=27123.000n
.meas tran code0_other_4c find v(topn) at=27060.500n
.meas tran code0_other_4d find v(topn) at=27123.000n
.meas tran code0_other_w1_lsb param='(code0_other_4a-code0_other_4b-code0_other_4c+code0_other_4d)/0.009375'
.meas tran code0_other_redundant_err_pct param='100*(code0_other_w4r_lsb-code0_other_w4_lsb)/code0_other_w4_lsb'
.meas tran code8_same_0a find v(topp) at=46560.500n
.meas tran code8_same_0b find v(topp) at=46623.000n
.meas tran code8_same_0c find v(topn) at=46560.500n
.meas tran code8_same_0d find v(topn) at=46623.000n
.meas tran code8_same_w8_lsb param='(code8_same_0a-code8_same_0b-code8_same_0c+code8_same_0d)/0.009375'
.meas tran code8_same_1a find v(topn) at=46685.500n
.meas tran code8_same_1b find v(topn) at=46748.000n
.meas tran code8_same_1c find v(topp) at=46685.500n
.meas tran code8_same_1d find v(topp) at=46748.000n
.meas tran code8_same_w4_lsb param='(code8_same_1a-code8_same_1b-code8_same_1c+code8_same_1d)/0.009375'
.meas tran code8_same_2a find v(topn) at=46810.500n
.meas tran code8_same_2b find v(topn) at=46873.000n
.meas tran code8_same_2c find v(topp) at=46810.500n
.meas tran code8_same_2d find v(topp) at=46873.000n
.meas tran code8_same_w4r_lsb param='(code8_same_2a-code8_same_2b-code8_same_2c+code8_same_2d)/0.009375'
.meas tran code8_same_3a find v(topp) at=46935.500n
.meas tran code8_same_3b find v(topp) at=46998.000n
.meas tran code8_same_3c find v(topn) at=46935.500n
.meas tran code8_same_3d find v(topn) at=46998.000n
.meas tran code8_same_w2_lsb param='(code8_same_3a-code8_same_3b-code8_same_3c+code8_same_3d)/0.009375'
.meas tran code8_same_4a find v(topn) at=47060.500n
.meas tran code8_same_4b find v(topn) at=47123.000n
.meas tran code8_same_4c find v(topp) at=47060.500n
.meas tran code8_same_4d find v(topp) at=47123.000n
.meas tran code8_same_w1_lsb param='(code8_same_4a-code8_same_4b-code8_same_4c+code8_same_4d)/0.009375'
.meas tran code8_same_redundant_err_pct param='100*(code8_same_w4r_lsb-code8_same_w4_lsb)/code8_same_w4_lsb'
.meas tran code8_other_0a find v(topp) at=56560.500n
.meas tran code8_other_0b find v(topp) at=56623.000n
.meas tran code8_other_0c find v(topn) at=56560.500n
.meas tran code8_other_0d find v(topn) at=56623.000n
.meas tran code8_other_w8_lsb param='(code8_other_0a-code8_other_0b-code8_other_0c+code8_other_0d)/0.009375'
.meas tran code8_other_1a find v(topn) at=56685.500n
.meas tran code8_other_1b find v(topn) at=56748.000n
.meas tran code8_other_1c find v(topp) at=56685.500n
.meas tran code8_other_1d find v(topp) at=56748.000n
.meas tran code8_other_w4_lsb param='(code8_other_1a-code8_other_1b-code8_other_1c+code8_other_1d)/0.009375'
.meas tran code8_other_2a find v(topp) at=56810.500n
.meas tran code8_other_2b find v(topp) at=56873.000n
.meas tran code8_other_2c find v(topn) at=56810.500n
.meas tran code8_other_2d find v(topn) at=56873.000n
.meas tran code8_other_w4r_lsb param='(code8_other_2a-code8_other_2b-code8_other_2c+code8_other_2d)/0.009375'
.meas tran code8_other_3a find v(topn) at=56935.500n
.meas tran code8_other_3b find v(topn) at=56998.000n
.meas tran code8_other_3c find v(topp) at=56935.500n
.meas tran code8_other_3d find v(topp) at=56998.000n
.meas tran code8_other_w2_lsb param='(code8_other_3a-code8_other_3b-code8_other_3c+code8_other_3d)/0.009375'
.meas tran code8_other_4a find v(topp) at=57060.500n
.meas tran code8_other_4b find v(topp) at=57123.000n
.meas tran code8_other_4c find v(topn) at=57060.500n
.meas tran code8_other_4d find v(topn) at=57123.000n
.meas tran code8_other_w1_lsb param='(code8_other_4a-code8_other_4b-code8_other_4c+code8_other_4d)/0.009375'
.meas tran code8_other_redundant_err_pct param='100*(code8_other_w4r_lsb-code8_other_w4_lsb)/code8_other_w4_lsb'
.meas tran code15_same_0a find v(topp) at=76560.500n
.meas tran code15_same_0b find v(topp) at=76623.000n
.meas tran code15_same_0c find v(topn) at=76560.500n
.meas tran code15_same_0d find v(topn) at=76623.000n
.meas tran code15_same_w8_lsb param='(code15_same_0a-code15_same_0b-code15_same_0c+code15_same_0d)/0.009375'
.meas tran code15_same_1a find v(topn) at=76685.500n
.meas tran code15_same_1b find v(topn) at=76748.000n
.meas tran code15_same_1c find v(topp) at=76685.500n
.meas tran code15_same_1d find v(topp) at=76748.000n
.meas tran code15_same_w4_lsb param='(code15_same_1a-code15_same_1b-code15_same_1c+code15_same_1d)/0.009375'
.meas tran code15_same_2a find v(topn) at=76810.500n
.meas tran code15_same_2b find v(topn) at=76873.000n
.meas tran code15_same_2c find v(topp) at=76810.500n
.meas tran code15_same_2d find v(topp) at=76873.000n
.meas tran code15_same_w4r_lsb param='(code15_same_2a-code15_same_2b-code15_same_2c+code15_same_2d)/0.009375'
.meas tran code15_same_3a find v(topp) at=76935.500n
.meas tran code15_same_3b find v(topp) at=76998.000n
.meas tran code15_same_3c find v(topn) at=76935.500n
.meas tran code15_same_3d find v(topn) at=76998.000n
.meas tran code15_same_w2_lsb param='(code15_same_3a-code15_same_3b-code15_same_3c+code15_same_3d)/0.009375'
.meas tran code15_same_4a find v(topn) at=77060.500n
.meas tran code15_same_4b find v(topn) at=77123.000n
.meas tran code15_same_4c find v(topp) at=77060.500n
.meas tran code15_same_4d find v(topp) at=77123.000n
.meas tran code15_same_w1_lsb param='(code15_same_4a-code15_same_4b-code15_same_4c+code15_same_4d)/0.009375'
.meas tran code15_same_redundant_err_pct param='100*(code15_same_w4r_lsb-code15_same_w4_lsb)/code15_same_w4_lsb'
.meas tran code15_other_0a find v(topp) at=86560.500n
.meas tran code15_other_0b find v(topp) at=86623.000n
.meas tran code15_other_0c find v(topn) at=86560.500n
.meas tran code15_other_0d find v(topn) at=86623.000n
.meas tran code15_other_w8_lsb param='(code15_other_0a-code15_other_0b-code15_other_0c+code15_other_0d)/0.009375'
.meas tran code15_other_1a find v(topn) at=86685.500n
.meas tran code15_other_1b find v(topn) at=86748.000n
.meas tran code15_other_1c find v(topp) at=86685.500n
.meas tran code15_other_1d find v(topp) at=86748.000n
.meas tran code15_other_w4_lsb param='(code15_other_1a-code15_other_1b-code15_other_1c+code15_other_1d)/0.009375'
.meas tran code15_other_2a find v(topp) at=86810.500n
.meas tran code15_other_2b find v(topp) at=86873.000n
.meas tran code15_other_2c find v(topn) at=86810.500n
.meas tran code15_other_2d find v(topn) at=86873.000n
.meas tran code15_other_w4r_lsb param='(code15_other_2a-code15_other_2b-code15_other_2c+code15_other_2d)/0.009375'
.meas tran code15_other_3a find v(topn) at=86935.500n
.meas tran code15_other_3b find v(topn) at=86998.000n
.meas tran code15_other_3c find v(topp) at=86935.500n
.meas tran code15_other_3d find v(topp) at=86998.000n
.meas tran code15_other_w2_lsb param='(code15_other_3a-code15_other_3b-code15_other_3c+code15_other_3d)/0.009375'
.meas tran code15_other_4a find v(topp) at=87060.500n
.meas tran code15_other_4b find v(topp) at=87123.000n
.meas tran code15_other_4c find v(topn) at=87060.500n
.meas tran code15_other_4d find v(topn) at=87123.000n
.meas tran code15_other_w1_lsb param='(code15_other_4a-code15_other_4b-code15_other_4c+code15_other_4d)/0.009375'
.meas tran code15_other_redundant_err_pct param='100*(code15_other_w4r_lsb-code15_other_w4_lsb)/code15_other_w4_lsb'

* worst redundant step of the six cases
.meas tran redundant_err_max_pct param='max(max(max(max(max(abs(code0_same_redundant_err_pct),abs(code0_other_redundant_err_pct)),abs(code8_same_redundant_err_pct)),abs(code8_other_redundant_err_pct)),abs(code15_same_redundant_err_pct)),abs(code15_other_redundant_err_pct))'

* power at 100 kS/s and standby
.meas tran ivdd_avg avg i(vsup) from=44.000u to=54.000u
.meas tran iref_avg avg i(vref_src) from=44.000u to=54.000u
.meas tran iref_idle avg i(vref_src) from=42.000u to=44.000u
.meas tran power_vdd_uw param='-ivdd_avg*vdd*1e6'
.meas tran power_string_uw param='-iref_idle*vref*1e6'
.meas tran power_pulse_vref_uw param='-(iref_avg-iref_idle)*vref*1e6'
.meas tran istandby_vdd avg i(vsup) from=93.000u to=94.000u
.meas tran istandby_vref avg i(vref_src) from=93.000u to=94.000u
.meas tran vrst_end find v(xdut.vrst) at=94.000u
.meas tran standby_vdd_na param='-istandby_vdd*1e9'
.meas tran standby_vref_na param='-istandby_vref*1e9'
.meas tran standby_vrst_mv param='vrst_end*1e3'
.end
