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

* comparator strobed as in a conversion
* Each strobe ends as the next step starts, and the plates are read 1 ns before each strobe,
* as the comparator reads them. The comparator's input charge depends on its clocking, so it
* clocks here as it does in the converter.
vstrobe_bar strobe_bar 0 pwl(0 {vdd}
+ 9762n {vdd} 9763n 0 9824.5n 0 9825.5n {vdd} 9887n {vdd} 9888n 0 9949.5n 0 9950.5n {vdd} 10012n {vdd} 10013n 0 10074.5n 0 10075.5n {vdd}
+ 10137n {vdd} 10138n 0 10199.5n 0 10200.5n {vdd} 10262n {vdd} 10263n 0 10324.5n 0 10325.5n {vdd} 10387n {vdd} 10388n 0 10449.5n 0 10450.5n {vdd}
+ 10512n {vdd} 10513n 0 10574.5n 0 10575.5n {vdd} 10637n {vdd} 10638n 0 10699.5n 0 10700.5n {vdd} 10762n {vdd} 10763n 0 10824.5n 0 10825.5n {vdd}
+ 19762n {vdd} 19763n 0 19824.5n 0 19825.5n {vdd} 19887n {vdd} 19888n 0 19949.5n 0 19950.5n {vdd} 20012n {vdd} 20013n 0 20074.5n 0 20075.5n {vdd}
+ 20137n {vdd} 20138n 0 20199.5n 0 20200.5n {vdd} 20262n {vdd} 20263n 0 20324.5n 0 20325.5n {vdd} 20387n {vdd} 20388n 0 20449.5n 0 20450.5n {vdd}
+ 20512n {vdd} 20513n 0 20574.5n 0 20575.5n {vdd} 20637n {vdd} 20638n 0 20699.5n 0 20700.5n {vdd} 20762n {vdd} 20763n 0 20824.5n 0 20825.5n {vdd})
rstrobe strobe_bar strobe_in 100
xstrobe strobe_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
cwire_clk clk 0 10f
xcomparator topp topn clk outp outn vdd 0 comparator
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_1

* top-plate loads not yet drawn
* The CI DAC's 13.8 fF on each top plate is from its extraction (ci_wake bench at tt).
cci_p topp 0 13.8f
cci_n topn 0 13.8f
cwiring_p topp 0 4f
cwiring_n topn 0 4f

.save v(topp) v(topn) i(vref_meter)

.tran 1n 30u

* step size and settling
* Steps are read at the strobes, 62.5 ns apart. Settling is the change over the last 20 ns
* before the strobe, which bounds the error left for time constants below 29 ns.

* +1.08 V, n side moves
.meas tran c4_pos_before find v(topn) at=9761.5n
.meas tran c4_pos_early find v(topn) at=9866.5n
.meas tran c4_pos_final find v(topn) at=9886.5n
.meas tran step_c4_pos_lsb param='(c4_pos_final-c4_pos_before)/9.375m'
.meas tran settle_c4_pos_lsb param='abs(c4_pos_final-c4_pos_early)/9.375m'
.meas tran c2_pos_before find v(topn) at=9886.5n
.meas tran c2_pos_early find v(topn) at=9991.5n
.meas tran c2_pos_final find v(topn) at=10011.5n
.meas tran step_c2_pos_lsb param='(c2_pos_final-c2_pos_before)/9.375m'
.meas tran settle_c2_pos_lsb param='abs(c2_pos_final-c2_pos_early)/9.375m'
.meas tran c1_pos_before find v(topn) at=10011.5n
.meas tran c1_pos_early find v(topn) at=10116.5n
.meas tran c1_pos_final find v(topn) at=10136.5n
.meas tran step_c1_pos_lsb param='(c1_pos_final-c1_pos_before)/9.375m'
.meas tran settle_c1_pos_lsb param='abs(c1_pos_final-c1_pos_early)/9.375m'
.meas tran last_pos_before find v(topn) at=10136.5n
.meas tran last_pos_final find v(topn) at=10261.5n
.meas tran step_last_pos_lsb param='(last_pos_final-last_pos_before)/9.375m'
.meas tran last_pos_other_before find v(topp) at=10136.5n
.meas tran last_pos_other_final find v(topp) at=10261.5n
.meas tran step_last_pos_other_lsb param='(last_pos_other_final-last_pos_other_before)/9.375m'
.meas tran last_pos_diff_early find par('v(topp)-v(topn)') at=10241.5n
.meas tran last_pos_diff_final find par('v(topp)-v(topn)') at=10261.5n
.meas tran settle_last_pos_lsb param='abs(last_pos_diff_final-last_pos_diff_early)/9.375m'
.meas tran code_error_pos_lsb param='step_c4_pos_lsb+step_c2_pos_lsb+step_c1_pos_lsb-112'

* -1.08 V, p side moves
.meas tran c4_neg_before find v(topp) at=19761.5n
.meas tran c4_neg_early find v(topp) at=19866.5n
.meas tran c4_neg_final find v(topp) at=19886.5n
.meas tran step_c4_neg_lsb param='(c4_neg_final-c4_neg_before)/9.375m'
.meas tran settle_c4_neg_lsb param='abs(c4_neg_final-c4_neg_early)/9.375m'
.meas tran c2_neg_before find v(topp) at=19886.5n
.meas tran c2_neg_early find v(topp) at=19991.5n
.meas tran c2_neg_final find v(topp) at=20011.5n
.meas tran step_c2_neg_lsb param='(c2_neg_final-c2_neg_before)/9.375m'
.meas tran settle_c2_neg_lsb param='abs(c2_neg_final-c2_neg_early)/9.375m'
.meas tran c1_neg_before find v(topp) at=20011.5n
.meas tran c1_neg_early find v(topp) at=20116.5n
.meas tran c1_neg_final find v(topp) at=20136.5n
.meas tran step_c1_neg_lsb param='(c1_neg_final-c1_neg_before)/9.375m'
.meas tran settle_c1_neg_lsb param='abs(c1_neg_final-c1_neg_early)/9.375m'
.meas tran last_neg_before find v(topp) at=20136.5n
.meas tran last_neg_final find v(topp) at=20261.5n
.meas tran step_last_neg_lsb param='(last_neg_final-last_neg_before)/9.375m'
.meas tran last_neg_other_before find v(topn) at=20136.5n
.meas tran last_neg_other_final find v(topn) at=20261.5n
.meas tran step_last_neg_other_lsb param='(last_neg_other_final-last_neg_other_before)/9.375m'
.meas tran last_neg_diff_early find par('v(topp)-v(topn)') at=20241.5n
.meas tran last_neg_diff_final find par('v(topp)-v(topn)') at=20261.5n
.meas tran settle_last_neg_lsb param='abs(last_neg_diff_final-last_neg_diff_early)/9.375m'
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
