* bazinj analog top level: blocks, logic-domain kit gates, isolation clamps and estimated wire loads

* Logic output driver
* The logic's output inverter on the gated logic supply, a clamp that holds the net low in standby,
* and the net's estimated wire load until the macro is drawn. The logic drives it with the
* complement of the control.
.subckt bazinj_drive logic_bar out iso vddl vss
* inv_1 is enough for the 10 to 50 fF of a block input and its wire, and is the cheapest stage
Xinv logic_bar vss vss vddl vddl out sky130_fd_sc_hd__inv_1
Xclamp out iso vss iso_clamp
Cwire out vss 10f
.ends bazinj_drive

* Logic input receiver
.subckt bazinj_receive pin logic vddl vss
* a minimum kit buffer stands for the logic's first gate, so the pin sees a real gate load
Xbuf pin vss vss vddl vddl logic sky130_fd_sc_hd__buf_1
Cwire pin vss 10f
.ends bazinj_receive

* Clock receiver
* A kit gate passes clk to the logic only while the logic asks for it (lg_clkstop, the complement of
* clkstop, high). The logic moves clkstop only while clk is low, so it gets whole pulses, and
* between conversions nothing on vddl moves with clk.
.subckt bazinj_clock_receive pin run logic vddl vss
* and2_1, the smallest kit AND with a full output stage, for the logic's clock net of about 65 fF
* (17 gate inputs and their estimated wire); junction areas come with the kit cell's extraction
Xgate run pin vss vss vddl vddl logic sky130_fd_sc_hd__and2_1
Cwire pin vss 10f
.ends bazinj_clock_receive

* Start receiver
* A kit latch holds start as it was at the end of the last clk-low phase, which is what the next
* rising clk edge samples. Its gate opens only while clk is low and start or the latch is high, so
* it is still between conversions, and a latch that powers up high clears in the first low phase.
* start must keep the latch's setup and hold about the rising edge: one that falls within about
* 0.1 ns of it cuts the clock pulse that it launches.
.subckt bazinj_start_receive pin clk logic vddl vss
* minimum kit gates and latch: each drives one or two gate inputs, and the latch the logic's start
* input (about 12 fF)
Xquiet pin logic vss vss vddl vddl quiet sky130_fd_sc_hd__nor2_1
Xopen clk quiet vss vss vddl vddl gate sky130_fd_sc_hd__nor2_1
Xlatch pin gate vss vss vddl vddl logic sky130_fd_sc_hd__dlxtp_1
Cwire pin vss 10f
.ends bazinj_start_receive

* vddl, the gated logic supply, is a port for the SAR logic's kit cells
.subckt bazinj_analog vdd vss vref vinp vinn clk start enable trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ lg_clk lg_start lg_rstn lg_cmpp
+ lg_track lg_upp2 lg_upp1 lg_upp0 lg_upn2 lg_upn1 lg_upn0 lg_last
+ lg_armp4 lg_armp3 lg_armp2 lg_armp1 lg_armp0 lg_armn4 lg_armn3 lg_armn2 lg_armn1 lg_armn0
+ lg_selp4 lg_selp3 lg_selp2 lg_selp1 lg_selp0 lg_seln4 lg_seln3 lg_seln2 lg_seln1 lg_seln0
+ lg_fire lg_pgen lg_boost lg_cmpclk
+ lg_dout7 lg_dout6 lg_dout5 lg_dout4 lg_dout3 lg_dout2 lg_dout1 lg_dout0 lg_valid lg_clkstop
+ vddl

* Power switch and reset
Xpower enable vdd vddl rstn iso vss power_switch

* Logic inputs
Xrx_clk clk lg_clkstop lg_clk vddl vss bazinj_clock_receive
Xrx_start start clk lg_start vddl vss bazinj_start_receive
Xrx_rstn rstn lg_rstn vddl vss bazinj_receive
Xrx_cmpp outp lg_cmpp vddl vss bazinj_receive
* outn gets the same load as outp to keep the latch symmetric
Xrx_cmpn outn cmpn_unused vddl vss bazinj_receive

* Sampling switch controls
Xdr_track lg_track track iso vddl vss bazinj_drive

