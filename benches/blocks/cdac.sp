bazinj capacitor DAC block bench

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
cdecouple vref 0 100p
vref_meter vref vref_dac 0

* track through a kit buffer
vtrack track_source 0 pwl(0 0 1000n 0 1001n {vdd} 9700n {vdd} 9701n 0 11000n 0 11001n {vdd} 19700n {vdd} 19701n 0)
rtrack track_source track_in 100
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* inputs, 1 kohm source
* The converter samples +1.08 V and then -1.08 V differential.
vinp_source inp_source 0 pwl(0 1.14 10800n 1.14 10805n 0.06)
vinn_source inn_source 0 pwl(0 0.06 10800n 0.06 10805n 1.14)
rinp inp_source inp 1k
rinn inn_source inn 1k

* sampling switch
xswitch inp inn topp topn track vdd 0 sample_switch

* controls through kit buffers
* Each conversion moves the lower side only, 125 ns per bit, then lifts both
* last capacitors and returns every bottom plate to vss before the next track.
vupp2 upp2_source 0 pwl(0 0 19825n 0 19826n {vdd} 20900n {vdd} 20901n 0)
vupp1 upp1_source 0 pwl(0 0 19950n 0 19951n {vdd} 20900n {vdd} 20901n 0)
vupp0 upp0_source 0 pwl(0 0 20075n 0 20076n {vdd} 20900n {vdd} 20901n 0)
vupn2 upn2_source 0 pwl(0 0 9825n 0 9826n {vdd} 10900n {vdd} 10901n 0)
vupn1 upn1_source 0 pwl(0 0 9950n 0 9951n {vdd} 10900n {vdd} 10901n 0)
vupn0 upn0_source 0 pwl(0 0 10075n 0 10076n {vdd} 10900n {vdd} 10901n 0)
vlast last_source 0 pwl(0 0 10200n 0 10201n {vdd} 10900n {vdd} 10901n 0 20200n 0 20201n {vdd} 20900n {vdd} 20901n 0)
rupp2 upp2_source upp2_in 100
rupp1 upp1_source upp1_in 100
rupp0 upp0_source upp0_in 100
rupn2 upn2_source upn2_in 100
rupn1 upn1_source upn1_in 100
rupn0 upn0_source upn0_in 100
rlast last_source last_in 100
xupp2 upp2_in 0 0 vdd vdd upp2 sky130_fd_sc_hd__buf_2
xupp1 upp1_in 0 0 vdd vdd upp1 sky130_fd_sc_hd__buf_2
xupp0 upp0_in 0 0 vdd vdd upp0 sky130_fd_sc_hd__buf_2
xupn2 upn2_in 0 0 vdd vdd upn2 sky130_fd_sc_hd__buf_2
xupn1 upn1_in 0 0 vdd vdd upn1 sky130_fd_sc_hd__buf_2
xupn0 upn0_in 0 0 vdd vdd upn0 sky130_fd_sc_hd__buf_2
xlast last_in 0 0 vdd vdd last sky130_fd_sc_hd__buf_2

* device under test
xdut topp topn upp2 upp1 upp0 upn2 upn1 upn0 last vref_dac 0 cdac

* estimated top-plate loads of the other blocks
* The sampling switch is the real cell above, so its junction needs no estimate.
ccomparator_p topp 0 7f
ccomparator_n topn 0 7f
cci_drains_p topp 0 6f
cci_drains_n topn 0 6f
cwiring_p topp 0 5f
cwiring_n topn 0 5f

.save v(topp) v(topn) i(vref_meter)

.tran 1n 30u

* step size and settling
* Settling is the error left 62.5 ns after the source edge, against the value at
* 120 ns, so buffer and driver delays count against it.

