* bazinj standby current with enable low
.include bazinj_macro.spice

* Supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* One conversion, then enable low with the clock still running, as at the end of a radio burst.
* The conversion strobes the comparator, whose latch would otherwise sit at the metastable
* point of the operating point and draw crowbar current that real noise would never allow.
Vinp vinp_src 0 0.6
Rinp vinp_src vinp 1k
Vinn vinn_src 0 0.6
Rinn vinn_src vinn 1k
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 62n 125n)
Rclk clk_src clk 100
Vstart start 0 pwl(0 0 3.425u 0 3.426u {vdd} 3.55u {vdd} 3.551u 0)
Venable enable 0 pwl(0 0 50n 0 51n {vdd} 5.5u {vdd} 5.501u 0)
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xadc vdd 0 vref vinp vinn clk start enable trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bazinj

* Standby is read 5 us after enable falls
.save i(vdd) i(vref) v(valid)
.options bypass=1
.tran 20n 11.5u
.meas tran valid_at when v(valid)='vdd/2' rise=1
.meas tran vdd_current avg i(vdd) from=10.5u to=11.5u
.meas tran vref_current avg i(vref) from=10.5u to=11.5u
.meas tran vdd_na param='-vdd_current*1e9'
.meas tran vref_na param='-vref_current*1e9'
.meas tran current_na param='-(vdd_current+vref_current)*1e9'
.end
