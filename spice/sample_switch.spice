* bazinj bootstrapped sampling switch, both sides

* One side
* While hold is high the boot capacitor is charged to vdd across boost and
* bottom. When hold falls, pgate is pulled to the bottom node, the pfet from boost
* to gate turns on and the gate rides at vin plus the boot voltage.
.subckt sample_switch_side vin top clock hold vdd vss

* sampling device, L 0.5 um against subthreshold leakage during hold
xsw top gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boot capacitor, 206 fF so the gate keeps over 90% of vdd against its own load
xboot boost bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* recharge during hold, about 1 ns into the boot capacitor
xcharge boost gate vdd boost sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xground bottom hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* connect the boot capacitor during track, 1 um so the gate rises in well under 1 ns
xtop gate pgate boost boost sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput bottom gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pgate control, minimum size for one gate load
* The kick device pulls pgate to the bottom node, never to vss, so no current
* flows from the input during track and the pfet sees at most vdd.
xoff pgate gate boost boost sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick pgate clock bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate discharge
* The cascode with its gate on vdd keeps the pull-down within its rating while
* the gate sits near vin plus vdd. It is twice as wide as the discharge device
* so the gate falls with the tail node and the cascode sees no more than 1.9 V.
xcascode gate vdd tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdischarge tail hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sample_switch_side

.subckt sample_switch vinp vinn topp topn track vdd vss

* track inverters, minimum size since they only drive gates
xphold hold track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhold hold track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpclock clock hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnclock clock hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sides
xp vinp topp clock hold vdd vss sample_switch_side
xn vinn topn clock hold vdd vss sample_switch_side
.ends sample_switch
