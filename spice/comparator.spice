* Double-tail comparator with set-reset output latch

.subckt comparator inp inn clk outp outn vdd vss

* inverted strobe for the second stage
Xclockbarp clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.3 um slows clkb's fall, which releases the second stage's resets, and x and y then dip
* 0.06 V below vss at ff instead of 0.08 V. L 0.5 um let clkb itself dip 0.06 V below vss.
Xclockbarn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 10 fF here and on clkd, so clkd rises 0.35 ns (ff) to 1 ns (ss) after the strobe,
* once the pair has turned on
Xclockbarcap clkb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* delayed strobe for the first stage's precharge
* The rise comes late through the minimum pfet and the capacitor. The wider nfet lets clkd fall
* soon after clkb rises, so the precharge follows the second stage's reset closely.
Xclockdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclockdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclockdcap clkd vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* first stage tail
* A long, weak tail keeps the pair's current and overdrive small, so the top plates see little of
* the pair's gate charge before the decision. A 1 um tail at L 0.15 kicked them by 25 mV within
* 0.3 ns, and the CDAC plates turned that into a threshold of up to 0.5 LSB in some states. The
* slow first stage also lets the second stage follow it. At L 4 um the offset moved by 1.4 mV with
* the common mode at the kit's sf corner, and at L 12 um by 0.8 mV at ff.
* The long device stays on with its gate on vdd, and a short switch above it takes the strobe.
* With the strobe on the long gate, the channel forming at each rising edge drew its charge from
* the tail node and lifted it to 2.5 V at ff.
* minimum short switch, so it moves little charge of its own
Xtailswitch tail clk tailsource vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail tailsource vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* 8 x 0.5 um, so Pelgrom's law with 5 mV um gives 2.5 mV for the pair
Xinp dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinn din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage precharge
* On clkd, so dip and din are held at vdd while the pair turns on, and are charged only after the
* second stage has been reset. Released with the strobe, the pair's channel charge lifted them to
* 2.2 V at ff. Charged on the strobe's fall, they lifted the second stage's top node to 2.15 V while
* its tail was still on. hvt, because the low phase is long and an off standard pfet leaks at the
* fast corner. W 1.42 um keeps dip and din within 0.05 V of vdd while the pair turns on at ff.
Xprechargedp dip clkd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
Xprechargedn din clkd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* second stage tail
* hvt, so that it blocks the leakage of the lvt devices below it while the strobe is low
Xtail2 top clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage input pair
* lvt pfets sense dip and din within about 0.5 V of vdd. At 1.45 V common mode and 1.62 V the
* first pair's source sits near 0.8 V, so it gains only while its drains are above about 0.9 V,
* and the second stage must decide before then. An nfet latch on the drains, as in a StrongARM,
* waited for a drop of 0.8 V, by which time the pair had no gain left.
* At W 1 um the offset still moved by 1 mV with the common mode at ss.
Xsensep sp dip top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsensen sn din top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
* x rises when inp is the higher input. The latch devices are half the sense pfets' width, and
* were not sized on their own.
Xlatchpp x y sp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchpn y x sn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchnp x y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatchnn y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage reset
* sp and sn are not cleared. They fall through the latch pfets to about one threshold above vss, and
* switches there left them 0.12 V below vss when clkb fell.
Xresetxp x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetxn y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The equalizer shares the winning node's charge with the losing one, which the falling winner
* otherwise pulled 0.13 V below vss through the latch's gates.
Xequalize x clkb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Channel charge from the rising clkd returns x and y to vss after the resets' release pulls them
* below it. Minimum devices.
Xdummyx x clkd x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummyy y clkd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* they give x and y the same load whatever the latch holds, to avoid a memory of the last decision
Xinvertpp setpb x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertpn setpb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertnp setnb y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertnn setnb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, outp = nand(setpb, outn)
* series pull-downs are doubled, and each output drives one gate of the logic
Xnandpa outp setpb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandpb outp outn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandna outp setpb nandp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnandnb nandp outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Once setpb is low the follower holds nandp near a threshold below vdd. Left floating at vss,
* nandp fell to -0.2 V as outn fell. Minimum device on x, matched on y.
Xnandhp vdd x nandp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outn = nand(setnb, outp)
Xnandpc outn setnb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandpd outn outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandnc outn setnb nandn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnandnd nandn outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnandhn vdd y nandn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
