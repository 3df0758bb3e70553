bazinj sampling switch block bench

* supplies
* vdd ramps up at 0.5 us so the run starts with the boot capacitors discharged.
vsupply vdd 0 pwl(0 0 500n 0 600n {vdd})
vdd_meter vdd vdd_switch 0
vreference vref_source 0 {vref}
rreference vref_source vref 10
cdecouple vref 0 100p

* track through a kit buffer
vtrack track_source 0 pwl(0n 0 2000n 0 2001n {vdd} 10700n {vdd} 10701n 0 12000n 0 12001n {vdd} 20700n {vdd} 20701n 0
+ 22000n 0 22001n {vdd} 30700n {vdd} 30701n 0 32000n 0 32001n {vdd} 40700n {vdd} 40701n 0 42000n 0 42001n {vdd} 50700n {vdd}
+ 50701n 0 52000n 0 52001n {vdd} 60700n {vdd} 60701n 0 62000n 0 62001n {vdd} 70700n {vdd} 70701n 0 72000n 0 72001n {vdd}
+ 80700n {vdd} 80701n 0)
rtrack track_source track_in 100
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* inputs, 1 kohm source
* Differential inputs per period: 0, +1.08, -1.08, +0.54, -0.54, +1.2, -1.2 and 0 V.
* The -1.2 V input arrives early in the +1.2 V hold, so the open switches see the whole swing
* through that hold and vinn rises from 0 to 1.2 V against a top plate still holding 0 V.
vinp_source inp_source 0 pwl(0n 0.6 11500n 0.6 11505n 1.14 21500n 1.14 21505n 0.06 31500n 0.06 31505n 0.87 41500n 0.87
+ 41505n 0.33 51500n 0.33 51505n 1.2 60730n 1.2 60735n 0 71500n 0 71505n 0.6)
vinn_source inn_source 0 pwl(0n 0.6 11500n 0.6 11505n 0.06 21500n 0.06 21505n 1.14 31500n 1.14 31505n 0.33 41500n 0.33
+ 41505n 0.87 51500n 0.87 51505n 0 60730n 0 60735n 1.2 71500n 1.2 71505n 0.6)
rinp inp_source inp_feed 1k
rinn inn_source inn_feed 1k
vinp_meter inp_feed inp 0
vinn_meter inn_feed inn 0

* device under test
xdut inp inn topp topn track vdd_switch 0 sample_switch

* capacitor DAC load
* The last capacitors lift both top plates through the +1.2 V hold and return 62.5 ns before
* track rises, as the logic returns them after a conversion.
vlast last_source 0 pwl(0 0 60730n 0 60731n {vdd} 61938n {vdd} 61939n 0)
rlast last_source last_in 100
xlast last_in 0 0 vdd vdd last sky130_fd_sc_hd__buf_2
xcdac topp topn 0 0 0 0 0 0 last vref 0 cdac

* top-plate loads of the other blocks
* The comparator's share is the plate_load bench's 10.5 fF, which counts this switch once more, the
* CI DAC's is its extraction's 13.8 fF, and the wiring between the blocks an estimated 4 fF.
ccomparator_p topp 0 10.5f
ccomparator_n topn 0 10.5f
cci_dac_p topp 0 13.8f
cci_dac_n topn 0 13.8f
cwiring_p topp 0 4f
cwiring_n topn 0 4f

.save v(topp) v(topn) v(inp_source) v(inn_source) v(inp) v(inn) v(vdd) i(vdd_meter) i(vinp_meter) i(vinn_meter)
.save v(xdut.xp.boost) v(xdut.xp.bottom) v(xdut.xp.gate) v(xdut.xp.pgate) v(xdut.xp.tail)
.save v(xdut.xn.boost) v(xdut.xn.bottom) v(xdut.xn.gate) v(xdut.xn.pgate) v(xdut.xn.tail)
.save v(xdut.early)

* At the default tolerance the held errors moved by up to 0.12 LSB with the integration
* method, and the gate rang after each kick by up to 0.1 V. At 1e-5 trapezoidal and gear
* agree to 0.001 LSB and 2 mV.
.options reltol=1e-5
.tran 2n 90u

* wake
.meas tran boot_charged when par('v(xdut.xp.boost)-v(xdut.xp.bottom)')={0.99*vdd} rise=1
.meas tran boot_wake_ns param='(boot_charged-500n)*1e9'

* held error 25 ns after each hold edge
.meas tran held0 find par('v(topp)-v(topn)') at=10725n
.meas tran input0 find par('v(inp_source)-v(inn_source)') at=10725n
.meas tran held1 find par('v(topp)-v(topn)') at=20725n
.meas tran input1 find par('v(inp_source)-v(inn_source)') at=20725n
.meas tran held2 find par('v(topp)-v(topn)') at=30725n
.meas tran input2 find par('v(inp_source)-v(inn_source)') at=30725n
.meas tran held3 find par('v(topp)-v(topn)') at=40725n
.meas tran input3 find par('v(inp_source)-v(inn_source)') at=40725n
.meas tran held4 find par('v(topp)-v(topn)') at=50725n
.meas tran input4 find par('v(inp_source)-v(inn_source)') at=50725n
.meas tran held5 find par('v(topp)-v(topn)') at=60725n
.meas tran input5 find par('v(inp_source)-v(inn_source)') at=60725n
.meas tran held6 find par('v(topp)-v(topn)') at=70725n
.meas tran input6 find par('v(inp_source)-v(inn_source)') at=70725n
.meas tran held7 find par('v(topp)-v(topn)') at=80725n
.meas tran input7 find par('v(inp_source)-v(inn_source)') at=80725n

