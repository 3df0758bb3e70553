bazinj capacitor DAC mismatch, binary ratio of the 4C step on each side

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
cdecouple vref 0 100p

* top plates held at the hold level
* 100 Gohm stands for the sampling switch in hold and leaves the plates free over the run.
vcm cm 0 0.6
rholdp cm topp 100G
rholdn cm topn 100G

* controls through kit buffers, one plate group at a time
vupp2 upp2_source 0 pwl(0 0 200n 0 201n {vdd})
vupp1 upp1_source 0 pwl(0 0 400n 0 401n {vdd})
vupn2 upn2_source 0 pwl(0 0 600n 0 601n {vdd})
vupn1 upn1_source 0 pwl(0 0 800n 0 801n {vdd})
vupp0 upp0_source 0 0
vupn0 upn0_source 0 0
vlast last_source 0 0
rupp2 upp2_source upp2_in 100
rupp1 upp1_source upp1_in 100
rupn2 upn2_source upn2_in 100
rupn1 upn1_source upn1_in 100
xupp2 upp2_in 0 0 vdd vdd upp2 sky130_fd_sc_hd__buf_2
xupp1 upp1_in 0 0 vdd vdd upp1 sky130_fd_sc_hd__buf_2
xupn2 upn2_in 0 0 vdd vdd upn2 sky130_fd_sc_hd__buf_2
xupn1 upn1_in 0 0 vdd vdd upn1 sky130_fd_sc_hd__buf_2
xupp0 upp0_source 0 0 vdd vdd upp0 sky130_fd_sc_hd__buf_2
xupn0 upn0_source 0 0 vdd vdd upn0 sky130_fd_sc_hd__buf_2
xlast last_source 0 0 vdd vdd last sky130_fd_sc_hd__buf_2

xdut topp topn upp2 upp1 upp0 upn2 upn1 upn0 last vref 0 cdac

* estimated top-plate load of the other blocks
cloadp topp 0 15f
cloadn topn 0 15f

.save v(topp) v(topn)
.tran 1n 1000n

* steps in LSB
* The 4C step must be twice the 2C step, whatever the gain; their difference is the
* mid-scale DNL that the capacitor mismatch gives.
.meas tran p0 find v(topp) at=190n
.meas tran p1 find v(topp) at=390n
.meas tran p2 find v(topp) at=590n
.meas tran n0 find v(topn) at=590n
.meas tran n1 find v(topn) at=790n
.meas tran n2 find v(topn) at=990n
.meas tran step4p_lsb param='(p1-p0)/0.009375'
.meas tran step2p_lsb param='(p2-p1)/0.009375'
.meas tran step4n_lsb param='(n1-n0)/0.009375'
.meas tran step2n_lsb param='(n2-n1)/0.009375'
.meas tran msb_err_p_lsb param='step4p_lsb-2*step2p_lsb'
.meas tran msb_err_n_lsb param='step4n_lsb-2*step2n_lsb'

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
