* Logic power header with reset delay and isolation driver

.subckt power_switch en vdd vddl rstn iso vss

* isolation driver, always on
* sized for about 40 clamp gates and the wire across the macro
Xisolatep iso en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xisolaten iso en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header gate driver, always on
* the pull-up turns the header off within a few ns
Xoffp off en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the long pull-down lets the header gate fall over about 10 ns, to limit the inrush into the logic domain
Xoffn off en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header, 8 x 25 um hvt
* 200 um in all keeps the droop under 40 mV with the decoupling below, and hvt keeps it off below 0.5 nA
Xheader0 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader1 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader2 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader3 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader4 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader5 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader6 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xheader7 vddl off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* decoupling, 4 x 30 x 30 um MIM (about 7 pF)
* the logic's output buffers switch on one clock edge, so the charge comes from here, not through the header
Xdecap0 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdecap1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdecap2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdecap3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset delay, about 200 kohm and 0.8 pF
Xdelayres vddl ramp vss sky130_fd_pr__res_high_po_0p35 l=200
Xdelaycap ramp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* the ramp is emptied from the always-on side, so a short enable-low period still restarts the delay
Xempty ramp off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp detector on vddl
* minimum devices, because the ramp is slow and the detector drives one gate pair
* Pfets sourced from vddl sit in the always-on well, so that no diffusion follows a collapsing
* well below ground or lags it into forward bias.
Xlatep late ramp vddl vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlaten late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rstn = nor(off, late)
* series pull-ups are doubled, and the output drives the reset buffer of the logic
* off enters the nor rather than pulling rstn down alone, so nothing fights the pull-down while vddl is still up
Xresetpa resetm off vddl vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xresetpb rstn late resetm vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xresetna rstn off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetnb rstn late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends power_switch
