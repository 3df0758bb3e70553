Double-tail comparator, decisions at four common modes

* supplies
Vload vload 0 {vdd}

* strobe, one kit buffer per comparator as the logic's driver
Vstrobe strobe 0 pwl(0 0 200n 0 201n {vdd} 262.5n {vdd} 263.5n 0 325n 0 326n {vdd} 387.5n {vdd} 388.5n 0 450n 0 451n {vdd} 512.5n {vdd} 513.5n 0 575n 0 576n {vdd} 637.5n {vdd} 638.5n 0)

* differential input, applied to the bottom plates
Vdiffp diffp 0 pwl(0 0 100n 0 101n -0.05 282.5n -0.05 283.5n 0.00235 407.5n 0.00235 408.5n 0.05 532.5n 0.05 533.5n -0.00235)
Vdiffn diffn 0 pwl(0 0 100n 0 101n 0.05 282.5n 0.05 283.5n -0.00235 407.5n -0.00235 408.5n -0.05 532.5n -0.05 533.5n 0.00235)

* common mode 0.6 V
Vcm060 cm060 0 0.6
Vsupply060 vdd060 0 {vdd}
Ebottomp060 srcp060 cm060 diffp 0 1
Ebottomn060 srcn060 cm060 diffn 0 1
Rbottomp060 srcp060 botp060 1k
Rbottomn060 srcn060 botn060 1k
Cplatep060 botp060 inp060 864f
Cplaten060 botn060 inn060 864f
Rbiasp060 cm060 inp060 10G
Rbiasn060 cm060 inn060 10G
Rstrobe060 strobe strobein060 200
Xdriver060 strobein060 0 0 vload vload clk060 sky130_fd_sc_hd__buf_2
Xcomparator060 inp060 inn060 clk060 outp060 outn060 vdd060 0 comparator
Xloadp060 outp060 0 0 vload vload loadp060 sky130_fd_sc_hd__buf_2
Xloadn060 outn060 0 0 vload vload loadn060 sky130_fd_sc_hd__buf_2
* estimated wiring
Cwirep060 outp060 0 5f
Cwiren060 outn060 0 5f

* common mode 0.9 V
Vcm090 cm090 0 0.9
Vsupply090 vdd090 0 {vdd}
Ebottomp090 srcp090 cm090 diffp 0 1
Ebottomn090 srcn090 cm090 diffn 0 1
Rbottomp090 srcp090 botp090 1k
Rbottomn090 srcn090 botn090 1k
Cplatep090 botp090 inp090 864f
Cplaten090 botn090 inn090 864f
Rbiasp090 cm090 inp090 10G
Rbiasn090 cm090 inn090 10G
Rstrobe090 strobe strobein090 200
Xdriver090 strobein090 0 0 vload vload clk090 sky130_fd_sc_hd__buf_2
Xcomparator090 inp090 inn090 clk090 outp090 outn090 vdd090 0 comparator
Xloadp090 outp090 0 0 vload vload loadp090 sky130_fd_sc_hd__buf_2
Xloadn090 outn090 0 0 vload vload loadn090 sky130_fd_sc_hd__buf_2
* estimated wiring
Cwirep090 outp090 0 5f
Cwiren090 outn090 0 5f

* common mode 1.2 V
Vcm120 cm120 0 1.2
Vsupply120 vdd120 0 {vdd}
Ebottomp120 srcp120 cm120 diffp 0 1
Ebottomn120 srcn120 cm120 diffn 0 1
Rbottomp120 srcp120 botp120 1k
Rbottomn120 srcn120 botn120 1k
Cplatep120 botp120 inp120 864f
Cplaten120 botn120 inn120 864f
Rbiasp120 cm120 inp120 10G
Rbiasn120 cm120 inn120 10G
Rstrobe120 strobe strobein120 200
Xdriver120 strobein120 0 0 vload vload clk120 sky130_fd_sc_hd__buf_2
Xcomparator120 inp120 inn120 clk120 outp120 outn120 vdd120 0 comparator
Xloadp120 outp120 0 0 vload vload loadp120 sky130_fd_sc_hd__buf_2
Xloadn120 outn120 0 0 vload vload loadn120 sky130_fd_sc_hd__buf_2
* estimated wiring
Cwirep120 outp120 0 5f
Cwiren120 outn120 0 5f

