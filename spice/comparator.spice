* Double-tail comparator with set-reset output latch

.subckt comparator inp inn clk outp outn vdd vss

* inverted strobe for the second stage
Xclockbarp clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclockbarn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 10 fF here and on clkd, so clkd rises 0.25 ns (ff) to 0.8 ns (ss) after the strobe,
* once the pair has turned on
Xclockbarcap clkb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* delayed strobe for the precharge hold
* minimum devices, the delay comes from the capacitors
Xclockdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclockdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclockdcap clkd vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* first stage tail
* A long, weak tail lets the pair turn on slowly and with little overdrive, so the top plates see
* little of the pair's gate charge before the decision. A 1 um tail at L 0.15 kicked them by 25 mV
* within 0.3 ns, and the CDAC plates turned that into a threshold of up to 0.5 LSB in some states.
* The slow first stage also lets the second stage follow it. At L 4 um the offset moved by 1.4 mV
* with the common mode at the kit's sf corner, and at L 12 um by 0.8 mV at ff.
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
* minimum hvt devices, because the low phase is long and an off standard pfet leaks at the fast corner
Xprechargedp dip clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprechargedn din clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The hold devices keep dip and din at vdd while the pair turns on and lets go on clkd. Released
* with the strobe, the pair's channel charge lifted them to 2.2 V at ff. Same size as the precharge.
Xholddp dip clkd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xholddn din clkd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* sp and sn are cleared too, so no charge from the last decision is left between the pfets
Xresetxp x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetxn y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetsp sp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetsn sn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* outn = nand(setnb, outp)
Xnandpc outn setnb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandpd outn outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandnc outn setnb nandn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnandnd nandn outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends comparator
