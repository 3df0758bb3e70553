* ci_dac five-step sequence on 864 fF top plates, trim codes 0, 15 and 8
* Typed out by benches/blocks/ci_sequence.py; edit the script, not this deck.

* Gear integration, because trapezoidal rings on the fast control edges and
* reads single steps up to 2% off at the default time step.
.option method=gear

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
vpre_src pre_in 0 1.25

* control drivers
* boost is held after enable, after each code change and briefly before each
* sequence, so that every sequence starts as the first one after a wake, from
* a settled vrst. The six sequences at codes 0, 15 and 8 fire the first weight-4
* cell n2 ahead of the redundant cell. Two more at code 8 fire p2, and the two
* weight-4 cells in swapped order, so placement and order are told apart.
ven en_src 0 pwl(0 0 100.000n 0 100.500n {vdd} 25500.000n {vdd} 25500.500n 0)
xben en_src 0 0 vdd_drv vdd_drv en_drv sky130_fd_sc_hd__buf_2
vboost boost_src 0 pwl(0 0 100.000n 0 100.500n {vdd} 2600.000n {vdd} 2600.500n 0 3950.000n 0 3950.500n {vdd} 5450.000n {vdd} 5450.500n 0 6800.000n 0 6800.500n {vdd} 8600.000n {vdd} 8600.500n 0 9950.000n 0 9950.500n {vdd} 11450.000n {vdd} 11450.500n 0 12800.000n 0 12800.500n {vdd} 14300.000n {vdd} 14300.500n 0 15650.000n 0 15650.500n {vdd} 17150.000n {vdd} 17150.500n 0 19450.000n 0 19450.500n {vdd} 20950.000n {vdd} 20950.500n 0 22300.000n 0 22300.500n {vdd} 23800.000n {vdd} 23800.500n 0)
xbboost boost_src 0 0 vdd_drv vdd_drv boost_drv sky130_fd_sc_hd__buf_2
vfire fire_src 0 pwl(0 0 3262.500n 0 3263.000n {vdd} 3325.000n {vdd} 3325.500n 0 3387.500n 0 3388.000n {vdd} 3450.000n {vdd} 3450.500n 0 3512.500n 0 3513.000n {vdd} 3575.000n {vdd} 3575.500n 0 3637.500n 0 3638.000n {vdd} 3700.000n {vdd} 3700.500n 0 3762.500n 0 3763.000n {vdd} 3825.000n {vdd} 3825.500n 0 6112.500n 0 6113.000n {vdd} 6175.000n {vdd} 6175.500n 0 6237.500n 0 6238.000n {vdd} 6300.000n {vdd} 6300.500n 0 6362.500n 0 6363.000n {vdd} 6425.000n {vdd} 6425.500n 0 6487.500n 0 6488.000n {vdd} 6550.000n {vdd} 6550.500n 0 6612.500n 0 6613.000n {vdd} 6675.000n {vdd} 6675.500n 0 9262.500n 0 9263.000n {vdd} 9325.000n {vdd} 9325.500n 0 9387.500n 0 9388.000n {vdd} 9450.000n {vdd} 9450.500n 0 9512.500n 0 9513.000n {vdd} 9575.000n {vdd} 9575.500n 0 9637.500n 0 9638.000n {vdd} 9700.000n {vdd} 9700.500n 0 9762.500n 0 9763.000n {vdd} 9825.000n {vdd} 9825.500n 0 12112.500n 0 12113.000n {vdd} 12175.000n {vdd} 12175.500n 0 12237.500n 0 12238.000n {vdd} 12300.000n {vdd} 12300.500n 0 12362.500n 0 12363.000n {vdd} 12425.000n {vdd} 12425.500n 0 12487.500n 0 12488.000n {vdd} 12550.000n {vdd} 12550.500n 0 12612.500n 0 12613.000n {vdd} 12675.000n {vdd} 12675.500n 0 14962.500n 0 14963.000n {vdd} 15025.000n {vdd} 15025.500n 0 15087.500n 0 15088.000n {vdd} 15150.000n {vdd} 15150.500n 0 15212.500n 0 15213.000n {vdd} 15275.000n {vdd} 15275.500n 0 15337.500n 0 15338.000n {vdd} 15400.000n {vdd} 15400.500n 0 15462.500n 0 15463.000n {vdd} 15525.000n {vdd} 15525.500n 0 17812.500n 0 17813.000n {vdd} 17875.000n {vdd} 17875.500n 0 17937.500n 0 17938.000n {vdd} 18000.000n {vdd} 18000.500n 0 18062.500n 0 18063.000n {vdd} 18125.000n {vdd} 18125.500n 0 18187.500n 0 18188.000n {vdd} 18250.000n {vdd} 18250.500n 0 18312.500n 0 18313.000n {vdd} 18375.000n {vdd} 18375.500n 0 21612.500n 0 21613.000n {vdd} 21675.000n {vdd} 21675.500n 0 21737.500n 0 21738.000n {vdd} 21800.000n {vdd} 21800.500n 0 21862.500n 0 21863.000n {vdd} 21925.000n {vdd} 21925.500n 0 21987.500n 0 21988.000n {vdd} 22050.000n {vdd} 22050.500n 0 22112.500n 0 22113.000n {vdd} 22175.000n {vdd} 22175.500n 0 24462.500n 0 24463.000n {vdd} 24525.000n {vdd} 24525.500n 0 24587.500n 0 24588.000n {vdd} 24650.000n {vdd} 24650.500n 0 24712.500n 0 24713.000n {vdd} 24775.000n {vdd} 24775.500n 0 24837.500n 0 24838.000n {vdd} 24900.000n {vdd} 24900.500n 0 24962.500n 0 24963.000n {vdd} 25025.000n {vdd} 25025.500n 0)
xbfire fire_src 0 0 vdd_drv vdd_drv fire_drv sky130_fd_sc_hd__buf_2
vpgen pgen_src 0 pwl(0 0 3075.000n 0 3075.500n {vdd} 3825.000n {vdd} 3825.500n 0 5925.000n 0 5925.500n {vdd} 6675.000n {vdd} 6675.500n 0 9075.000n 0 9075.500n {vdd} 9825.000n {vdd} 9825.500n 0 11925.000n 0 11925.500n {vdd} 12675.000n {vdd} 12675.500n 0 14775.000n 0 14775.500n {vdd} 15525.000n {vdd} 15525.500n 0 17625.000n 0 17625.500n {vdd} 18375.000n {vdd} 18375.500n 0 21425.000n 0 21425.500n {vdd} 22175.000n {vdd} 22175.500n 0 24275.000n 0 24275.500n {vdd} 25025.000n {vdd} 25025.500n 0)
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen_drv sky130_fd_sc_hd__buf_2
vpre pre_src 0 pwl(0 0 2700.000n 0 2700.500n {vdd} 3012.500n {vdd} 3013.000n 0 5550.000n 0 5550.500n {vdd} 5862.500n {vdd} 5863.000n 0 8700.000n 0 8700.500n {vdd} 9012.500n {vdd} 9013.000n 0 11550.000n 0 11550.500n {vdd} 11862.500n {vdd} 11863.000n 0 14400.000n 0 14400.500n {vdd} 14712.500n {vdd} 14713.000n 0 17250.000n 0 17250.500n {vdd} 17562.500n {vdd} 17563.000n 0 21050.000n 0 21050.500n {vdd} 21362.500n {vdd} 21363.000n 0 23900.000n 0 23900.500n {vdd} 24212.500n {vdd} 24213.000n 0)
xbpre pre_src 0 0 vdd_drv vdd_drv pre_drv sky130_fd_sc_hd__buf_2
varmp4 armp4_src 0 pwl(0 0 6362.500n 0 6363.000n {vdd} 6675.000n {vdd} 6675.500n 0 12362.500n 0 12363.000n {vdd} 12675.000n {vdd} 12675.500n 0 18062.500n 0 18063.000n {vdd} 18375.000n {vdd} 18375.500n 0)
xbarmp4 armp4_src 0 0 vdd_drv vdd_drv armp4_drv sky130_fd_sc_hd__buf_2
varmp3 armp3_src 0 pwl(0 0 3262.500n 0 3263.000n {vdd} 3825.000n {vdd} 3825.500n 0 9262.500n 0 9263.000n {vdd} 9825.000n {vdd} 9825.500n 0 14962.500n 0 14963.000n {vdd} 15525.000n {vdd} 15525.500n 0 24462.500n 0 24463.000n {vdd} 25025.000n {vdd} 25025.500n 0)
xbarmp3 armp3_src 0 0 vdd_drv vdd_drv armp3_drv sky130_fd_sc_hd__buf_2
varmp2 armp2_src 0 pwl(0 0 21737.500n 0 21738.000n {vdd} 22175.000n {vdd} 22175.500n 0)
xbarmp2 armp2_src 0 0 vdd_drv vdd_drv armp2_drv sky130_fd_sc_hd__buf_2
varmp1 armp1_src 0 pwl(0 0 3637.500n 0 3638.000n {vdd} 3825.000n {vdd} 3825.500n 0 9637.500n 0 9638.000n {vdd} 9825.000n {vdd} 9825.500n 0 15337.500n 0 15338.000n {vdd} 15525.000n {vdd} 15525.500n 0 21987.500n 0 21988.000n {vdd} 22175.000n {vdd} 22175.500n 0 24837.500n 0 24838.000n {vdd} 25025.000n {vdd} 25025.500n 0)
xbarmp1 armp1_src 0 0 vdd_drv vdd_drv armp1_drv sky130_fd_sc_hd__buf_2
varmp0 armp0_src 0 pwl(0 0 6612.500n 0 6613.000n {vdd} 6675.000n {vdd} 6675.500n 0 12612.500n 0 12613.000n {vdd} 12675.000n {vdd} 12675.500n 0 18312.500n 0 18313.000n {vdd} 18375.000n {vdd} 18375.500n 0)
xbarmp0 armp0_src 0 0 vdd_drv vdd_drv armp0_drv sky130_fd_sc_hd__buf_2
varmn4 armn4_src 0 pwl(0 0 3512.500n 0 3513.000n {vdd} 3825.000n {vdd} 3825.500n 0 9512.500n 0 9513.000n {vdd} 9825.000n {vdd} 9825.500n 0 15212.500n 0 15213.000n {vdd} 15525.000n {vdd} 15525.500n 0 21862.500n 0 21863.000n {vdd} 22175.000n {vdd} 22175.500n 0 24587.500n 0 24588.000n {vdd} 25025.000n {vdd} 25025.500n 0)
xbarmn4 armn4_src 0 0 vdd_drv vdd_drv armn4_drv sky130_fd_sc_hd__buf_2
varmn3 armn3_src 0 pwl(0 0 6112.500n 0 6113.000n {vdd} 6675.000n {vdd} 6675.500n 0 12112.500n 0 12113.000n {vdd} 12675.000n {vdd} 12675.500n 0 17812.500n 0 17813.000n {vdd} 18375.000n {vdd} 18375.500n 0 21612.500n 0 21613.000n {vdd} 22175.000n {vdd} 22175.500n 0)
xbarmn3 armn3_src 0 0 vdd_drv vdd_drv armn3_drv sky130_fd_sc_hd__buf_2
varmn2 armn2_src 0 pwl(0 0 3387.500n 0 3388.000n {vdd} 3825.000n {vdd} 3825.500n 0 6237.500n 0 6238.000n {vdd} 6675.000n {vdd} 6675.500n 0 9387.500n 0 9388.000n {vdd} 9825.000n {vdd} 9825.500n 0 12237.500n 0 12238.000n {vdd} 12675.000n {vdd} 12675.500n 0 15087.500n 0 15088.000n {vdd} 15525.000n {vdd} 15525.500n 0 17937.500n 0 17938.000n {vdd} 18375.000n {vdd} 18375.500n 0 24712.500n 0 24713.000n {vdd} 25025.000n {vdd} 25025.500n 0)
xbarmn2 armn2_src 0 0 vdd_drv vdd_drv armn2_drv sky130_fd_sc_hd__buf_2
varmn1 armn1_src 0 pwl(0 0 6487.500n 0 6488.000n {vdd} 6675.000n {vdd} 6675.500n 0 12487.500n 0 12488.000n {vdd} 12675.000n {vdd} 12675.500n 0 18187.500n 0 18188.000n {vdd} 18375.000n {vdd} 18375.500n 0)
xbarmn1 armn1_src 0 0 vdd_drv vdd_drv armn1_drv sky130_fd_sc_hd__buf_2
varmn0 armn0_src 0 pwl(0 0 3762.500n 0 3763.000n {vdd} 3825.000n {vdd} 3825.500n 0 9762.500n 0 9763.000n {vdd} 9825.000n {vdd} 9825.500n 0 15462.500n 0 15463.000n {vdd} 15525.000n {vdd} 15525.500n 0 22112.500n 0 22113.000n {vdd} 22175.000n {vdd} 22175.500n 0 24962.500n 0 24963.000n {vdd} 25025.000n {vdd} 25025.500n 0)
xbarmn0 armn0_src 0 0 vdd_drv vdd_drv armn0_drv sky130_fd_sc_hd__buf_2
vselp4 selp4_src 0 pwl(0 0 6362.500n 0 6363.000n {vdd} 6425.000n {vdd} 6425.500n 0 6675.000n 0 6675.500n {vdd} 6737.500n {vdd} 6738.000n 0 12362.500n 0 12363.000n {vdd} 12425.000n {vdd} 12425.500n 0 12675.000n 0 12675.500n {vdd} 12737.500n {vdd} 12738.000n 0 18062.500n 0 18063.000n {vdd} 18125.000n {vdd} 18125.500n 0 18375.000n 0 18375.500n {vdd} 18437.500n {vdd} 18438.000n 0)
xbselp4 selp4_src 0 0 vdd_drv vdd_drv selp4_drv sky130_fd_sc_hd__buf_2
vselp3 selp3_src 0 pwl(0 0 3262.500n 0 3263.000n {vdd} 3325.000n {vdd} 3325.500n 0 3825.000n 0 3825.500n {vdd} 3887.500n {vdd} 3888.000n 0 9262.500n 0 9263.000n {vdd} 9325.000n {vdd} 9325.500n 0 9825.000n 0 9825.500n {vdd} 9887.500n {vdd} 9888.000n 0 14962.500n 0 14963.000n {vdd} 15025.000n {vdd} 15025.500n 0 15525.000n 0 15525.500n {vdd} 15587.500n {vdd} 15588.000n 0 24462.500n 0 24463.000n {vdd} 24525.000n {vdd} 24525.500n 0 25025.000n 0 25025.500n {vdd} 25087.500n {vdd} 25088.000n 0)
xbselp3 selp3_src 0 0 vdd_drv vdd_drv selp3_drv sky130_fd_sc_hd__buf_2
vselp2 selp2_src 0 pwl(0 0 21737.500n 0 21738.000n {vdd} 21800.000n {vdd} 21800.500n 0 22175.000n 0 22175.500n {vdd} 22237.500n {vdd} 22238.000n 0)
xbselp2 selp2_src 0 0 vdd_drv vdd_drv selp2_drv sky130_fd_sc_hd__buf_2
vselp1 selp1_src 0 pwl(0 0 3637.500n 0 3638.000n {vdd} 3700.000n {vdd} 3700.500n 0 3825.000n 0 3825.500n {vdd} 3887.500n {vdd} 3888.000n 0 9637.500n 0 9638.000n {vdd} 9700.000n {vdd} 9700.500n 0 9825.000n 0 9825.500n {vdd} 9887.500n {vdd} 9888.000n 0 15337.500n 0 15338.000n {vdd} 15400.000n {vdd} 15400.500n 0 15525.000n 0 15525.500n {vdd} 15587.500n {vdd} 15588.000n 0 21987.500n 0 21988.000n {vdd} 22050.000n {vdd} 22050.500n 0 22175.000n 0 22175.500n {vdd} 22237.500n {vdd} 22238.000n 0 24837.500n 0 24838.000n {vdd} 24900.000n {vdd} 24900.500n 0 25025.000n 0 25025.500n {vdd} 25087.500n {vdd} 25088.000n 0)
xbselp1 selp1_src 0 0 vdd_drv vdd_drv selp1_drv sky130_fd_sc_hd__buf_2
vselp0 selp0_src 0 pwl(0 0 6612.500n 0 6613.000n {vdd} 6737.500n {vdd} 6738.000n 0 12612.500n 0 12613.000n {vdd} 12737.500n {vdd} 12738.000n 0 18312.500n 0 18313.000n {vdd} 18437.500n {vdd} 18438.000n 0)
xbselp0 selp0_src 0 0 vdd_drv vdd_drv selp0_drv sky130_fd_sc_hd__buf_2
vseln4 seln4_src 0 pwl(0 0 3512.500n 0 3513.000n {vdd} 3575.000n {vdd} 3575.500n 0 3825.000n 0 3825.500n {vdd} 3887.500n {vdd} 3888.000n 0 9512.500n 0 9513.000n {vdd} 9575.000n {vdd} 9575.500n 0 9825.000n 0 9825.500n {vdd} 9887.500n {vdd} 9888.000n 0 15212.500n 0 15213.000n {vdd} 15275.000n {vdd} 15275.500n 0 15525.000n 0 15525.500n {vdd} 15587.500n {vdd} 15588.000n 0 21862.500n 0 21863.000n {vdd} 21925.000n {vdd} 21925.500n 0 22175.000n 0 22175.500n {vdd} 22237.500n {vdd} 22238.000n 0 24587.500n 0 24588.000n {vdd} 24650.000n {vdd} 24650.500n 0 25025.000n 0 25025.500n {vdd} 25087.500n {vdd} 25088.000n 0)
xbseln4 seln4_src 0 0 vdd_drv vdd_drv seln4_drv sky130_fd_sc_hd__buf_2
vseln3 seln3_src 0 pwl(0 0 6112.500n 0 6113.000n {vdd} 6175.000n {vdd} 6175.500n 0 6675.000n 0 6675.500n {vdd} 6737.500n {vdd} 6738.000n 0 12112.500n 0 12113.000n {vdd} 12175.000n {vdd} 12175.500n 0 12675.000n 0 12675.500n {vdd} 12737.500n {vdd} 12738.000n 0 17812.500n 0 17813.000n {vdd} 17875.000n {vdd} 17875.500n 0 18375.000n 0 18375.500n {vdd} 18437.500n {vdd} 18438.000n 0 21612.500n 0 21613.000n {vdd} 21675.000n {vdd} 21675.500n 0 22175.000n 0 22175.500n {vdd} 22237.500n {vdd} 22238.000n 0)
xbseln3 seln3_src 0 0 vdd_drv vdd_drv seln3_drv sky130_fd_sc_hd__buf_2
vseln2 seln2_src 0 pwl(0 0 3387.500n 0 3388.000n {vdd} 3450.000n {vdd} 3450.500n 0 3825.000n 0 3825.500n {vdd} 3887.500n {vdd} 3888.000n 0 6237.500n 0 6238.000n {vdd} 6300.000n {vdd} 6300.500n 0 6675.000n 0 6675.500n {vdd} 6737.500n {vdd} 6738.000n 0 9387.500n 0 9388.000n {vdd} 9450.000n {vdd} 9450.500n 0 9825.000n 0 9825.500n {vdd} 9887.500n {vdd} 9888.000n 0 12237.500n 0 12238.000n {vdd} 12300.000n {vdd} 12300.500n 0 12675.000n 0 12675.500n {vdd} 12737.500n {vdd} 12738.000n 0 15087.500n 0 15088.000n {vdd} 15150.000n {vdd} 15150.500n 0 15525.000n 0 15525.500n {vdd} 15587.500n {vdd} 15588.000n 0 17937.500n 0 17938.000n {vdd} 18000.000n {vdd} 18000.500n 0 18375.000n 0 18375.500n {vdd} 18437.500n {vdd} 18438.000n 0 24712.500n 0 24713.000n {vdd} 24775.000n {vdd} 24775.500n 0 25025.000n 0 25025.500n {vdd} 25087.500n {vdd} 25088.000n 0)
xbseln2 seln2_src 0 0 vdd_drv vdd_drv seln2_drv sky130_fd_sc_hd__buf_2
vseln1 seln1_src 0 pwl(0 0 6487.500n 0 6488.000n {vdd} 6550.000n {vdd} 6550.500n 0 6675.000n 0 6675.500n {vdd} 6737.500n {vdd} 6738.000n 0 12487.500n 0 12488.000n {vdd} 12550.000n {vdd} 12550.500n 0 12675.000n 0 12675.500n {vdd} 12737.500n {vdd} 12738.000n 0 18187.500n 0 18188.000n {vdd} 18250.000n {vdd} 18250.500n 0 18375.000n 0 18375.500n {vdd} 18437.500n {vdd} 18438.000n 0)
xbseln1 seln1_src 0 0 vdd_drv vdd_drv seln1_drv sky130_fd_sc_hd__buf_2
vseln0 seln0_src 0 pwl(0 0 3762.500n 0 3763.000n {vdd} 3887.500n {vdd} 3888.000n 0 9762.500n 0 9763.000n {vdd} 9887.500n {vdd} 9888.000n 0 15462.500n 0 15463.000n {vdd} 15587.500n {vdd} 15588.000n 0 22112.500n 0 22113.000n {vdd} 22237.500n {vdd} 22238.000n 0 24962.500n 0 24963.000n {vdd} 25087.500n {vdd} 25088.000n 0)
xbseln0 seln0_src 0 0 vdd_drv vdd_drv seln0_drv sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 pwl(0 0 6800.000n 0 6800.500n {vdd} 12800.000n {vdd} 12800.500n 0)
xbtrim0 trim0_src 0 0 vdd_drv vdd_drv trim0_drv sky130_fd_sc_hd__buf_2
vtrim1 trim1_src 0 pwl(0 0 6800.000n 0 6800.500n {vdd} 12800.000n {vdd} 12800.500n 0)
xbtrim1 trim1_src 0 0 vdd_drv vdd_drv trim1_drv sky130_fd_sc_hd__buf_2
vtrim2 trim2_src 0 pwl(0 0 6800.000n 0 6800.500n {vdd} 12800.000n {vdd} 12800.500n 0)
xbtrim2 trim2_src 0 0 vdd_drv vdd_drv trim2_drv sky130_fd_sc_hd__buf_2
vtrim3 trim3_src 0 pwl(0 0 6800.000n 0 6800.500n {vdd} 29500.000n {vdd} 29500.500n 0)
xbtrim3 trim3_src 0 0 vdd_drv vdd_drv trim3_drv sky130_fd_sc_hd__buf_2

