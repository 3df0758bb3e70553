* Isolation clamp

.subckt iso_clamp node iso vss
* long channel keeps the off leakage and the load on the line small
Xclamp node iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends iso_clamp
