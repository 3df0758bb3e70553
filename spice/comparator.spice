* StrongARM comparator with set-reset output latch

.subckt comparator inp inn clk outp outn vdd vss

* tail
* A long, weak tail lets the pair turn on slowly and with little overdrive, so the top plates see
* little of the pair's gate charge before the decision. A 1 um tail at L 0.15 kicked them by 25 mV
* within 0.3 ns, and the CDAC plates turned that into a threshold of up to 0.5 LSB in some states.
* The low overdrive also gives the pair more gain before the latch takes over, which matters at
* 1.45 V common mode. The decision takes up to 24 ns at ss against a 40 ns allowance.
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* 8 x 0.5 um, so Pelgrom's law with 5 mV um gives 2.5 mV for the pair
* the kit's mismatch model gives 3.2 mV of offset sigma for the whole comparator at 0.9 V
Xinp dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinn din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch
* At 1.45 V common mode and 1.62 V the pair's drains fall only to about its source voltage before
* the latch nfets turn on, so the pair gains little there and the latch nfets' mismatch shows at
* the input. At 4 x 0.5 um they keep the offset sigma at ss below 8 mV, where 1 x 0.3 um nfets
* with a fast tail gave 17 mV.
Xlatchnp ap an dip vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatchnn an ap din vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatchpp ap an vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchpn an ap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* minimum hvt devices, because the low phase is long and an off standard pfet leaks at the fast corner
Xprechargeap ap clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprechargean an clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprechargedp dip clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprechargedn din clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* they give ap and an the same load whatever the latch holds, to avoid a memory of the last decision
Xinvertpp setp ap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertpn setp ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertnp setn an vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertnn setn an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, outp = nor(setn, outn)
* series pull-ups are doubled, and each output drives one gate of the logic
Xnorpa norp setn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnorpb outp outn norp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnorna outp setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnornb outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outn = nor(setp, outp)
Xnorpc norn setp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnorpd outn outp norn vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnornc outn setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnornd outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