* offset, gain and bow
.meas tran offset_lsb param='(held7-input7)/9.375m'
.meas tran wake_sample_lsb param='(held0-input0)/9.375m-offset_lsb'
.meas tran gain_error_lsb param='((held1-input1)-(held2-input2))/2/9.375m'
.meas tran bow_pos_lsb param='(held3-input3)/9.375m-offset_lsb-gain_error_lsb/2'
.meas tran bow_neg_lsb param='(held4-input4)/9.375m-offset_lsb+gain_error_lsb/2'
.meas tran full_scale_lsb param='(held5-input5)/9.375m-offset_lsb-gain_error_lsb*1.2/1.08'
.meas tran full_scale_neg_lsb param='(held6-input6)/9.375m-offset_lsb+gain_error_lsb*1.2/1.08'

* tracking, 1 us after the track edge against the end of track
.meas tran early1 find par('v(topp)-v(topn)') at=13000n
.meas tran late1 find par('v(topp)-v(topn)') at=20600n
.meas tran early2 find par('v(topp)-v(topn)') at=23000n
.meas tran late2 find par('v(topp)-v(topn)') at=30600n
.meas tran early6 find par('v(topp)-v(topn)') at=63000n
.meas tran late6 find par('v(topp)-v(topn)') at=70600n
.meas tran early7 find par('v(topp)-v(topn)') at=73000n
.meas tran late7 find par('v(topp)-v(topn)') at=80600n
.meas tran settle1 param='max(abs(early1-late1),abs(early2-late2))'
.meas tran settle2 param='max(abs(early6-late6),abs(early7-late7))'
.meas tran track_settle_lsb param='max(settle1,settle2)/9.375m'

* hold droop over 1.2 us, quiet inputs and swapped inputs
.meas tran quiet_start find par('v(topp)-v(topn)') at=20760n
.meas tran quiet_end find par('v(topp)-v(topn)') at=21960n
.meas tran droop_quiet_lsb param='(quiet_end-quiet_start)/9.375m'
.meas tran swap_start find par('v(topp)-v(topn)') at=60760n
.meas tran swap_end find par('v(topp)-v(topn)') at=61960n
.meas tran droop_swapped_lsb param='(swap_end-swap_start)/9.375m'

* power over one period at +0.54 V
.meas tran supply_average avg i(vdd_meter) from=32000n to=42000n
.meas tran sample_power_uw param='supply_average*vdd*1e6'

* standby leakage with track low
.meas tran standby_supply avg i(vdd_meter) from=86000n to=90000n
.meas tran standby_inp avg i(vinp_meter) from=86000n to=90000n
.meas tran standby_inn avg i(vinn_meter) from=86000n to=90000n
.meas tran standby_supply_na param='standby_supply*1e9'
.meas tran standby_inputs_na param='(abs(standby_inp)+abs(standby_inn))*1e9'

* bootstrapped gate against the top plate and the pin, both sides, over the whole run
.meas tran gate_top_p max par('v(xdut.xp.gate)-v(topp)')
.meas tran gate_top_n max par('v(xdut.xn.gate)-v(topn)')
.meas tran gate_top_max_v param='max(gate_top_p,gate_top_n)'
.meas tran gate_source_p max par('v(xdut.xp.gate)-v(inp)')
.meas tran gate_source_n max par('v(xdut.xn.gate)-v(inn)')
.meas tran gate_source_max_v param='max(gate_source_p,gate_source_n)'
.meas tran plain_top_p max par('v(xdut.early)-v(topp)')
.meas tran plain_top_n max par('v(xdut.early)-v(topn)')
.meas tran plain_top_max_v param='max(plain_top_p,plain_top_n)'
.meas tran top_gate_p max par('v(topp)-v(xdut.xp.gate)')
.meas tran top_gate_n max par('v(topn)-v(xdut.xn.gate)')

* other device stress, both sides
.meas tran boost_pgate_p max par('v(xdut.xp.boost)-v(xdut.xp.pgate)')
.meas tran boost_pgate_n max par('v(xdut.xn.boost)-v(xdut.xn.pgate)')
.meas tran gate_tail_p max par('v(xdut.xp.gate)-v(xdut.xp.tail)')
.meas tran gate_tail_n max par('v(xdut.xn.gate)-v(xdut.xn.tail)')
.meas tran boost_vdd_p max par('v(xdut.xp.boost)-v(vdd)')
.meas tran boost_vdd_n max par('v(xdut.xn.boost)-v(vdd)')
.meas tran stress0 param='max(max(gate_top_max_v,gate_source_max_v),plain_top_max_v)'
.meas tran stress1 param='max(stress0,max(top_gate_p,top_gate_n))'
.meas tran stress2 param='max(max(boost_pgate_p,boost_pgate_n),max(gate_tail_p,gate_tail_n))'
.meas tran stress_max_v param='max(max(stress1,stress2),max(boost_vdd_p,boost_vdd_n))'
.meas tran bottom_p min v(xdut.xp.bottom)
.meas tran bottom_n min v(xdut.xn.bottom)
.meas tran bottom_min_v param='min(bottom_p,bottom_n)'
.meas tran top_p min v(topp)
.meas tran top_n min v(topn)
.meas tran top_min_v param='min(top_p,top_n)'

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
