* ci_cell charge per weight at code 8 against top-plate voltage, and standby current

.include ../../spice/ci_cell.spice
.include ../../spice/pulse_gen.spice

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
* code-8 tap of the trim string (0.0996 of vref), dropped to 0 for standby
vrst_src vrst_in 0 pwl(0 {0.0996*vref} 1.5u {0.0996*vref} 1.6u 0)
rrst vrst_in vrst 100

* control drivers
vfire fire_src 0 pwl(0 0 562.5n 0 563n {vdd} 625n {vdd} 625.5n 0)
vpgen pgen_src 0 pwl(0 0 375n 0 375.5n {vdd} 1125n {vdd} 1125.5n 0)
varm arm_src 0 pwl(0 0 562.5n 0 563n {vdd} 1125n {vdd} 1125.5n 0)
vsel sel_src 0 pwl(0 0 562.5n 0 563n {vdd} 625n {vdd} 625.5n 0 1125n 0 1125.5n {vdd} 1187.5n {vdd} 1188n 0)
xbfire fire_src 0 0 vdd_drv vdd_drv fire sky130_fd_sc_hd__buf_2
xbpgen pgen_src 0 0 vdd_drv vdd_drv pgen sky130_fd_sc_hd__buf_2
xbarm arm_src 0 0 vdd_drv vdd_drv arm sky130_fd_sc_hd__buf_2
xbsel sel_src 0 0 vdd_drv vdd_drv sel sky130_fd_sc_hd__buf_2

xpulse fire pulse pgen vref vdd_drv 0 pulse_gen
* estimated wire load, pulse line
cwire pulse 0 30f

* cells, each weight at three top-plate voltages
* A source holds each top plate so the charge is read from its current.
vd8lo d8lo 0 0.9
xc8lo d8lo pulse sel arm vrst vdd 0 ci_cell cw=7.474 cl=8
vd8mid d8mid 0 1.2
xc8mid d8mid pulse sel arm vrst vdd 0 ci_cell cw=7.474 cl=8
vd8hi d8hi 0 1.45
xc8hi d8hi pulse sel arm vrst vdd 0 ci_cell cw=7.474 cl=8
vd4lo d4lo 0 0.9
xc4lo d4lo pulse sel arm vrst vdd 0 ci_cell cw=3.414 cl=8
vd4mid d4mid 0 1.2
xc4mid d4mid pulse sel arm vrst vdd 0 ci_cell cw=3.414 cl=8
vd4hi d4hi 0 1.45
xc4hi d4hi pulse sel arm vrst vdd 0 ci_cell cw=3.414 cl=8
vd2lo d2lo 0 0.9
xc2lo d2lo pulse sel arm vrst vdd 0 ci_cell cw=3.169 cl=4
vd2mid d2mid 0 1.2
xc2mid d2mid pulse sel arm vrst vdd 0 ci_cell cw=3.169 cl=4
vd2hi d2hi 0 1.45
xc2hi d2hi pulse sel arm vrst vdd 0 ci_cell cw=3.169 cl=4
vd1lo d1lo 0 0.9
xc1lo d1lo pulse sel arm vrst vdd 0 ci_cell cw=1.431 cl=4
vd1mid d1mid 0 1.2
xc1mid d1mid pulse sel arm vrst vdd 0 ci_cell cw=1.431 cl=4
vd1hi d1hi 0 1.45
xc1hi d1hi pulse sel arm vrst vdd 0 ci_cell cw=1.431 cl=4

.save i(vd8lo) i(vd8mid) i(vd8hi) i(vd4lo) i(vd4mid) i(vd4hi) i(vd2lo) i(vd2mid) i(vd2hi) i(vd1lo) i(vd1mid) i(vd1hi) i(vsup) i(vrst_src) v(pulse)
.tran 0.5n 4u 0 5n

* charge per weight
.meas tran q8lo integ i(vd8lo) from=550n to=700n
.meas tran q8mid integ i(vd8mid) from=550n to=700n
.meas tran q8hi integ i(vd8hi) from=550n to=700n
.meas tran q8_fc param='-q8mid*1e15'
.meas tran q8_lsb param='-q8mid/7.687500e-15'
.meas tran q8_top_dev_pct param='100*max(abs(q8lo-q8mid),abs(q8hi-q8mid))/abs(q8mid)'
.meas tran q8_top_span_pct param='100*(q8lo-q8hi)/abs(q8mid)'
.meas tran q4lo integ i(vd4lo) from=550n to=700n
.meas tran q4mid integ i(vd4mid) from=550n to=700n
.meas tran q4hi integ i(vd4hi) from=550n to=700n
.meas tran q4_fc param='-q4mid*1e15'
.meas tran q4_lsb param='-q4mid/7.687500e-15'
.meas tran q4_top_dev_pct param='100*max(abs(q4lo-q4mid),abs(q4hi-q4mid))/abs(q4mid)'
.meas tran q4_top_span_pct param='100*(q4lo-q4hi)/abs(q4mid)'
.meas tran q2lo integ i(vd2lo) from=550n to=700n
.meas tran q2mid integ i(vd2mid) from=550n to=700n
.meas tran q2hi integ i(vd2hi) from=550n to=700n
.meas tran q2_fc param='-q2mid*1e15'
.meas tran q2_lsb param='-q2mid/7.687500e-15'
.meas tran q2_top_dev_pct param='100*max(abs(q2lo-q2mid),abs(q2hi-q2mid))/abs(q2mid)'
.meas tran q2_top_span_pct param='100*(q2lo-q2hi)/abs(q2mid)'
.meas tran q1lo integ i(vd1lo) from=550n to=700n
.meas tran q1mid integ i(vd1mid) from=550n to=700n
.meas tran q1hi integ i(vd1hi) from=550n to=700n
.meas tran q1_fc param='-q1mid*1e15'
.meas tran q1_lsb param='-q1mid/7.687500e-15'
.meas tran q1_top_dev_pct param='100*max(abs(q1lo-q1mid),abs(q1hi-q1mid))/abs(q1mid)'
.meas tran q1_top_span_pct param='100*(q1lo-q1hi)/abs(q1mid)'

* standby, all controls low and vrst at 0
.meas tran i_cells avg i(vsup) from=3u to=4u
.meas tran i_toplo avg i(vd8lo) from=3u to=4u
.meas tran i_topmid avg i(vd8mid) from=3u to=4u
.meas tran i_tophi avg i(vd8hi) from=3u to=4u
.meas tran i_vrst avg i(vrst_src) from=3u to=4u
.meas tran standby_cell_vdd_na param='-i_cells/12*1e9'
.meas tran standby_cell_top_na param='-(i_toplo+i_topmid+i_tophi)/3*1e9'
.meas tran standby_cell_vrst_na param='abs(i_vrst)/12*1e9'
.end