* +1.08 V, n side moves
.meas tran c4_pos_before find v(topn) at=9820n
.meas tran c4_pos_early find v(topn) at=9887.5n
.meas tran c4_pos_final find v(topn) at=9945n
.meas tran step_c4_pos_lsb param='(c4_pos_final-c4_pos_before)/9.375m'
.meas tran settle_c4_pos_lsb param='abs(c4_pos_final-c4_pos_early)/9.375m'
.meas tran c2_pos_before find v(topn) at=9945n
.meas tran c2_pos_early find v(topn) at=10012.5n
.meas tran c2_pos_final find v(topn) at=10070n
.meas tran step_c2_pos_lsb param='(c2_pos_final-c2_pos_before)/9.375m'
.meas tran settle_c2_pos_lsb param='abs(c2_pos_final-c2_pos_early)/9.375m'
.meas tran c1_pos_before find v(topn) at=10070n
.meas tran c1_pos_early find v(topn) at=10137.5n
.meas tran c1_pos_final find v(topn) at=10195n
.meas tran step_c1_pos_lsb param='(c1_pos_final-c1_pos_before)/9.375m'
.meas tran settle_c1_pos_lsb param='abs(c1_pos_final-c1_pos_early)/9.375m'
.meas tran last_pos_before find v(topn) at=10195n
.meas tran last_pos_early find v(topn) at=10262.5n
.meas tran last_pos_final find v(topn) at=10320n
.meas tran step_last_pos_lsb param='(last_pos_final-last_pos_before)/9.375m'
.meas tran last_pos_other_before find v(topp) at=10195n
.meas tran last_pos_other_final find v(topp) at=10320n
.meas tran step_last_pos_other_lsb param='(last_pos_other_final-last_pos_other_before)/9.375m'
.meas tran last_pos_diff_early find par('v(topp)-v(topn)') at=10262.5n
.meas tran last_pos_diff_late find par('v(topp)-v(topn)') at=10800n
.meas tran settle_last_pos_lsb param='abs(last_pos_diff_late-last_pos_diff_early)/9.375m'
.meas tran code_error_pos_lsb param='step_c4_pos_lsb+step_c2_pos_lsb+step_c1_pos_lsb-112'

* -1.08 V, p side moves
.meas tran c4_neg_before find v(topp) at=19820n
.meas tran c4_neg_early find v(topp) at=19887.5n
.meas tran c4_neg_final find v(topp) at=19945n
.meas tran step_c4_neg_lsb param='(c4_neg_final-c4_neg_before)/9.375m'
.meas tran settle_c4_neg_lsb param='abs(c4_neg_final-c4_neg_early)/9.375m'
.meas tran c2_neg_before find v(topp) at=19945n
.meas tran c2_neg_early find v(topp) at=20012.5n
.meas tran c2_neg_final find v(topp) at=20070n
.meas tran step_c2_neg_lsb param='(c2_neg_final-c2_neg_before)/9.375m'
.meas tran settle_c2_neg_lsb param='abs(c2_neg_final-c2_neg_early)/9.375m'
.meas tran c1_neg_before find v(topp) at=20070n
.meas tran c1_neg_early find v(topp) at=20137.5n
.meas tran c1_neg_final find v(topp) at=20195n
.meas tran step_c1_neg_lsb param='(c1_neg_final-c1_neg_before)/9.375m'
.meas tran settle_c1_neg_lsb param='abs(c1_neg_final-c1_neg_early)/9.375m'
.meas tran last_neg_before find v(topp) at=20195n
.meas tran last_neg_early find v(topp) at=20262.5n
.meas tran last_neg_final find v(topp) at=20320n
.meas tran step_last_neg_lsb param='(last_neg_final-last_neg_before)/9.375m'
.meas tran last_neg_other_before find v(topn) at=20195n
.meas tran last_neg_other_final find v(topn) at=20320n
.meas tran step_last_neg_other_lsb param='(last_neg_other_final-last_neg_other_before)/9.375m'
.meas tran last_neg_diff_early find par('v(topp)-v(topn)') at=20262.5n
.meas tran last_neg_diff_late find par('v(topp)-v(topn)') at=20800n
.meas tran settle_last_neg_lsb param='abs(last_neg_diff_late-last_neg_diff_early)/9.375m'
.meas tran code_error_neg_lsb param='step_c4_neg_lsb+step_c2_neg_lsb+step_c1_neg_lsb-112'

* summary
.meas tran settle_max_lsb param='max(max(max(settle_c4_pos_lsb,settle_c2_pos_lsb),max(settle_c1_pos_lsb,settle_last_pos_lsb)),max(max(settle_c4_neg_lsb,settle_c2_neg_lsb),max(settle_c1_neg_lsb,settle_last_neg_lsb)))'
.meas tran code_error_max_lsb param='max(abs(code_error_pos_lsb),abs(code_error_neg_lsb))'

* switching power, hold edge to hold edge
.meas tran reference_average avg i(vref_meter) from=9700n to=19700n
.meas tran switching_power_uw param='reference_average*vref*1e6'

* standby leakage with every control low
.meas tran standby_reference avg i(vref_meter) from=25u to=30u
.meas tran standby_reference_na param='standby_reference*1e9'

.end
