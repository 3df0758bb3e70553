* stress bench as the run folder holds it
.include cells.spice
vsupply vdd 0 1.8
XDUT a b c vdd 0 top
xother a b c vdd 0 top
xload b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.tran 1n 2n
.meas tran swing max par('v(a)-v(b)')
.control
shell python3 $ROOT/bazinj/stress.py --saves --instance xdut
run
.endc
.end
