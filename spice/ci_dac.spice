* bazinj charge-injection DAC, four LSBs and the redundant step, both sides
* Typed out by spice/ci_dac.py; edit that script, not this file.

.include ci_cell.spice
.include pulse_gen.spice

.subckt ci_dac topp topn armp4 armp3 armp2 armp1 armp0 armn4 armn3 armn2 armn1 armn0
+ selp4 selp3 selp2 selp1 selp0 seln4 seln3 seln2 seln1 seln0 fire pgen boost en
+ trim3 trim2 trim1 trim0 vref vdd vss

* cell controls
xcp4 armp4 selp4 pulse drvp4 releasep4 clrp4 vdd vss ci_control
xcp3 armp3 selp3 pulse drvp3 releasep3 clrp3 vdd vss ci_control
xcp2 armp2 selp2 pulse drvp2 releasep2 clrp2 vdd vss ci_control
xcp1 armp1 selp1 pulse drvp1 releasep1 clrp1 vdd vss ci_control
xcp0 armp0 selp0 pulse drvp0 releasep0 clrp0 vdd vss ci_control
xcn4 armn4 seln4 pulse drvn4 releasen4 clrn4 vdd vss ci_control
xcn3 armn3 seln3 pulse drvn3 releasen3 clrn3 vdd vss ci_control
xcn2 armn2 seln2 pulse drvn2 releasen2 clrn2 vdd vss ci_control
xcn1 armn1 seln1 pulse drvn1 releasen1 clrn1 vdd vss ci_control
xcn0 armn0 seln0 pulse drvn0 releasen0 clrn0 vdd vss ci_control

* slices, p side
xsp4_0 topp drvp4 releasep4 clrp4 vrst vref vss ci_slice
xsp4_1 topp drvp4 releasep4 clrp4 vrst vref vss ci_slice
xsp4_2 topp drvp4 releasep4 clrp4 vrst vref vss ci_slice
xsp4_3 topp drvp4 releasep4 clrp4 vrst vref vss ci_slice
xsp3_0 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_1 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_2 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_3 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_4 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_5 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_6 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp3_7 topp drvp3 releasep3 clrp3 vrst vref vss ci_slice
xsp2_0 topp drvp2 releasep2 clrp2 vrst vref vss ci_slice
xsp2_1 topp drvp2 releasep2 clrp2 vrst vref vss ci_slice
xsp2_2 topp drvp2 releasep2 clrp2 vrst vref vss ci_slice
xsp2_3 topp drvp2 releasep2 clrp2 vrst vref vss ci_slice
xsp1_0 topp drvp1 releasep1 clrp1 vrst vref vss ci_slice
xsp1_1 topp drvp1 releasep1 clrp1 vrst vref vss ci_slice
xsp0_0 topp drvp0 releasep0 clrp0 vrst vref vss ci_slice

* slices, n side
xsn4_0 topn drvn4 releasen4 clrn4 vrst vref vss ci_slice
xsn4_1 topn drvn4 releasen4 clrn4 vrst vref vss ci_slice
xsn4_2 topn drvn4 releasen4 clrn4 vrst vref vss ci_slice
xsn4_3 topn drvn4 releasen4 clrn4 vrst vref vss ci_slice
xsn3_0 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_1 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_2 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_3 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_4 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_5 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_6 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn3_7 topn drvn3 releasen3 clrn3 vrst vref vss ci_slice
xsn2_0 topn drvn2 releasen2 clrn2 vrst vref vss ci_slice
xsn2_1 topn drvn2 releasen2 clrn2 vrst vref vss ci_slice
xsn2_2 topn drvn2 releasen2 clrn2 vrst vref vss ci_slice
xsn2_3 topn drvn2 releasen2 clrn2 vrst vref vss ci_slice
xsn1_0 topn drvn1 releasen1 clrn1 vrst vref vss ci_slice
xsn1_1 topn drvn1 releasen1 clrn1 vrst vref vss ci_slice
xsn0_0 topn drvn0 releasen0 clrn0 vrst vref vss ci_slice

