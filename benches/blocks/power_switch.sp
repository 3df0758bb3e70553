Power switch, wake, reset and standby

* supplies
Vsupply vdd 0 {vdd}
Vload vload 0 {vdd}

* enable: 1 us and 20 us low periods after the first wake
Venable enraw 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd} 13u {vdd} 13.001u 0 33u 0 33.001u {vdd})
Renable enraw enin 200
Xendriver enin 0 0 vload vload en sky130_fd_sc_hd__buf_2

Xswitch en vdd vddl rstn iso 0 power_switch

* logic domain
* estimated wells and wiring of the logic
Clogic vddl 0 2p
Xresetload rstn 0 0 vddl vddl rstnbuf sky130_fd_sc_hd__buf_2
Crstwire rstn 0 20f

* 20 output buffers switching together at 8 MHz
Vtoggle toggle 0 pulse(0 {vdd} 7u 0.5n 0.5n 62n 125n 16)
Rtoggle0 toggle togglein0 500
Xbuffer0 togglein0 0 0 vddl vddl line0 sky130_fd_sc_hd__buf_2
Cline0 line0 0 10f
Vclampline0 line0 clampline0 0
Xclampline0 clampline0 iso 0 iso_clamp
Rtoggle1 toggle togglein1 500
Xbuffer1 togglein1 0 0 vddl vddl line1 sky130_fd_sc_hd__buf_2
Cline1 line1 0 10f
Vclampline1 line1 clampline1 0
Xclampline1 clampline1 iso 0 iso_clamp
Rtoggle2 toggle togglein2 500
Xbuffer2 togglein2 0 0 vddl vddl line2 sky130_fd_sc_hd__buf_2
Cline2 line2 0 10f
Vclampline2 line2 clampline2 0
Xclampline2 clampline2 iso 0 iso_clamp
Rtoggle3 toggle togglein3 500
Xbuffer3 togglein3 0 0 vddl vddl line3 sky130_fd_sc_hd__buf_2
Cline3 line3 0 10f
Vclampline3 line3 clampline3 0
Xclampline3 clampline3 iso 0 iso_clamp
Rtoggle4 toggle togglein4 500
Xbuffer4 togglein4 0 0 vddl vddl line4 sky130_fd_sc_hd__buf_2
Cline4 line4 0 10f
Vclampline4 line4 clampline4 0
Xclampline4 clampline4 iso 0 iso_clamp
Rtoggle5 toggle togglein5 500
Xbuffer5 togglein5 0 0 vddl vddl line5 sky130_fd_sc_hd__buf_2
Cline5 line5 0 10f
Vclampline5 line5 clampline5 0
Xclampline5 clampline5 iso 0 iso_clamp
Rtoggle6 toggle togglein6 500
Xbuffer6 togglein6 0 0 vddl vddl line6 sky130_fd_sc_hd__buf_2
Cline6 line6 0 10f
Vclampline6 line6 clampline6 0
Xclampline6 clampline6 iso 0 iso_clamp
Rtoggle7 toggle togglein7 500
Xbuffer7 togglein7 0 0 vddl vddl line7 sky130_fd_sc_hd__buf_2
Cline7 line7 0 10f
Vclampline7 line7 clampline7 0
Xclampline7 clampline7 iso 0 iso_clamp
Rtoggle8 toggle togglein8 500
Xbuffer8 togglein8 0 0 vddl vddl line8 sky130_fd_sc_hd__buf_2
Cline8 line8 0 10f
Vclampline8 line8 clampline8 0
Xclampline8 clampline8 iso 0 iso_clamp
Rtoggle9 toggle togglein9 500
Xbuffer9 togglein9 0 0 vddl vddl line9 sky130_fd_sc_hd__buf_2
Cline9 line9 0 10f
Vclampline9 line9 clampline9 0
Xclampline9 clampline9 iso 0 iso_clamp
Rtoggle10 toggle togglein10 500
Xbuffer10 togglein10 0 0 vddl vddl line10 sky130_fd_sc_hd__buf_2
Cline10 line10 0 10f
Vclampline10 line10 clampline10 0
Xclampline10 clampline10 iso 0 iso_clamp
Rtoggle11 toggle togglein11 500
Xbuffer11 togglein11 0 0 vddl vddl line11 sky130_fd_sc_hd__buf_2
Cline11 line11 0 10f
Vclampline11 line11 clampline11 0
Xclampline11 clampline11 iso 0 iso_clamp
Rtoggle12 toggle togglein12 500
Xbuffer12 togglein12 0 0 vddl vddl line12 sky130_fd_sc_hd__buf_2
Cline12 line12 0 10f
Vclampline12 line12 clampline12 0
Xclampline12 clampline12 iso 0 iso_clamp
Rtoggle13 toggle togglein13 500
Xbuffer13 togglein13 0 0 vddl vddl line13 sky130_fd_sc_hd__buf_2
Cline13 line13 0 10f
Vclampline13 line13 clampline13 0
Xclampline13 clampline13 iso 0 iso_clamp
Rtoggle14 toggle togglein14 500
Xbuffer14 togglein14 0 0 vddl vddl line14 sky130_fd_sc_hd__buf_2
Cline14 line14 0 10f
Vclampline14 line14 clampline14 0
Xclampline14 clampline14 iso 0 iso_clamp
Rtoggle15 toggle togglein15 500
Xbuffer15 togglein15 0 0 vddl vddl line15 sky130_fd_sc_hd__buf_2
Cline15 line15 0 10f
Vclampline15 line15 clampline15 0
Xclampline15 clampline15 iso 0 iso_clamp
Rtoggle16 toggle togglein16 500
Xbuffer16 togglein16 0 0 vddl vddl line16 sky130_fd_sc_hd__buf_2
Cline16 line16 0 10f
Vclampline16 line16 clampline16 0
Xclampline16 clampline16 iso 0 iso_clamp
Rtoggle17 toggle togglein17 500
Xbuffer17 togglein17 0 0 vddl vddl line17 sky130_fd_sc_hd__buf_2
Cline17 line17 0 10f
Vclampline17 line17 clampline17 0
Xclampline17 clampline17 iso 0 iso_clamp
Rtoggle18 toggle togglein18 500
Xbuffer18 togglein18 0 0 vddl vddl line18 sky130_fd_sc_hd__buf_2
Cline18 line18 0 10f
Vclampline18 line18 clampline18 0
Xclampline18 clampline18 iso 0 iso_clamp
Rtoggle19 toggle togglein19 500
Xbuffer19 togglein19 0 0 vddl vddl line19 sky130_fd_sc_hd__buf_2
Cline19 line19 0 10f
Vclampline19 line19 clampline19 0
Xclampline19 clampline19 iso 0 iso_clamp