* common mode 1.45 V
Vcm145 cm145 0 1.45
Vsupply145 vdd145 0 {vdd}
Ebottomp145 srcp145 cm145 diffp 0 1
Ebottomn145 srcn145 cm145 diffn 0 1
Rbottomp145 srcp145 botp145 1k
Rbottomn145 srcn145 botn145 1k
Cplatep145 botp145 inp145 864f
Cplaten145 botn145 inn145 864f
Rbiasp145 cm145 inp145 10G
Rbiasn145 cm145 inn145 10G
Rstrobe145 strobe strobein145 200
Xdriver145 strobein145 0 0 vload vload clk145 sky130_fd_sc_hd__buf_2
Xcomparator145 inp145 inn145 clk145 outp145 outn145 vdd145 0 comparator
Xloadp145 outp145 0 0 vload vload loadp145 sky130_fd_sc_hd__buf_2
Xloadn145 outn145 0 0 vload vload loadn145 sky130_fd_sc_hd__buf_2
* estimated wiring
Cwirep145 outp145 0 5f
Cwiren145 outn145 0 5f

* At the default tolerance a 0.5 LSB decision at 1.2 V came out wrong at tt, and right with a
* 20 ps step, so the tolerance is tightened.
.options reltol=1e-5
.tran 0.1n 4u
.save v(xcomparator060.tail) v(xcomparator090.tail) v(xcomparator120.tail) v(xcomparator145.tail)
.save v(clk060) v(outp060) v(outn060) v(inp060) v(inn060) i(vsupply060) v(clk090) v(outp090) v(outn090) v(inp090) v(inn090) i(vsupply090) v(clk120) v(outp120) v(outn120) v(inp120) v(inn120) i(vsupply120) v(clk145) v(outp145) v(outn145) v(inp145) v(inn145) i(vsupply145)

* strobe to output for the half-LSB inputs
.meas tran delay_cm060_pos trig v(clk060) val='vdd/2' td=305n rise=1 targ v(outp060) val='vdd/2' td=305n rise=1
.meas tran delay_cm060_neg trig v(clk060) val='vdd/2' td=555n rise=1 targ v(outn060) val='vdd/2' td=555n rise=1
.meas tran delay_cm090_pos trig v(clk090) val='vdd/2' td=305n rise=1 targ v(outp090) val='vdd/2' td=305n rise=1
.meas tran delay_cm090_neg trig v(clk090) val='vdd/2' td=555n rise=1 targ v(outn090) val='vdd/2' td=555n rise=1
.meas tran delay_cm120_pos trig v(clk120) val='vdd/2' td=305n rise=1 targ v(outp120) val='vdd/2' td=305n rise=1
.meas tran delay_cm120_neg trig v(clk120) val='vdd/2' td=555n rise=1 targ v(outn120) val='vdd/2' td=555n rise=1
.meas tran delay_cm145_pos trig v(clk145) val='vdd/2' td=305n rise=1 targ v(outp145) val='vdd/2' td=305n rise=1
.meas tran delay_cm145_neg trig v(clk145) val='vdd/2' td=555n rise=1 targ v(outn145) val='vdd/2' td=555n rise=1

