* bazinj active power at 100 kS/s
.include bazinj_macro.spice

* Supplies through their source impedance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10
Cref vref 0 100p

* Input a quarter of full scale, trim code 8
Vinp vinp_src 0 0.75
Rinp vinp_src vinp 1k
Vinn vinn_src 0 0.45
Rinn vinn_src vinn 1k
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 62n 125n)
Rclk clk_src clk 100
Vstart start_src 0 pwl(0 0 3.425u 0 3.426u {vdd} 3.55u {vdd} 3.551u 0 13.425u 0 13.426u {vdd} 13.55u {vdd} 13.551u 0)
Rstart start_src start 100
Venable enable_src 0 pwl(0 0 50n 0 51n {vdd})
Renable enable_src enable 100
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xadc vdd 0 vref vinp vinn clk start enable trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bazinj
Cvalid valid 0 20f

* One whole sample period around the second conversion
.save i(vdd) i(vref) v(valid)
.options bypass=1
.tran 2n 23.6u
.meas tran vdd_current avg i(vdd) from=13.45u to=23.45u
.meas tran vref_current avg i(vref) from=13.45u to=23.45u
.meas tran valid_rise when v(valid)='vdd/2' rise=2
.meas tran vdd_uw param='-vdd_current*vdd*1e6'
.meas tran vref_uw param='-vref_current*vref*1e6'
.meas tran total_uw param='-(vdd_current*vdd+vref_current*vref)*1e6'
.end