* further clamped lines
Cspare0 spare0 0 10f
Vclampspare0 spare0 clampspare0 0
Xclampspare0 clampspare0 iso 0 iso_clamp
Cspare1 spare1 0 10f
Vclampspare1 spare1 clampspare1 0
Xclampspare1 clampspare1 iso 0 iso_clamp
Cspare2 spare2 0 10f
Vclampspare2 spare2 clampspare2 0
Xclampspare2 clampspare2 iso 0 iso_clamp
Cspare3 spare3 0 10f
Vclampspare3 spare3 clampspare3 0
Xclampspare3 clampspare3 iso 0 iso_clamp
Cspare4 spare4 0 10f
Vclampspare4 spare4 clampspare4 0
Xclampspare4 clampspare4 iso 0 iso_clamp
Cspare5 spare5 0 10f
Vclampspare5 spare5 clampspare5 0
Xclampspare5 clampspare5 iso 0 iso_clamp
Cspare6 spare6 0 10f
Vclampspare6 spare6 clampspare6 0
Xclampspare6 clampspare6 iso 0 iso_clamp
Cspare7 spare7 0 10f
Vclampspare7 spare7 clampspare7 0
Xclampspare7 clampspare7 iso 0 iso_clamp
Cspare8 spare8 0 10f
Vclampspare8 spare8 clampspare8 0
Xclampspare8 clampspare8 iso 0 iso_clamp
Cspare9 spare9 0 10f
Vclampspare9 spare9 clampspare9 0
Xclampspare9 clampspare9 iso 0 iso_clamp
Cspare10 spare10 0 10f
Vclampspare10 spare10 clampspare10 0
Xclampspare10 clampspare10 iso 0 iso_clamp
Cspare11 spare11 0 10f
Vclampspare11 spare11 clampspare11 0
Xclampspare11 clampspare11 iso 0 iso_clamp
Cspare12 spare12 0 10f
Vclampspare12 spare12 clampspare12 0
Xclampspare12 clampspare12 iso 0 iso_clamp
Cspare13 spare13 0 10f
Vclampspare13 spare13 clampspare13 0
Xclampspare13 clampspare13 iso 0 iso_clamp
Cspare14 spare14 0 10f
Vclampspare14 spare14 clampspare14 0
Xclampspare14 clampspare14 iso 0 iso_clamp
Cspare15 spare15 0 10f
Vclampspare15 spare15 clampspare15 0
Xclampspare15 clampspare15 iso 0 iso_clamp
Cspare16 spare16 0 10f
Vclampspare16 spare16 clampspare16 0
Xclampspare16 clampspare16 iso 0 iso_clamp
Cspare17 spare17 0 10f
Vclampspare17 spare17 clampspare17 0
Xclampspare17 clampspare17 iso 0 iso_clamp
Cspare18 spare18 0 10f
Vclampspare18 spare18 clampspare18 0
Xclampspare18 clampspare18 iso 0 iso_clamp
Cspare19 spare19 0 10f
Vclampspare19 spare19 clampspare19 0
Xclampspare19 clampspare19 iso 0 iso_clamp
* estimated wiring of iso across the macro
Cisowire iso 0 100f