* top-plate precharge
xpre_i pre_drv 0 0 vdd_drv vdd_drv pre_b sky130_fd_sc_hd__inv_1
rpre pre_in pre_node 100
xprep pre_node pre_b topp vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren pre_node pre_b topn vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top-plate loads
xloadp topp 0 sky130_fd_pr__cap_mim_m3_1 w=20.64 l=20.64
xloadn topn 0 sky130_fd_pr__cap_mim_m3_1 w=20.64 l=20.64

xdut topp topn armp4_drv armp3_drv armp2_drv armp1_drv armp0_drv armn4_drv armn3_drv armn2_drv armn1_drv armn0_drv
+ selp4_drv selp3_drv selp2_drv selp1_drv selp0_drv seln4_drv seln3_drv seln2_drv seln1_drv seln0_drv
+ fire_drv pgen_drv boost_drv en_drv trim3_drv trim2_drv trim1_drv trim0_drv vref vdd 0 ci_dac

.save v(topp) v(topn) v(xdut.vrst) i(vsup) i(vref_src)
.tran 1n 28500n 0 2n

* steps in LSB, each as the differential change from one strobe to the next
* Every step after the first starts at the previous strobe, because the comparator
* sees all that moves the plates between strobes.
.meas tran code0_same_0a find v(topp) at=3260.500n
.meas tran code0_same_0b find v(topp) at=3323.000n
.meas tran code0_same_0c find v(topn) at=3260.500n
.meas tran code0_same_0d find v(topn) at=3323.000n
.meas tran code0_same_w8_lsb param='(code0_same_0a-code0_same_0b-code0_same_0c+code0_same_0d)/0.009375'
.meas tran code0_same_1a find v(topn) at=3323.000n
.meas tran code0_same_1b find v(topn) at=3448.000n
.meas tran code0_same_1c find v(topp) at=3323.000n
.meas tran code0_same_1d find v(topp) at=3448.000n
.meas tran code0_same_w4_lsb param='(code0_same_1a-code0_same_1b-code0_same_1c+code0_same_1d)/0.009375'
.meas tran code0_same_2a find v(topn) at=3448.000n
.meas tran code0_same_2b find v(topn) at=3573.000n
.meas tran code0_same_2c find v(topp) at=3448.000n
.meas tran code0_same_2d find v(topp) at=3573.000n
.meas tran code0_same_w4r_lsb param='(code0_same_2a-code0_same_2b-code0_same_2c+code0_same_2d)/0.009375'
.meas tran code0_same_3a find v(topp) at=3573.000n
.meas tran code0_same_3b find v(topp) at=3698.000n
.meas tran code0_same_3c find v(topn) at=3573.000n
.meas tran code0_same_3d find v(topn) at=3698.000n
.meas tran code0_same_w2_lsb param='(code0_same_3a-code0_same_3b-code0_same_3c+code0_same_3d)/0.009375'
.meas tran code0_same_4a find v(topn) at=3698.000n
.meas tran code0_same_4b find v(topn) at=3823.000n
.meas tran code0_same_4c find v(topp) at=3698.000n
.meas tran code0_same_4d find v(topp) at=3823.000n
.meas tran code0_same_w1_lsb param='(code0_same_4a-code0_same_4b-code0_same_4c+code0_same_4d)/0.009375'
.meas tran code0_same_redundant_err_pct param='100*(code0_same_w4r_lsb-code0_same_w4_lsb)/code0_same_w4_lsb'
.meas tran code0_same_unit_lsb param='(code0_same_w8_lsb+code0_same_w4_lsb+code0_same_w4r_lsb+code0_same_w2_lsb+code0_same_w1_lsb)/19'
.meas tran code0_same_w8_ratio_pct param='100*(code0_same_w8_lsb/(8*code0_same_unit_lsb)-1)'
.meas tran code0_same_w4_ratio_pct param='100*(code0_same_w4_lsb/(4*code0_same_unit_lsb)-1)'
.meas tran code0_same_w4r_ratio_pct param='100*(code0_same_w4r_lsb/(4*code0_same_unit_lsb)-1)'
.meas tran code0_same_w2_ratio_pct param='100*(code0_same_w2_lsb/(2*code0_same_unit_lsb)-1)'
.meas tran code0_same_w1_ratio_pct param='100*(code0_same_w1_lsb/(1*code0_same_unit_lsb)-1)'
.meas tran code0_other_0a find v(topn) at=6110.500n
.meas tran code0_other_0b find v(topn) at=6173.000n
.meas tran code0_other_0c find v(topp) at=6110.500n
.meas tran code0_other_0d find v(topp) at=6173.000n
.meas tran code0_other_w8_lsb param='(code0_other_0a-code0_other_0b-code0_other_0c+code0_other_0d)/0.009375'
.meas tran code0_other_1a find v(topn) at=6173.000n
.meas tran code0_other_1b find v(topn) at=6298.000n
.meas tran code0_other_1c find v(topp) at=6173.000n
.meas tran code0_other_1d find v(topp) at=6298.000n
.meas tran code0_other_w4_lsb param='(code0_other_1a-code0_other_1b-code0_other_1c+code0_other_1d)/0.009375'
.meas tran code0_other_2a find v(topp) at=6298.000n
.meas tran code0_other_2b find v(topp) at=6423.000n
.meas tran code0_other_2c find v(topn) at=6298.000n
.meas tran code0_other_2d find v(topn) at=6423.000n
.meas tran code0_other_w4r_lsb param='(code0_other_2a-code0_other_2b-code0_other_2c+code0_other_2d)/0.009375'
.meas tran code0_other_3a find v(topn) at=6423.000n
.meas tran code0_other_3b find v(topn) at=6548.000n
.meas tran code0_other_3c find v(topp) at=6423.000n
.meas tran code0_other_3d find v(topp) at=6548.000n
.meas tran code0_other_w2_lsb param='(code0_other_3a-code0_other_3b-code0_other_3c+code0_other_3d)/0.009375'
.meas tran code0_other_4a find v(topp) at=6548.000n
.meas tran code0_other_4b find v(topp) at=6673.000n
.meas tran code0_other_4c find v(topn) at=6548.000n
.meas tran code0_other_4d find v(topn) at=6673.000n
.meas tran code0_other_w1_lsb param='(code0_other_4a-code0_other_4b-code0_other_4c+code0_other_4d)/0.009375'
.meas tran code0_other_redundant_err_pct param='100*(code0_other_w4r_lsb-code0_other_w4_lsb)/code0_other_w4_lsb'
.meas tran code0_other_unit_lsb param='(code0_other_w8_lsb+code0_other_w4_lsb+code0_other_w4r_lsb+code0_other_w2_lsb+code0_other_w1_lsb)/19'
.meas tran code0_other_w8_ratio_pct param='100*(code0_other_w8_lsb/(8*code0_other_unit_lsb)-1)'
.meas tran code0_other_w4_ratio_pct param='100*(code0_other_w4_lsb/(4*code0_other_unit_lsb)-1)'
.meas tran code0_other_w4r_ratio_pct param='100*(code0_other_w4r_lsb/(4*code0_other_unit_lsb)-1)'
.meas tran code0_other_w2_ratio_pct param='100*(code0_other_w2_lsb/(2*code0_other_unit_lsb)-1)'
.meas tran code0_other_w1_ratio_pct param='100*(code0_other_w1_lsb/(1*code0_other_unit_lsb)-1)'
.meas tran code15_same_0a find v(topp) at=9260.500n
.meas tran code15_same_0b find v(topp) at=9323.000n
.meas tran code15_same_0c find v(topn) at=9260.500n
.meas tran code15_same_0d find v(topn) at=9323.000n
.meas tran code15_same_w8_lsb param='(code15_same_0a-code15_same_0b-code15_same_0c+code15_same_0d)/0.009375'
.meas tran code15_same_1a find v(topn) at=9323.000n
.meas tran code15_same_1b find v(topn) at=9448.000n
.meas tran code15_same_1c find v(topp) at=9323.000n
.meas tran code15_same_1d find v(topp) at=9448.000n
.meas tran code15_same_w4_lsb param='(code15_same_1a-code15_same_1b-code15_same_1c+code15_same_1d)/0.009375'
.meas tran code15_same_2a find v(topn) at=9448.000n
.meas tran code15_same_2b find v(topn) at=9573.000n
.meas tran code15_same_2c find v(topp) at=9448.000n
.meas tran code15_same_2d find v(topp) at=9573.000n
.meas tran code15_same_w4r_lsb param='(code15_same_2a-code15_same_2b-code15_same_2c+code15_same_2d)/0.009375'
.meas tran code15_same_3a find v(topp) at=9573.000n
.meas tran code15_same_3b find v(topp) at=9698.000n
.meas tran code15_same_3c find v(topn) at=9573.000n
.meas tran code15_same_3d find v(topn) at=9698.000n
.meas tran code15_same_w2_lsb param='(code15_same_3a-code15_same_3b-code15_same_3c+code15_same_3d)/0.009375'
.meas tran code15_same_4a find v(topn) at=9698.000n
.meas tran code15_same_4b find v(topn) at=9823.000n
.meas tran code15_same_4c find v(topp) at=9698.000n
.meas tran code15_same_4d find v(topp) at=9823.000n
.meas tran code15_same_w1_lsb param='(code15_same_4a-code15_same_4b-code15_same_4c+code15_same_4d)/0.009375'
.meas tran code15_same_redundant_err_pct param='100*(code15_same_w4r_lsb-code15_same_w4_lsb)/code15_same_w4_lsb'
.meas tran code15_same_unit_lsb param='(code15_same_w8_lsb+code15_same_w4_lsb+code15_same_w4r_lsb+code15_same_w2_lsb+code15_same_w1_lsb)/19'
.meas tran code15_same_w8_ratio_pct param='100*(code15_same_w8_lsb/(8*code15_same_unit_lsb)-1)'
.meas tran code15_same_w4_ratio_pct param='100*(code15_same_w4_lsb/(4*code15_same_unit_lsb)-1)'
.meas tran code15_same_w4r_ratio_pct param='100*(code15_same_w4r_lsb/(4*code15_same_unit_lsb)-1)'
.meas tran code15_same_w2_ratio_pct param='100*(code15_same_w2_lsb/(2*code15_same_unit_lsb)-1)'
.meas tran code15_same_w1_ratio_pct param='100*(code15_same_w1_lsb/(1*code15_same_unit_lsb)-1)'
.meas tran code15_other_0a find v(topn) at=12110.500n
.meas tran code15_other_0b find v(topn) at=12173.000n
.meas tran code15_other_0c find v(topp) at=12110.500n
.meas tran code15_other_0d find v(topp) at=12173.000n
.meas tran code15_other_w8_lsb param='(code15_other_0a-code15_other_0b-code15_other_0c+code15_other_0d)/0.009375'
.meas tran code15_other_1a find v(topn) at=12173.000n
.meas tran code15_other_1b find v(topn) at=12298.000n
.meas tran code15_other_1c find v(topp) at=12173.000n
.meas tran code15_other_1d find v(topp) at=12298.000n
.meas tran code15_other_w4_lsb param='(code15_other_1a-code15_other_1b-code15_other_1c+code15_other_1d)/0.009375'
.meas tran code15_other_2a find v(topp) at=12298.000n
.meas tran code15_other_2b find v(topp) at=12423.000n
.meas tran code15_other_2c find v(topn) at=12298.000n
.meas tran code15_other_2d find v(topn) at=12423.000n
.meas tran code15_other_w4r_lsb param='(code15_other_2a-code15_other_2b-code15_other_2c+code15_other_2d)/0.009375'
.meas tran code15_other_3a find v(topn) at=12423.000n
.meas tran code15_other_3b find v(topn) at=12548.000n
.meas tran code15_other_3c find v(topp) at=12423.000n
.meas tran code15_other_3d find v(topp) at=12548.000n
.meas tran code15_other_w2_lsb param='(code15_other_3a-code15_other_3b-code15_other_3c+code15_other_3d)/0.009375'
.meas tran code15_other_4a find v(topp) at=12548.000n
.meas tran code15_other_4b find v(topp) at=12673.000n
.meas tran code15_other_4c find v(topn) at=12548.000n
.meas tran code15_other_4d find v(topn) at=12673.000n
.meas tran code15_other_w1_lsb param='(code15_other_4a-code15_other_4b-code15_other_4c+code15_other_4d)/0.009375'
.meas tran code15_other_redundant_err_pct param='100*(code15_other_w4r_lsb-code15_other_w4_lsb)/code15_other_w4_lsb'
.meas tran code15_other_unit_lsb param='(code15_other_w8_lsb+code15_other_w4_lsb+code15_other_w4r_lsb+code15_other_w2_lsb+code15_other_w1_lsb)/19'
.meas tran code15_other_w8_ratio_pct param='100*(code15_other_w8_lsb/(8*code15_other_unit_lsb)-1)'
.meas tran code15_other_w4_ratio_pct param='100*(code15_other_w4_lsb/(4*code15_other_unit_lsb)-1)'
.meas tran code15_other_w4r_ratio_pct param='100*(code15_other_w4r_lsb/(4*code15_other_unit_lsb)-1)'
.meas tran code15_other_w2_ratio_pct param='100*(code15_other_w2_lsb/(2*code15_other_unit_lsb)-1)'
.meas tran code15_other_w1_ratio_pct param='100*(code15_other_w1_lsb/(1*code15_other_unit_lsb)-1)'
.meas tran code8_same_0a find v(topp) at=14960.500n
.meas tran code8_same_0b find v(topp) at=15023.000n
.meas tran code8_same_0c find v(topn) at=14960.500n
.meas tran code8_same_0d find v(topn) at=15023.000n
.meas tran code8_same_w8_lsb param='(code8_same_0a-code8_same_0b-code8_same_0c+code8_same_0d)/0.009375'
.meas tran code8_same_1a find v(topn) at=15023.000n
.meas tran code8_same_1b find v(topn) at=15148.000n
.meas tran code8_same_1c find v(topp) at=15023.000n
.meas tran code8_same_1d find v(topp) at=15148.000n
.meas tran code8_same_w4_lsb param='(code8_same_1a-code8_same_1b-code8_same_1c+code8_same_1d)/0.009375'
.meas tran code8_same_2a find v(topn) at=15148.000n
.meas tran code8_same_2b find v(topn) at=15273.000n
.meas tran code8_same_2c find v(topp) at=15148.000n
.meas tran code8_same_2d find v(topp) at=15273.000n
.meas tran code8_same_w4r_lsb param='(code8_same_2a-code8_same_2b-code8_same_2c+code8_same_2d)/0.009375'
.meas tran code8_same_3a find v(topp) at=15273.000n
.meas tran code8_same_3b find v(topp) at=15398.000n
.meas tran code8_same_3c find v(topn) at=15273.000n
.meas tran code8_same_3d find v(topn) at=15398.000n
.meas tran code8_same_w2_lsb param='(code8_same_3a-code8_same_3b-code8_same_3c+code8_same_3d)/0.009375'
.meas tran code8_same_4a find v(topn) at=15398.000n
.meas tran code8_same_4b find v(topn) at=15523.000n
.meas tran code8_same_4c find v(topp) at=15398.000n
.meas tran code8_same_4d find v(topp) at=15523.000n
.meas tran code8_same_w1_lsb param='(code8_same_4a-code8_same_4b-code8_same_4c+code8_same_4d)/0.009375'
.meas tran code8_same_redundant_err_pct param='100*(code8_same_w4r_lsb-code8_same_w4_lsb)/code8_same_w4_lsb'
.meas tran code8_same_unit_lsb param='(code8_same_w8_lsb+code8_same_w4_lsb+code8_same_w4r_lsb+code8_same_w2_lsb+code8_same_w1_lsb)/19'
.meas tran code8_same_w8_ratio_pct param='100*(code8_same_w8_lsb/(8*code8_same_unit_lsb)-1)'
.meas tran code8_same_w4_ratio_pct param='100*(code8_same_w4_lsb/(4*code8_same_unit_lsb)-1)'
.meas tran code8_same_w4r_ratio_pct param='100*(code8_same_w4r_lsb/(4*code8_same_unit_lsb)-1)'
.meas tran code8_same_w2_ratio_pct param='100*(code8_same_w2_lsb/(2*code8_same_unit_lsb)-1)'
.meas tran code8_same_w1_ratio_pct param='100*(code8_same_w1_lsb/(1*code8_same_unit_lsb)-1)'
.meas tran code8_other_0a find v(topn) at=17810.500n
.meas tran code8_other_0b find v(topn) at=17873.000n
.meas tran code8_other_0c find v(topp) at=17810.500n
.meas tran code8_other_0d find v(topp) at=17873.000n
.meas tran code8_other_w8_lsb param='(code8_other_0a-code8_other_0b-code8_other_0c+code8_other_0d)/0.009375'
.meas tran code8_other_1a find v(topn) at=17873.000n
.meas tran code8_other_1b find v(topn) at=17998.000n
.meas tran code8_other_1c find v(topp) at=17873.000n
.meas tran code8_other_1d find v(topp) at=17998.000n
.meas tran code8_other_w4_lsb param='(code8_other_1a-code8_other_1b-code8_other_1c+code8_other_1d)/0.009375'
.meas tran code8_other_2a find v(topp) at=17998.000n
.meas tran code8_other_2b find v(topp) at=18123.000n
.meas tran code8_other_2c find v(topn) at=17998.000n
.meas tran code8_other_2d find v(topn) at=18123.000n
.meas tran code8_other_w4r_lsb param='(code8_other_2a-code8_other_2b-code8_other_2c+code8_other_2d)/0.009375'
.meas tran code8_other_3a find v(topn) at=18123.000n
.meas tran code8_other_3b find v(topn) at=18248.000n
.meas tran code8_other_3c find v(topp) at=18123.000n
.meas tran code8_other_3d find v(topp) at=18248.000n
.meas tran code8_other_w2_lsb param='(code8_other_3a-code8_other_3b-code8_other_3c+code8_other_3d)/0.009375'
.meas tran code8_other_4a find v(topp) at=18248.000n
.meas tran code8_other_4b find v(topp) at=18373.000n
.meas tran code8_other_4c find v(topn) at=18248.000n
.meas tran code8_other_4d find v(topn) at=18373.000n
.meas tran code8_other_w1_lsb param='(code8_other_4a-code8_other_4b-code8_other_4c+code8_other_4d)/0.009375'
.meas tran code8_other_redundant_err_pct param='100*(code8_other_w4r_lsb-code8_other_w4_lsb)/code8_other_w4_lsb'
.meas tran code8_other_unit_lsb param='(code8_other_w8_lsb+code8_other_w4_lsb+code8_other_w4r_lsb+code8_other_w2_lsb+code8_other_w1_lsb)/19'
.meas tran code8_other_w8_ratio_pct param='100*(code8_other_w8_lsb/(8*code8_other_unit_lsb)-1)'
.meas tran code8_other_w4_ratio_pct param='100*(code8_other_w4_lsb/(4*code8_other_unit_lsb)-1)'
.meas tran code8_other_w4r_ratio_pct param='100*(code8_other_w4r_lsb/(4*code8_other_unit_lsb)-1)'
.meas tran code8_other_w2_ratio_pct param='100*(code8_other_w2_lsb/(2*code8_other_unit_lsb)-1)'
.meas tran code8_other_w1_ratio_pct param='100*(code8_other_w1_lsb/(1*code8_other_unit_lsb)-1)'
.meas tran code8_p2_0a find v(topn) at=21610.500n
.meas tran code8_p2_0b find v(topn) at=21673.000n
.meas tran code8_p2_0c find v(topp) at=21610.500n
.meas tran code8_p2_0d find v(topp) at=21673.000n
.meas tran code8_p2_w8_lsb param='(code8_p2_0a-code8_p2_0b-code8_p2_0c+code8_p2_0d)/0.009375'
.meas tran code8_p2_1a find v(topp) at=21673.000n
.meas tran code8_p2_1b find v(topp) at=21798.000n
.meas tran code8_p2_1c find v(topn) at=21673.000n
.meas tran code8_p2_1d find v(topn) at=21798.000n
.meas tran code8_p2_w4_lsb param='(code8_p2_1a-code8_p2_1b-code8_p2_1c+code8_p2_1d)/0.009375'
.meas tran code8_p2_2a find v(topn) at=21798.000n
.meas tran code8_p2_2b find v(topn) at=21923.000n
.meas tran code8_p2_2c find v(topp) at=21798.000n
.meas tran code8_p2_2d find v(topp) at=21923.000n
.meas tran code8_p2_w4r_lsb param='(code8_p2_2a-code8_p2_2b-code8_p2_2c+code8_p2_2d)/0.009375'
.meas tran code8_p2_3a find v(topp) at=21923.000n
.meas tran code8_p2_3b find v(topp) at=22048.000n
.meas tran code8_p2_3c find v(topn) at=21923.000n
.meas tran code8_p2_3d find v(topn) at=22048.000n
.meas tran code8_p2_w2_lsb param='(code8_p2_3a-code8_p2_3b-code8_p2_3c+code8_p2_3d)/0.009375'
.meas tran code8_p2_4a find v(topn) at=22048.000n
.meas tran code8_p2_4b find v(topn) at=22173.000n
.meas tran code8_p2_4c find v(topp) at=22048.000n
.meas tran code8_p2_4d find v(topp) at=22173.000n
.meas tran code8_p2_w1_lsb param='(code8_p2_4a-code8_p2_4b-code8_p2_4c+code8_p2_4d)/0.009375'
.meas tran code8_p2_redundant_err_pct param='100*(code8_p2_w4r_lsb-code8_p2_w4_lsb)/code8_p2_w4_lsb'
.meas tran code8_p2_unit_lsb param='(code8_p2_w8_lsb+code8_p2_w4_lsb+code8_p2_w4r_lsb+code8_p2_w2_lsb+code8_p2_w1_lsb)/19'
.meas tran code8_p2_w8_ratio_pct param='100*(code8_p2_w8_lsb/(8*code8_p2_unit_lsb)-1)'
.meas tran code8_p2_w4_ratio_pct param='100*(code8_p2_w4_lsb/(4*code8_p2_unit_lsb)-1)'
.meas tran code8_p2_w4r_ratio_pct param='100*(code8_p2_w4r_lsb/(4*code8_p2_unit_lsb)-1)'
.meas tran code8_p2_w2_ratio_pct param='100*(code8_p2_w2_lsb/(2*code8_p2_unit_lsb)-1)'
.meas tran code8_p2_w1_ratio_pct param='100*(code8_p2_w1_lsb/(1*code8_p2_unit_lsb)-1)'
.meas tran code8_swapped_0a find v(topp) at=24460.500n
.meas tran code8_swapped_0b find v(topp) at=24523.000n
.meas tran code8_swapped_0c find v(topn) at=24460.500n
.meas tran code8_swapped_0d find v(topn) at=24523.000n
.meas tran code8_swapped_w8_lsb param='(code8_swapped_0a-code8_swapped_0b-code8_swapped_0c+code8_swapped_0d)/0.009375'
.meas tran code8_swapped_1a find v(topn) at=24523.000n
.meas tran code8_swapped_1b find v(topn) at=24648.000n
.meas tran code8_swapped_1c find v(topp) at=24523.000n
.meas tran code8_swapped_1d find v(topp) at=24648.000n
.meas tran code8_swapped_w4r_lsb param='(code8_swapped_1a-code8_swapped_1b-code8_swapped_1c+code8_swapped_1d)/0.009375'
.meas tran code8_swapped_2a find v(topn) at=24648.000n
.meas tran code8_swapped_2b find v(topn) at=24773.000n
.meas tran code8_swapped_2c find v(topp) at=24648.000n
.meas tran code8_swapped_2d find v(topp) at=24773.000n
.meas tran code8_swapped_w4_lsb param='(code8_swapped_2a-code8_swapped_2b-code8_swapped_2c+code8_swapped_2d)/0.009375'
.meas tran code8_swapped_3a find v(topp) at=24773.000n
.meas tran code8_swapped_3b find v(topp) at=24898.000n
.meas tran code8_swapped_3c find v(topn) at=24773.000n
.meas tran code8_swapped_3d find v(topn) at=24898.000n
.meas tran code8_swapped_w2_lsb param='(code8_swapped_3a-code8_swapped_3b-code8_swapped_3c+code8_swapped_3d)/0.009375'
.meas tran code8_swapped_4a find v(topn) at=24898.000n
.meas tran code8_swapped_4b find v(topn) at=25023.000n
.meas tran code8_swapped_4c find v(topp) at=24898.000n
.meas tran code8_swapped_4d find v(topp) at=25023.000n
.meas tran code8_swapped_w1_lsb param='(code8_swapped_4a-code8_swapped_4b-code8_swapped_4c+code8_swapped_4d)/0.009375'
.meas tran code8_swapped_redundant_err_pct param='100*(code8_swapped_w4r_lsb-code8_swapped_w4_lsb)/code8_swapped_w4_lsb'
.meas tran code8_swapped_unit_lsb param='(code8_swapped_w8_lsb+code8_swapped_w4_lsb+code8_swapped_w4r_lsb+code8_swapped_w2_lsb+code8_swapped_w1_lsb)/19'
.meas tran code8_swapped_w8_ratio_pct param='100*(code8_swapped_w8_lsb/(8*code8_swapped_unit_lsb)-1)'
.meas tran code8_swapped_w4_ratio_pct param='100*(code8_swapped_w4_lsb/(4*code8_swapped_unit_lsb)-1)'
.meas tran code8_swapped_w4r_ratio_pct param='100*(code8_swapped_w4r_lsb/(4*code8_swapped_unit_lsb)-1)'
.meas tran code8_swapped_w2_ratio_pct param='100*(code8_swapped_w2_lsb/(2*code8_swapped_unit_lsb)-1)'
.meas tran code8_swapped_w1_ratio_pct param='100*(code8_swapped_w1_lsb/(1*code8_swapped_unit_lsb)-1)'