* CDAC controls
Xdr_upp2 lg_upp2 upp2 iso vddl vss bazinj_drive
Xdr_upp1 lg_upp1 upp1 iso vddl vss bazinj_drive
Xdr_upp0 lg_upp0 upp0 iso vddl vss bazinj_drive
Xdr_upn2 lg_upn2 upn2 iso vddl vss bazinj_drive
Xdr_upn1 lg_upn1 upn1 iso vddl vss bazinj_drive
Xdr_upn0 lg_upn0 upn0 iso vddl vss bazinj_drive
Xdr_last lg_last last iso vddl vss bazinj_drive

* CI DAC controls
Xdr_armp4 lg_armp4 armp4 iso vddl vss bazinj_drive
Xdr_armp3 lg_armp3 armp3 iso vddl vss bazinj_drive
Xdr_armp2 lg_armp2 armp2 iso vddl vss bazinj_drive
Xdr_armp1 lg_armp1 armp1 iso vddl vss bazinj_drive
Xdr_armp0 lg_armp0 armp0 iso vddl vss bazinj_drive
Xdr_armn4 lg_armn4 armn4 iso vddl vss bazinj_drive
Xdr_armn3 lg_armn3 armn3 iso vddl vss bazinj_drive
Xdr_armn2 lg_armn2 armn2 iso vddl vss bazinj_drive
Xdr_armn1 lg_armn1 armn1 iso vddl vss bazinj_drive
Xdr_armn0 lg_armn0 armn0 iso vddl vss bazinj_drive
Xdr_selp4 lg_selp4 selp4 iso vddl vss bazinj_drive
Xdr_selp3 lg_selp3 selp3 iso vddl vss bazinj_drive
Xdr_selp2 lg_selp2 selp2 iso vddl vss bazinj_drive
Xdr_selp1 lg_selp1 selp1 iso vddl vss bazinj_drive
Xdr_selp0 lg_selp0 selp0 iso vddl vss bazinj_drive
Xdr_seln4 lg_seln4 seln4 iso vddl vss bazinj_drive
Xdr_seln3 lg_seln3 seln3 iso vddl vss bazinj_drive
Xdr_seln2 lg_seln2 seln2 iso vddl vss bazinj_drive
Xdr_seln1 lg_seln1 seln1 iso vddl vss bazinj_drive
Xdr_seln0 lg_seln0 seln0 iso vddl vss bazinj_drive
Xdr_fire lg_fire fire iso vddl vss bazinj_drive
Xdr_pgen lg_pgen pgen iso vddl vss bazinj_drive
Xdr_boost lg_boost boost iso vddl vss bazinj_drive

* Comparator clock
Xdr_cmpclk lg_cmpclk cmpclk iso vddl vss bazinj_drive

* Outputs
Xdr_dout7 lg_dout7 dout7 iso vddl vss bazinj_drive
Xdr_dout6 lg_dout6 dout6 iso vddl vss bazinj_drive
Xdr_dout5 lg_dout5 dout5 iso vddl vss bazinj_drive
Xdr_dout4 lg_dout4 dout4 iso vddl vss bazinj_drive
Xdr_dout3 lg_dout3 dout3 iso vddl vss bazinj_drive
Xdr_dout2 lg_dout2 dout2 iso vddl vss bazinj_drive
Xdr_dout1 lg_dout1 dout1 iso vddl vss bazinj_drive
Xdr_dout0 lg_dout0 dout0 iso vddl vss bazinj_drive
Xdr_valid lg_valid valid iso vddl vss bazinj_drive

* Analog blocks
Xsample vinp vinn topp topn track vdd vss sample_switch
Xcdac topp topn upp2 upp1 upp0 upn2 upn1 upn0 last vref vss cdac
Xcidac topp topn armp4 armp3 armp2 armp1 armp0 armn4 armn3 armn2 armn1 armn0
+ selp4 selp3 selp2 selp1 selp0 seln4 seln3 seln2 seln1 seln0 fire pgen boost enable trim3 trim2 trim1 trim0
+ vref vdd vss ci_dac
Xcomparator topp topn cmpclk outp outn vdd vss comparator

* Top-plate routing, estimated
Cwire_topp topp vss 4f
Cwire_topn topn vss 4f

.ends bazinj_analog