.tran 0.2n 34u
.save v(en) v(vddl) v(rstn) v(iso) v(xswitch.ramp) i(vsupply) @m.xswitch.xisolatep.msky130_fd_pr__pfet_01v8_hvt[id] @m.xswitch.xoffp.msky130_fd_pr__pfet_01v8_hvt[id]
.save i(vclampline0) i(vclampline1) i(vclampline2) i(vclampline3) i(vclampline4) i(vclampline5) i(vclampline6) i(vclampline7) i(vclampline8) i(vclampline9)
.save i(vclampline10) i(vclampline11) i(vclampline12) i(vclampline13) i(vclampline14) i(vclampline15) i(vclampline16) i(vclampline17) i(vclampline18) i(vclampline19)
.save i(vclampspare0) i(vclampspare1) i(vclampspare2) i(vclampspare3) i(vclampspare4) i(vclampspare5) i(vclampspare6) i(vclampspare7) i(vclampspare8) i(vclampspare9)
.save i(vclampspare10) i(vclampspare11) i(vclampspare12) i(vclampspare13) i(vclampspare14) i(vclampspare15) i(vclampspare16) i(vclampspare17) i(vclampspare18) i(vclampspare19)

* standby, from the transient after 3 us with enable low
.meas tran standby_total_na avg par('-1e9*i(vsupply)') from=3u to=5u
.meas tran isolation_driver avg @m.xswitch.xisolatep.msky130_fd_pr__pfet_01v8_hvt[id] from=3u to=5u
.meas tran header_driver avg @m.xswitch.xoffp.msky130_fd_pr__pfet_01v8_hvt[id] from=3u to=5u
.meas tran clamps avg par('i(vclampline0) + i(vclampline1) + i(vclampline2) + i(vclampline3) + i(vclampline4) + i(vclampline5) + i(vclampline6) + i(vclampline7) + i(vclampline8) + i(vclampline9) + i(vclampline10) + i(vclampline11) + i(vclampline12) + i(vclampline13) + i(vclampline14) + i(vclampline15) + i(vclampline16) + i(vclampline17) + i(vclampline18) + i(vclampline19) + i(vclampspare0) + i(vclampspare1) + i(vclampspare2) + i(vclampspare3) + i(vclampspare4) + i(vclampspare5) + i(vclampspare6) + i(vclampspare7) + i(vclampspare8) + i(vclampspare9) + i(vclampspare10) + i(vclampspare11) + i(vclampspare12) + i(vclampspare13) + i(vclampspare14) + i(vclampspare15) + i(vclampspare16) + i(vclampspare17) + i(vclampspare18) + i(vclampspare19)') from=3u to=5u
.meas tran standby_header_na param='standby_total_na - 1e9*(isolation_driver + header_driver)'
.meas tran standby_isolation_na param='1e9*(isolation_driver + abs(clamps))'

* wake
.meas tran vddl_ready trig v(en) val='vdd/2' rise=1 targ v(vddl) val='0.9*vdd' rise=1
.meas tran rstn_release trig v(en) val='vdd/2' rise=1 targ v(rstn) val='vdd/2' rise=1
.meas tran inrush_ma max par('-1000*i(vsupply)') from=5u to=6u

* droop while the buffers switch
.meas tran vddl_quiet find v(vddl) at=6.9u
.meas tran vddl_low min v(vddl) from=7u to=9.2u
.meas tran droop_mv param='1000*(vddl_quiet - vddl_low)'

* enable low for 1 us
.meas tran rstn_fall trig v(en) val='vdd/2' fall=1 targ v(rstn) val='vdd/2' fall=1
.meas tran iso_rise trig v(en) val='vdd/2' fall=1 targ v(iso) val='vdd/2' rise=1
.meas tran rstn_high_1us max v(rstn) from=10.05u to=11u
.meas tran ramp_left_1us find v(xswitch.ramp) at=11u
.meas tran vddl_left_1us find v(vddl) at=11u
.meas tran rstn_release_1us trig v(en) val='vdd/2' rise=2 targ v(rstn) val='vdd/2' rise=2

* enable low for 20 us
.meas tran rstn_high_20us max v(rstn) from=13.05u to=33u
.meas tran ramp_left_20us find v(xswitch.ramp) at=33u
.meas tran rstn_release_20us trig v(en) val='vdd/2' rise=3 targ v(rstn) val='vdd/2' rise=3

* device voltages, read by bazinj.stress after the run
* The analysis runs here so that the block's device nodes can be saved and written. The save
* command also drops ngspice's own saves of par() nodes, so the list names them too, and remcirc
* keeps batch mode from running the analysis a second time.
.control
shell python3 $ROOT/bazinj/stress.py --saves --instance xswitch --cell iso_clamp
source stress_saves.sp
save $stress_nodes
run
write stress.raw
remcirc
.endc

.end
