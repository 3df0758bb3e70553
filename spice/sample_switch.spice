* bazinj bootstrapped sampling switch, both sides

* One side
* While hold is high the boot capacitor is charged to vdd across boost and
* bottom. When clock rises, pgate is pulled to the bottom node, the pfet from boost
* to gate turns on and the gate rides at vin plus the boot voltage.
* Track turns the switch on in two steps. For the first 12 to 23 ns only the plain
* switch, whose gate is early and never above vdd, connects the top plate, so that
* the top plate has followed the pin before clock bootstraps the gate. A top plate
* still on its last sample would otherwise see the pin plus about 0.93 vdd.
.subckt sample_switch_side vin top clock clockb early hold vdd vss

* sampling device, L 0.5 um against subthreshold leakage during hold
* It shares its top-plate drain with the plain switch, so each carries half of it.
xsw top gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58

* plain switch, on only while early is high
* W 1 um brings the top plate within 0.17 V of a full-scale step by the kick at ff.
* It is off long before hold, so it adds no charge at the sampling instant.
xplain top early vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* boot capacitor, 206 fF so the gate keeps over 90% of vdd against its own load
xboot boost bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* recharge during hold, about 1 ns into the boot capacitor
xcharge boost gate vdd boost sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xground bottom hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom held until the kick has begun, as wide as xground
* pgate and the rising gate draw their charge through the floating bottom node at
* the kick, which took it to -0.37 V at ss. Held until clockb falls, it stays above
* -0.15 V.
xrest bottom clockb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* gate held low through the early window, minimum size
* Anything that lifts the gate turns on xfollow, which bootstraps the gate at once.
xwindow tail early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sample_switch_side

.subckt sample_switch vinp vinn topp topn track vdd vss

* hold, minimum size since it only drives gates
xphold hold track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhold hold track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* idle, a copy of hold for the turn-on logic, so that hold drives only the discharge
xpidle idle track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnidle idle track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bootstrap delay, about 12 ns at ff_1v98_70c to 23 ns at ss_1v62_0c
* An RC of four poly units and a 7.5 x 7.5 um MIM. At the first track edge of a wake
* the top plates start from 0 V, and with 6 x 6 um (8 ns at ff) the plain switch had
* lifted them only to 1.0 V when the gate rose to 2.97 V. A long pfet in its place spread the
* delay from 8 to 27 ns, and its gate charge pulled slow below vss. Minimum-size
* switch, reset and inverters.
xpslow slowmid idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrslow1 slowmid slowres1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrslow2 slowres1 slowres2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrslow3 slowres2 slowres3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrslow4 slowres3 slow vss sky130_fd_pr__res_high_po_0p35 l=45
xnslow slow idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xplate late slow vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnlate late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpready ready late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnready ready late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* early, NOR of idle and ready
* High from the track edge until the delay has run out, and low all through hold.
* The wide series pfets drive the two plain-switch gates.
xpearly1 earlymid ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpearly2 early idle earlymid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnearly1 early idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnearly2 early ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpearlyb earlyb early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnearlyb earlyb early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock, AND of track, ready and not early
* It rises only after early has fallen. At hold it falls two gates after track, as
* through the inverter pair it replaces, and track enters the NAND at its bottom
* nfet and its own pfet. The nfet stack and xnclock are doubled so that the kick
* ends within 10 to 20 ps of where it did.
xpkick1 kickn track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkick2 kickn ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkick3 kickn earlyb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnkick1 kickn earlyb kickmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnkick2 kickmid1 ready kickmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnkick3 kickmid2 track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpclock clock kickn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnclock clock kickn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clockb, clock inverted and falling about 0.5 ns after clock rises
* The 3 x 3 um MIM slows the edge and keeps clockb steady against the bottom nodes
* under xrest, which pulled a faster, lighter clockb 0.4 V past the rails.
xpclockb clockb clock vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnclockb clockb clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcclockb clockb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sides
xp vinp topp clock clockb early hold vdd vss sample_switch_side
xn vinn topn clock clockb early hold vdd vss sample_switch_side
.ends sample_switch