* pulse
xpulse fire pulse pgen vdd vss pulse_gen

* string enable
* A pfet header is used because an nfet cannot pass vref with vdd at 1.62 V.
* Its gate swings to vdd, above vref, so it is firmly off in standby.
xen_i en en_b vdd vss ci_inv
xhead rephead en_b vref vref sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overdrive replica
* 4 slice M4s with gate on vref carry the string current at about the
* current density of a slice at the end of its pulse, so the string top sits
* where vy stops and each tap is a fixed fraction of that level.
xrep0 rephead vref stop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrep1 rephead vref stop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrep2 rephead vref stop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrep3 rephead vref stop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58

* trim string
* 30 units above tap 16 and one a tap, so that the codes step the charge
* by 1/30 of its mid-range value.
xrs0 stop su1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs1 su1 su2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs2 su2 su3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs3 su3 su4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs4 su4 su5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs5 su5 su6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs6 su6 su7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs7 su7 su8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs8 su8 su9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs9 su9 su10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs10 su10 su11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs11 su11 su12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs12 su12 su13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs13 su13 su14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs14 su14 su15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs15 su15 su16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs16 su16 su17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs17 su17 su18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs18 su18 su19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs19 su19 su20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs20 su20 su21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs21 su21 su22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs22 su22 su23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs23 su23 su24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs24 su24 su25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs25 su25 su26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs26 su26 su27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs27 su27 su28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs28 su28 su29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs29 su29 t16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs30 t16 t15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs31 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs32 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs33 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs34 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs35 t11 t10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs36 t10 t9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs37 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs38 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs39 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs40 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs41 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs42 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs43 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs44 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrs45 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=45

