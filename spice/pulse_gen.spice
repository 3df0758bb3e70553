* bazinj charge-injection pulse generator

* Delay inverter on vdd
.subckt pg_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pg_inv

.subckt pulse_gen fire pulse pgen vdd vss

* start delay
* Sets the pulse start well after the cells release vy (about 1.5 ns at tt). L 1.9 um ends the
* pulse 16.6 ns before the next strobe at ss and still starts it 2.7 ns after the release at ff.
xs1 fire s1 vdd vss pg_inv
xs2 s1 s2 vdd vss pg_inv l=1.9 wp=0.42
xs3 s2 s3 vdd vss pg_inv l=1.9 wp=0.42
xs4 s3 start vdd vss pg_inv

* width delay
* Long-channel stages give 14 ns at ff to 33 ns at ss with the drawn wiring, so the pulse lasts
* long enough for vy to settle near cutoff and ends 16 ns before the next strobe at ss. The
* schematic alone gives about a third less, because each delay node carries 4 to 6 fF of wire.
xw1 start w1 vdd vss pg_inv l=2.2 wp=0.42
xw2 w1 w2 vdd vss pg_inv l=2.2 wp=0.42
xw3 w2 w3 vdd vss pg_inv l=2.2 wp=0.42
xw4 w3 w4 vdd vss pg_inv l=2.2 wp=0.42
xw5 w4 w5 vdd vss pg_inv l=2.2 wp=0.42
xw6 w5 w6 vdd vss pg_inv l=2.2 wp=0.42
xw7 w6 stop_b vdd vss pg_inv

* one-shot
xpa pulse_b start vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb pulse_b stop_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna pulse_b start mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid stop_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver
* The line carries a vdd-level pulse to the eight cell controls, because every
* slice has its own gate driver on vref. The nfet returns through the pgen switch
* only, so a stray fire outside a conversion never reaches the line.
xpo pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno pulse pulse_b ground vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngate ground pgen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line keeper while pgen is low
xpgen_i pgen pgen_b vdd vss pg_inv
xkeep pulse pgen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pulse_gen
