* bazinj charge-injection DAC, four LSBs, both sides

.include ci_cell.spice
.include pulse_gen.spice

.subckt ci_dac topp topn armp3 armp2 armp1 armp0 armn3 armn2 armn1 armn0
+ selp3 selp2 selp1 selp0 seln3 seln2 seln1 seln0 fire pgen en
+ trim3 trim2 trim1 trim0 vref vdd vss

* cells, p side
* Cy is sized per weight from simulation at tt and code 8. The weight-8 cell
* needs a little less than eight times the weight-1 area because the fixed
* switch charge on vy counts for more in the small cells.
xcp3 topp pulse selp3 armp3 vrst vdd vss ci_cell cw=7.474 cl=8
xcp2 topp pulse selp2 armp2 vrst vdd vss ci_cell cw=3.414 cl=8
xcp1 topp pulse selp1 armp1 vrst vdd vss ci_cell cw=3.169 cl=4
xcp0 topp pulse selp0 armp0 vrst vdd vss ci_cell cw=1.431 cl=4

* cells, n side
xcn3 topn pulse seln3 armn3 vrst vdd vss ci_cell cw=7.474 cl=8
xcn2 topn pulse seln2 armn2 vrst vdd vss ci_cell cw=3.414 cl=8
xcn1 topn pulse seln1 armn1 vrst vdd vss ci_cell cw=3.169 cl=4
xcn0 topn pulse seln0 armn0 vrst vdd vss ci_cell cw=1.431 cl=4

* pulse
xpulse fire pulse pgen vref vdd vss pulse_gen
* estimated wire load, pulse line to eight cells
cwire_pulse pulse vss 30f

* string enable
* A pfet header is used because an nfet cannot pass vref with vdd at 1.62 V.
* Its gate swings to vdd, above vref, so it is firmly off in standby.
xen_i en en_b vdd vss ci_inv
xhead string en_b vref vref sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim string
* About sixty steps above tap 16, so tap j sits near j/74 of vref (16 mV a step).
xrt1 string rt1 vss sky130_fd_pr__res_high_po_0p35 l=450
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=450
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=450
xrt4 rt3 t16 vss sky130_fd_pr__res_high_po_0p35 l=450
xr16 t16 t15 vss sky130_fd_pr__res_high_po_0p35 l=30
xr15 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=30
xr14 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=30
xr13 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=30
xr12 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=30
xr11 t11 t10 vss sky130_fd_pr__res_high_po_0p35 l=30
xr10 t10 t9 vss sky130_fd_pr__res_high_po_0p35 l=30
xr9 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=30
xr8 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=30
xr7 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=30
xr6 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=30
xr5 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=30
xr4 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=30
xr3 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=30
xr2 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=30
xr1 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=30

* tap select
* Code k selects tap 16-k, so a higher code gives a lower vrst.
xtrim0_i trim0 trim0_b vdd vss ci_inv
xtrim1_i trim1 trim1_b vdd vss ci_inv
xtrim2_i trim2 trim2_b vdd vss ci_inv
xtrim3_i trim3 trim3_b vdd vss ci_inv
xm0_0h t2 trim0_b s0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_0l t1 trim0 s0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_1h t4 trim0_b s0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_1l t3 trim0 s0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_2h t6 trim0_b s0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_2l t5 trim0 s0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_3h t8 trim0_b s0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_3l t7 trim0 s0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_4h t10 trim0_b s0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_4l t9 trim0 s0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_5h t12 trim0_b s0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_5l t11 trim0 s0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_6h t14 trim0_b s0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_6l t13 trim0 s0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_7h t16 trim0_b s0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm0_7l t15 trim0 s0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_0h s0_1 trim1_b s1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_0l s0_0 trim1 s1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_1h s0_3 trim1_b s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_1l s0_2 trim1 s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_2h s0_5 trim1_b s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_2l s0_4 trim1 s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_3h s0_7 trim1_b s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_3l s0_6 trim1 s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_0h s1_1 trim2_b s2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_0l s1_0 trim2 s2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_1h s1_3 trim2_b s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_1l s1_2 trim2 s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3_0h s2_1 trim3_b vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3_0l s2_0 trim3 vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vrst reservoir
* Six pF keeps the dip small when a cleared cell is reset to vrst during a
* redundant step.
xcr0 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr1 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr2 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr3 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr4 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcr5 vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* estimated wire load, vrst to eight cells
cwire_vrst vrst vss 20f
.ends ci_dac