* decisions just before the falling strobe
.meas tran decision1_cm060 find par('v(outp060)-v(outn060)') at=260n
.meas tran decision2_cm060 find par('v(outp060)-v(outn060)') at=385n
.meas tran decision3_cm060 find par('v(outp060)-v(outn060)') at=510n
.meas tran decision4_cm060 find par('v(outp060)-v(outn060)') at=635n
.meas tran decision1_cm090 find par('v(outp090)-v(outn090)') at=260n
.meas tran decision2_cm090 find par('v(outp090)-v(outn090)') at=385n
.meas tran decision3_cm090 find par('v(outp090)-v(outn090)') at=510n
.meas tran decision4_cm090 find par('v(outp090)-v(outn090)') at=635n
.meas tran decision1_cm120 find par('v(outp120)-v(outn120)') at=260n
.meas tran decision2_cm120 find par('v(outp120)-v(outn120)') at=385n
.meas tran decision3_cm120 find par('v(outp120)-v(outn120)') at=510n
.meas tran decision4_cm120 find par('v(outp120)-v(outn120)') at=635n
.meas tran decision1_cm145 find par('v(outp145)-v(outn145)') at=260n
.meas tran decision2_cm145 find par('v(outp145)-v(outn145)') at=385n
.meas tran decision3_cm145 find par('v(outp145)-v(outn145)') at=510n
.meas tran decision4_cm145 find par('v(outp145)-v(outn145)') at=635n
.meas tran wrong_decisions param='(decision1_cm060 > 0) + (decision2_cm060 < 0) + (decision3_cm060 < 0) + (decision4_cm060 > 0) + (decision1_cm090 > 0) + (decision2_cm090 < 0) + (decision3_cm090 < 0) + (decision4_cm090 > 0) + (decision1_cm120 > 0) + (decision2_cm120 < 0) + (decision3_cm120 < 0) + (decision4_cm120 > 0) + (decision1_cm145 > 0) + (decision2_cm145 < 0) + (decision3_cm145 < 0) + (decision4_cm145 > 0)'

* largest kickback on the floating top plates while the half-LSB strobes are high
.meas tran before2_cm060 find par('v(inp060)-v(inn060)') at=324n
.meas tran high2_cm060 max par('v(inp060)-v(inn060)') from=325n to=387.5n
.meas tran low2_cm060 min par('v(inp060)-v(inn060)') from=325n to=387.5n
.meas tran before4_cm060 find par('v(inp060)-v(inn060)') at=574n
.meas tran high4_cm060 max par('v(inp060)-v(inn060)') from=575n to=637.5n
.meas tran low4_cm060 min par('v(inp060)-v(inn060)') from=575n to=637.5n
.meas tran before2_cm090 find par('v(inp090)-v(inn090)') at=324n
.meas tran high2_cm090 max par('v(inp090)-v(inn090)') from=325n to=387.5n
.meas tran low2_cm090 min par('v(inp090)-v(inn090)') from=325n to=387.5n
.meas tran before4_cm090 find par('v(inp090)-v(inn090)') at=574n
.meas tran high4_cm090 max par('v(inp090)-v(inn090)') from=575n to=637.5n
.meas tran low4_cm090 min par('v(inp090)-v(inn090)') from=575n to=637.5n
.meas tran before2_cm120 find par('v(inp120)-v(inn120)') at=324n
.meas tran high2_cm120 max par('v(inp120)-v(inn120)') from=325n to=387.5n
.meas tran low2_cm120 min par('v(inp120)-v(inn120)') from=325n to=387.5n
.meas tran before4_cm120 find par('v(inp120)-v(inn120)') at=574n
.meas tran high4_cm120 max par('v(inp120)-v(inn120)') from=575n to=637.5n
.meas tran low4_cm120 min par('v(inp120)-v(inn120)') from=575n to=637.5n
.meas tran before2_cm145 find par('v(inp145)-v(inn145)') at=324n
.meas tran high2_cm145 max par('v(inp145)-v(inn145)') from=325n to=387.5n
.meas tran low2_cm145 min par('v(inp145)-v(inn145)') from=325n to=387.5n
.meas tran before4_cm145 find par('v(inp145)-v(inn145)') at=574n
.meas tran high4_cm145 max par('v(inp145)-v(inn145)') from=575n to=637.5n
.meas tran low4_cm145 min par('v(inp145)-v(inn145)') from=575n to=637.5n
.meas tran kickback_lsb param='(max(max(max(max(max(max(max(max(high2_cm060 - before2_cm060, before2_cm060 - low2_cm060), max(high4_cm060 - before4_cm060, before4_cm060 - low4_cm060)), max(high2_cm090 - before2_cm090, before2_cm090 - low2_cm090)), max(high4_cm090 - before4_cm090, before4_cm090 - low4_cm090)), max(high2_cm120 - before2_cm120, before2_cm120 - low2_cm120)), max(high4_cm120 - before4_cm120, before4_cm120 - low4_cm120)), max(high2_cm145 - before2_cm145, before2_cm145 - low2_cm145)), max(high4_cm145 - before4_cm145, before4_cm145 - low4_cm145))) / 9.375m'

