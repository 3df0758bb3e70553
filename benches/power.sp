* bazinj active power at 100 kS/s, the SAR logic as kit cells
.include bazinj_gates.spice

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

* Outputs, each to a kit gate's input and its wire
Cvalid valid 0 20f
Cdout7 dout7 0 20f
Cdout6 dout6 0 20f
Cdout5 dout5 0 20f
Cdout4 dout4 0 20f
Cdout3 dout3 0 20f
Cdout2 dout2 0 20f
Cdout1 dout1 0 20f
Cdout0 dout0 0 20f

* One whole sample period around the second conversion
.save i(vdd) i(vref) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.options bypass=1
.tran 2n 23.6u
.meas tran vdd_current avg i(vdd) from=13.45u to=23.45u
.meas tran vref_current avg i(vref) from=13.45u to=23.45u
.meas tran valid_rise when v(valid)='vdd/2' rise=2
.meas tran vdd_uw param='-vdd_current*vdd*1e6'
.meas tran vref_uw param='-vref_current*vref*1e6'
.meas tran total_uw param='-(vdd_current*vdd+vref_current*vref)*1e6'

* Code of the second conversion, from the gates
.meas tran bit7 find v(dout7) at=16u
.meas tran bit6 find v(dout6) at=16u
.meas tran bit5 find v(dout5) at=16u
.meas tran bit4 find v(dout4) at=16u
.meas tran bit3 find v(dout3) at=16u
.meas tran bit2 find v(dout2) at=16u
.meas tran bit1 find v(dout1) at=16u
.meas tran bit0 find v(dout0) at=16u
.meas tran code param='128*floor(bit7/vdd+0.5)+64*floor(bit6/vdd+0.5)+32*floor(bit5/vdd+0.5)+16*floor(bit4/vdd+0.5)+8*floor(bit3/vdd+0.5)+4*floor(bit2/vdd+0.5)+2*floor(bit1/vdd+0.5)+floor(bit0/vdd+0.5)'
.end
