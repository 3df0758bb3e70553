* bazinj capacitor DAC, four MSBs, both sides

* Plate driver
* The first inverter runs from vref although its input swings to vdd, so its
* pfet sees a positive gate-source voltage when the input is high and stays off.
.subckt cdac_driver in plate vref vss wp=0.42 wn=0.42

* level stage, sized for the wide plate stage
xpl mid in vref vref sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate stage
* An hvt pfet is used because a standard-vt pfet at 0.15 um leaks close to 1 nA
* at ff and 70 C.
xpp plate mid vref vref sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnp plate mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cdac_driver

* One side
* Capacitor c0 is the capm top plate and goes to the comparator node, so the
* met3 plate with its larger substrate capacitance stays on the driven side.
.subckt cdac_side top up2 up1 up0 last vref vss

* drivers, width scaled with the load
* The comparator kicks both top plates at its strobe. A lifted plate (pfet to vref) and a grounded
* one (nfet to vss) must give way alike, or each CDAC state reads the kick as an offset of its own.
* An hvt pfet on 1.2 V drives about an eighth as hard as the nfet of the same width, hence the
* ratio of 8.4.
xd2 up2 plate2 vref vss cdac_driver wp=24 wn=2.86
xd1 up1 plate1 vref vss cdac_driver wp=12 wn=1.43
xd0 up0 plate0 vref vss cdac_driver wp=6 wn=0.71
xdl last platel vref vss cdac_driver wp=6 wn=0.71

* 4C, unit 7.2 x 7.2 um for about 108 fF
xc2a top plate2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc2b top plate2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc2c top plate2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc2d top plate2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* 2C
xc1a top plate1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc1b top plate1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* 1C
xc0a top plate0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* last capacitor
* One unit less the fixed capacitance on the top plate, so the array totals 8C:
*   unit 7.2 x 7.2 um at tt                               108.0 fF
*   comparator and sampling switch (plate_load bench)      10.5 fF
*   CI DAC from its extraction (ci_wake bench, tt)         13.8 fF
*   top-plate wiring between the blocks, estimate           4.0 fF
*   last capacitor at tt, 108.0 - 28.3                     79.7 fF
* The fixed part does not follow the MIM corners, so it pulls the code error at +-1.08 V up at ss
* and down at ff. The capacitor is 0.7 fF smaller than one unit less the fixed part, which centres
* the two corners. At tt the kit gives 2 fF/um2 on (w + 0.15) (l + 0.15), so 79.0 fF is 6.135 x
* 6.135 um. The units are 7.2 um rather than 7 um, so that the fixed part is a smaller share of the
* array and the corners' spread stays inside the budget. When a fixed part changes by some amount,
* change the last capacitor by as much the other way.
xcl top platel sky130_fd_pr__cap_mim_m3_1 w=6.135 l=6.135
.ends cdac_side

.subckt cdac topp topn upp2 upp1 upp0 upn2 upn1 upn0 last vref vss
xp topp upp2 upp1 upp0 last vref vss cdac_side
xn topn upn2 upn1 upn0 last vref vss cdac_side
.ends cdac