* worst redundant step of the 8 cases
.meas tran redundant_err_max_pct param='max(max(max(max(max(max(max(abs(code0_same_redundant_err_pct),abs(code0_other_redundant_err_pct)),abs(code15_same_redundant_err_pct)),abs(code15_other_redundant_err_pct)),abs(code8_same_redundant_err_pct)),abs(code8_other_redundant_err_pct)),abs(code8_p2_redundant_err_pct)),abs(code8_swapped_redundant_err_pct))'

* each weight against its count
* The unit is the sum of the five steps over the 19 LSB that they should make,
* per code and case. w4 takes the first and the redundant weight-4 steps.
.meas tran w8_ratio_err_pct param='max(max(max(max(max(max(max(abs(code0_same_w8_ratio_pct),abs(code0_other_w8_ratio_pct)),abs(code15_same_w8_ratio_pct)),abs(code15_other_w8_ratio_pct)),abs(code8_same_w8_ratio_pct)),abs(code8_other_w8_ratio_pct)),abs(code8_p2_w8_ratio_pct)),abs(code8_swapped_w8_ratio_pct))'
.meas tran w4_ratio_err_pct param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(code0_same_w4_ratio_pct),abs(code0_other_w4_ratio_pct)),abs(code15_same_w4_ratio_pct)),abs(code15_other_w4_ratio_pct)),abs(code8_same_w4_ratio_pct)),abs(code8_other_w4_ratio_pct)),abs(code8_p2_w4_ratio_pct)),abs(code8_swapped_w4_ratio_pct)),abs(code0_same_w4r_ratio_pct)),abs(code0_other_w4r_ratio_pct)),abs(code15_same_w4r_ratio_pct)),abs(code15_other_w4r_ratio_pct)),abs(code8_same_w4r_ratio_pct)),abs(code8_other_w4r_ratio_pct)),abs(code8_p2_w4r_ratio_pct)),abs(code8_swapped_w4r_ratio_pct))'
.meas tran w2_ratio_err_pct param='max(max(max(max(max(max(max(abs(code0_same_w2_ratio_pct),abs(code0_other_w2_ratio_pct)),abs(code15_same_w2_ratio_pct)),abs(code15_other_w2_ratio_pct)),abs(code8_same_w2_ratio_pct)),abs(code8_other_w2_ratio_pct)),abs(code8_p2_w2_ratio_pct)),abs(code8_swapped_w2_ratio_pct))'
.meas tran w1_ratio_err_pct param='max(max(max(max(max(max(max(abs(code0_same_w1_ratio_pct),abs(code0_other_w1_ratio_pct)),abs(code15_same_w1_ratio_pct)),abs(code15_other_w1_ratio_pct)),abs(code8_same_w1_ratio_pct)),abs(code8_other_w1_ratio_pct)),abs(code8_p2_w1_ratio_pct)),abs(code8_swapped_w1_ratio_pct))'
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
.meas tran q_vdd integ i(vsup) from=17250n to=18550n
.meas tran q_ref integ i(vref_src) from=17250n to=18550n
.meas tran ivdd_idle avg i(vsup) from=18600n to=19400n
.meas tran iref_idle avg i(vref_src) from=18600n to=19400n
.meas tran power_vdd_uw param='-(q_vdd+ivdd_idle*8.7u)*vdd/10u*1e6'
.meas tran power_string_uw param='-iref_idle*vref*1e6'
.meas tran power_pulse_vref_uw param='-(q_ref-iref_idle*1.3u)*vref/10u*1e6'
.meas tran istandby_vdd avg i(vsup) from=27500n to=28500n
.meas tran istandby_vref avg i(vref_src) from=27500n to=28500n
.meas tran vrst_end find v(xdut.vrst) at=28500n
.meas tran standby_vdd_na param='-istandby_vdd*1e9'
.meas tran standby_vref_na param='-istandby_vref*1e9'
.meas tran standby_vrst_mv param='vrst_end*1e3'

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
