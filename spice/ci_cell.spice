* bazinj charge-injection cell: per-cell control and unit slice

* Logic gates on vdd
.subckt ci_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ci_inv

.subckt ci_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ci_nand2

.subckt ci_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc y c m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xna m2 a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends ci_nand3

.subckt ci_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ci_nor2

.subckt ci_nor3 a b c y vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ci_nor3

* Cell control
* One per cell. release, clr and drive each run to every slice of the cell.
.subckt ci_control arm sel pulse drive release clr vdd vss

* arm delay
* Long-channel inverters hold vy on vrst for about 1.5 ns after arm rises, so the
* reset has released before the pulse reaches the gate.
xd1 arm arm_b vdd vss ci_inv l=0.15
xd2 arm_b d2 vdd vss ci_inv l=1 wp=0.42
xd3 d2 armd_b vdd vss ci_inv l=1 wp=0.42
xd4 armd_b armd vdd vss ci_inv

* reset and clear
* The two NORs cross-couple so that the vrst and clear switches never overlap.
xclr_req sel arm_b clear_b vdd vss ci_nand2
xclr_req_i clear_b clear vdd vss ci_inv
xrst_on clear armd clr rst vdd vss ci_nor3
xclr_on clear_b rst clr vdd vss ci_nor2

* release line
* Each slice turns it into its own reset gate, so the release edge at every reset switch is the
* same whatever the weight of the cell.
xrelease rst release vdd vss ci_inv

* pulse steering, active low
xsteer sel armd pulse drive vdd vss ci_nand3
.ends ci_control

* Unit slice
* A weight-w cell is w of these on its control's lines.
.subckt ci_slice dac drive release clr vrst vref vss

* gate driver on vref
* drive swings to vdd, above vref, so the pfet is firmly off between pulses and
* a standard-threshold device leaks nothing.
xdp gate drive vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn gate drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* limiting device
* L 4 against DIBL, W*L of 4 um2 against mismatch, narrow for little drain
* capacitance on the top plate. The drain is shared with the mirrored neighbour,
* so ad and pd are half of one shared drain.
xm4 dac gate vy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58

* reset gate driver on vref
* One a slice, so each reset switch turns off on the same edge, which sets the channel charge left
* on vy. vref is enough to reset vy, because vrst stays below 0.3 V.
xrp rst release vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn rst release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switches on vy
xmrst vy rst vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmclr vy clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* injection capacitor
* Sized for one LSB on an 820 fF top plate at tt and code 8. The CDAC is now 864 fF, so code 8
* gives about 5% less, well inside the trim's range.
xcy vy vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
.ends ci_slice