* tap select
* Code k selects tap 16-k, so a higher code gives a lower vrst.
xtrim0_i trim0 trim0_b vdd vss ci_inv
xtrim1_i trim1 trim1_b vdd vss ci_inv
xtrim2_i trim2 trim2_b vdd vss ci_inv
xtrim3_i trim3 trim3_b vdd vss ci_inv
xm0_0h t2 trim0_b ms0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_0l t1 trim0 ms0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_1h t4 trim0_b ms0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_1l t3 trim0 ms0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_2h t6 trim0_b ms0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_2l t5 trim0 ms0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_3h t8 trim0_b ms0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_3l t7 trim0 ms0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_4h t10 trim0_b ms0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_4l t9 trim0 ms0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_5h t12 trim0_b ms0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_5l t11 trim0 ms0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_6h t14 trim0_b ms0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_6l t13 trim0 ms0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_7h t16 trim0_b ms0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0_7l t15 trim0 ms0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_0h ms0_1 trim1_b ms1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_0l ms0_0 trim1 ms1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_1h ms0_3 trim1_b ms1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_1l ms0_2 trim1 ms1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_2h ms0_5 trim1_b ms1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_2l ms0_4 trim1 ms1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_3h ms0_7 trim1_b ms1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1_3l ms0_6 trim1 ms1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2_0h ms1_1 trim2_b ms2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2_0l ms1_0 trim2 ms2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2_1h ms1_3 trim2_b ms2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2_1l ms1_2 trim2 ms2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3_0h ms2_1 trim3_b vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3_0l ms2_0 trim3 vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wake boost
* While boost is high a copy of the string built of ten parallel units per
* unit, hung from ten times the replica, drives vrst through a tap select of
* ten times the width, so it divides exactly as the string does.
xboost_i boost boost_b vdd vss ci_inv
xboost_ii boost_b boost_on vdd vss ci_inv
* The header turns off a few ns after the output switch, so vrst never sees
* the boost divider collapse.
xboost_d1 boost_b boost_d vdd vss ci_inv l=1 wp=0.42
xboost_d2 boost_d boost_hdr vdd vss ci_inv l=1 wp=0.42
xboost_head bhead boost_hdr vref vref sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrep0 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep1 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep2 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep3 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep4 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep5 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep6 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep7 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep8 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep9 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep10 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep11 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep12 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep13 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep14 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep15 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep16 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep17 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep18 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep19 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep20 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep21 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep22 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep23 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep24 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep25 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep26 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep27 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep28 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep29 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep30 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep31 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep32 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep33 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep34 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep35 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep36 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep37 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep38 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xbrep39 bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrb0_0 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_1 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_2 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_3 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_4 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_5 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_6 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_7 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_8 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb0_9 btop bu1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_0 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_1 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_2 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_3 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_4 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_5 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_6 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_7 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_8 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb1_9 bu1 bu2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_0 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_1 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_2 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_3 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_4 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_5 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_6 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_7 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_8 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb2_9 bu2 bu3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_0 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_1 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_2 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_3 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_4 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_5 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_6 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_7 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_8 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb3_9 bu3 bu4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_0 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_1 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_2 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_3 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_4 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_5 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_6 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_7 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_8 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb4_9 bu4 bu5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_0 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_1 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_2 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_3 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_4 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_5 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_6 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_7 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_8 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb5_9 bu5 bu6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_0 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_1 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_2 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_3 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_4 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_5 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_6 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_7 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_8 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb6_9 bu6 bu7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_0 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_1 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_2 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_3 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_4 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_5 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_6 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_7 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_8 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb7_9 bu7 bu8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_0 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_1 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_2 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_3 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_4 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_5 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_6 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_7 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_8 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb8_9 bu8 bu9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_0 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_1 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_2 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_3 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_4 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_5 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_6 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_7 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_8 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb9_9 bu9 bu10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_0 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_1 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_2 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_3 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_4 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_5 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_6 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_7 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_8 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb10_9 bu10 bu11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_0 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_1 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_2 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_3 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_4 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_5 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_6 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_7 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_8 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb11_9 bu11 bu12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_0 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_1 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_2 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_3 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_4 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_5 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_6 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_7 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_8 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb12_9 bu12 bu13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_0 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_1 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_2 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_3 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_4 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_5 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_6 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_7 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_8 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb13_9 bu13 bu14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_0 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_1 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_2 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_3 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_4 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_5 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_6 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_7 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_8 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb14_9 bu14 bu15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_0 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_1 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_2 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_3 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_4 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_5 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_6 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_7 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_8 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb15_9 bu15 bu16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_0 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_1 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_2 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_3 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_4 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_5 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_6 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_7 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_8 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb16_9 bu16 bu17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_0 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_1 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_2 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_3 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_4 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_5 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_6 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_7 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_8 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb17_9 bu17 bu18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_0 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_1 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_2 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_3 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_4 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_5 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_6 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_7 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_8 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb18_9 bu18 bu19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_0 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_1 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_2 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_3 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_4 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_5 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_6 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_7 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_8 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb19_9 bu19 bu20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_0 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_1 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_2 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_3 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_4 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_5 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_6 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_7 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_8 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb20_9 bu20 bu21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_0 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_1 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_2 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_3 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_4 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_5 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_6 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_7 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_8 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb21_9 bu21 bu22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_0 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_1 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_2 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_3 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_4 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_5 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_6 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_7 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_8 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb22_9 bu22 bu23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_0 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_1 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_2 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_3 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_4 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_5 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_6 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_7 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_8 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb23_9 bu23 bu24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_0 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_1 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_2 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_3 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_4 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_5 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_6 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_7 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_8 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb24_9 bu24 bu25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_0 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_1 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_2 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_3 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_4 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_5 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_6 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_7 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_8 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb25_9 bu25 bu26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_0 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_1 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_2 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_3 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_4 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_5 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_6 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_7 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_8 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb26_9 bu26 bu27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_0 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_1 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_2 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_3 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_4 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_5 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_6 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_7 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_8 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb27_9 bu27 bu28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_0 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_1 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_2 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_3 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_4 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_5 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_6 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_7 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_8 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb28_9 bu28 bu29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_0 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_1 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_2 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_3 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_4 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_5 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_6 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_7 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_8 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb29_9 bu29 bt16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_0 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_1 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_2 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_3 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_4 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_5 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_6 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_7 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_8 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb30_9 bt16 bt15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_0 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_1 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_2 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_3 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_4 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_5 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_6 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_7 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_8 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb31_9 bt15 bt14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_0 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_1 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_2 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_3 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_4 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_5 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_6 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_7 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_8 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb32_9 bt14 bt13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_0 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_1 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_2 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_3 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_4 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_5 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_6 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_7 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_8 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb33_9 bt13 bt12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_0 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_1 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_2 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_3 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_4 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_5 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_6 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_7 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_8 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb34_9 bt12 bt11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_0 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_1 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_2 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_3 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_4 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_5 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_6 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_7 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_8 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb35_9 bt11 bt10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_0 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_1 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_2 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_3 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_4 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_5 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_6 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_7 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_8 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb36_9 bt10 bt9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_0 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_1 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_2 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_3 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_4 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_5 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_6 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_7 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_8 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb37_9 bt9 bt8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_0 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_1 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_2 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_3 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_4 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_5 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_6 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_7 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_8 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb38_9 bt8 bt7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_0 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_1 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_2 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_3 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_4 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_5 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_6 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_7 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_8 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb39_9 bt7 bt6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_0 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_1 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_2 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_3 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_4 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_5 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_6 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_7 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_8 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb40_9 bt6 bt5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_0 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_1 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_2 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_3 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_4 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_5 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_6 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_7 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_8 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb41_9 bt5 bt4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_0 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_1 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_2 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_3 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_4 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_5 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_6 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_7 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_8 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb42_9 bt4 bt3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_0 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_1 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_2 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_3 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_4 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_5 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_6 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_7 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_8 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb43_9 bt3 bt2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_0 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_1 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_2 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_3 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_4 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_5 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_6 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_7 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_8 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb44_9 bt2 bt1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_0 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_1 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_2 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_3 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_4 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_5 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_6 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_7 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_8 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xrb45_9 bt1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
xbm0_0h bt2 trim0_b bms0_0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_0l bt1 trim0 bms0_0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_1h bt4 trim0_b bms0_1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_1l bt3 trim0 bms0_1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_2h bt6 trim0_b bms0_2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_2l bt5 trim0 bms0_2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_3h bt8 trim0_b bms0_3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_3l bt7 trim0 bms0_3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_4h bt10 trim0_b bms0_4 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_4l bt9 trim0 bms0_4 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_5h bt12 trim0_b bms0_5 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_5l bt11 trim0 bms0_5 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_6h bt14 trim0_b bms0_6 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_6l bt13 trim0 bms0_6 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_7h bt16 trim0_b bms0_7 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm0_7l bt15 trim0 bms0_7 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_0h bms0_1 trim1_b bms1_0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_0l bms0_0 trim1 bms1_0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_1h bms0_3 trim1_b bms1_1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_1l bms0_2 trim1 bms1_1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_2h bms0_5 trim1_b bms1_2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_2l bms0_4 trim1 bms1_2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_3h bms0_7 trim1_b bms1_3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm1_3l bms0_6 trim1 bms1_3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm2_0h bms1_1 trim2_b bms2_0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm2_0l bms1_0 trim2 bms2_0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm2_1h bms1_3 trim2_b bms2_1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm2_1l bms1_2 trim2 bms2_1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm3_0h bms2_1 trim3_b bsel vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xbm3_0l bms2_0 trim3 bsel vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xboost_sw bsel boost_on vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vrst reservoir
* Six pF keeps the dip small when the fired cells are reset to vrst at the
* end of a conversion.
xcr0 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr1 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr2 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr3 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr4 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr5 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ci_dac