* what is left on the top plates after the precharge
.meas tran after2_cm060 find par('v(inp060)-v(inn060)') at=405n
.meas tran after4_cm060 find par('v(inp060)-v(inn060)') at=655n
.meas tran after2_cm090 find par('v(inp090)-v(inn090)') at=405n
.meas tran after4_cm090 find par('v(inp090)-v(inn090)') at=655n
.meas tran after2_cm120 find par('v(inp120)-v(inn120)') at=405n
.meas tran after4_cm120 find par('v(inp120)-v(inn120)') at=655n
.meas tran after2_cm145 find par('v(inp145)-v(inn145)') at=405n
.meas tran after4_cm145 find par('v(inp145)-v(inn145)') at=655n
.meas tran kickback_residual_lsb param='(max(max(max(max(max(max(max(abs(after2_cm060 - before2_cm060), abs(after4_cm060 - before4_cm060)), abs(after2_cm090 - before2_cm090)), abs(after4_cm090 - before4_cm090)), abs(after2_cm120 - before2_cm120)), abs(after4_cm120 - before4_cm120)), abs(after2_cm145 - before2_cm145)), abs(after4_cm145 - before4_cm145))) / 9.375m'
.meas tran input_min_mv param='1000 * min(min(min(min(min(min(min(abs(before2_cm060), abs(before4_cm060)), abs(before2_cm090)), abs(before4_cm090)), abs(before2_cm120)), abs(before4_cm120)), abs(before2_cm145)), abs(before4_cm145))'

* power over the four strobes, scaled to nine strobes a conversion at 100 kS/s
.meas tran charge_cm060 integ i(vsupply060) from=150n to=700n
.meas tran charge_cm090 integ i(vsupply090) from=150n to=700n
.meas tran charge_cm120 integ i(vsupply120) from=150n to=700n
.meas tran charge_cm145 integ i(vsupply145) from=150n to=700n
.meas tran power_uw param='-1e6 * vdd * max(max(charge_cm060, charge_cm090), max(charge_cm120, charge_cm145)) / 4 * 900k'

* first-stage tail node over the whole run, which must stay between the rails
.meas tran tail_max_cm060_v max v(xcomparator060.tail)
.meas tran tail_min_cm060_v min v(xcomparator060.tail)
.meas tran tail_max_cm090_v max v(xcomparator090.tail)
.meas tran tail_min_cm090_v min v(xcomparator090.tail)
.meas tran tail_max_cm120_v max v(xcomparator120.tail)
.meas tran tail_min_cm120_v min v(xcomparator120.tail)
.meas tran tail_max_cm145_v max v(xcomparator145.tail)
.meas tran tail_min_cm145_v min v(xcomparator145.tail)
.meas tran tail_max_v param='max(max(tail_max_cm060_v, tail_max_cm090_v), max(tail_max_cm120_v, tail_max_cm145_v))'
.meas tran tail_min_v param='min(min(tail_min_cm060_v, tail_min_cm090_v), min(tail_min_cm120_v, tail_min_cm145_v))'

* standby with the strobe low
.meas tran idle_cm060 avg i(vsupply060) from=3u to=4u
.meas tran idle_cm090 avg i(vsupply090) from=3u to=4u
.meas tran idle_cm120 avg i(vsupply120) from=3u to=4u
.meas tran idle_cm145 avg i(vsupply145) from=3u to=4u
.meas tran standby_na param='-1e9 * min(min(idle_cm060, idle_cm090), min(idle_cm120, idle_cm145))'

* device voltages, read by bazinj.stress after the run
* The analysis runs here so that the block's device nodes can be saved and written. The save
* command also drops ngspice's own saves of par() nodes, so the list names them too, and remcirc
* keeps batch mode from running the analysis a second time.
.control
shell python3 $ROOT/bazinj/stress.py --saves --cell comparator
source stress_saves.sp
save $stress_nodes
run
write stress.raw
remcirc
.endc

.end
