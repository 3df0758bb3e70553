* cells of the stress bench
.subckt inner d g s b
XN d g s
+ b Sky130_FD_PR__NFET_01V8 w=1 l=0.15 ad=0.29 as=0.29
* a comment between continuation lines
+ pd=2.58 ps=2.58
.ends inner

.subckt top in out ctl vdd vss
xi1 out ctl mid vss inner
xp out in
+ vdd vdd sky130_fd_pr__pfet_01v8_hvt w = 1 l = 0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load side
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xres mid vss sky130_fd_pr__res_high_po_0p35 l=3.5
.ends top
