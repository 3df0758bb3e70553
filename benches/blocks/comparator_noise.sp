Double-tail comparator, input-referred noise over the integration phase

Vsupply vdd 0 {vdd}
Vload vload 0 {vdd}

* one strobe at 20 ns
Vstrobe strobe 0 pwl(0 0 20n 0 20.5n {vdd} 82.5n {vdd} 83n 0)
Rstrobe strobe strobein 200
Xdriver strobein 0 0 vload vload clk sky130_fd_sc_hd__buf_2

* comparators at the ends of the common-mode range, 1 mV apart
Vlow060 inn060 0 0.5995
Vhigh060 drive060 0 0.6005
Rhigh060 drive060 inp060 1k
Cplatep060 inp060 0 864f
Cplaten060 inn060 0 864f
Xcomparator060 inp060 inn060 clk outp060 outn060 vdd 0 comparator
Xloadp060 outp060 0 0 vload vload loadp060 sky130_fd_sc_hd__buf_2
Xloadn060 outn060 0 0 vload vload loadn060 sky130_fd_sc_hd__buf_2

Vlow145 inn145 0 1.4495
Vhigh145 drive145 0 1.4505
Rhigh145 drive145 inp145 1k
Cplatep145 inp145 0 864f
Cplaten145 inn145 0 864f
Xcomparator145 inp145 inn145 clk outp145 outn145 vdd 0 comparator
Xloadp145 outp145 0 0 vload vload loadp145 sky130_fd_sc_hd__buf_2
Xloadn145 outn145 0 0 vload vload loadn145 sky130_fd_sc_hd__buf_2

* input stage copied from the comparator, biased as at the start of integration
* the strobe is high and both drains are still at vdd, so the drain currents are read through ammeters
Xtailswitch060 tail060 vdd tailsource060 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail060 tailsource060 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpairp060 dp060 gp060 tail060 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpairn060 dn060 gn060 tail060 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vdrainp060 vdd dp060 0
Vdrainn060 vdd dn060 0
Vgatep060 gp060 0 0.6 ac 1
Vgaten060 gn060 0 0.6
Hsensep060 diff060 mid060 Vdrainp060 1
Hsensen060 mid060 0 Vdrainn060 -1

Xtailswitch145 tail145 vdd tailsource145 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail145 tailsource145 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpairp145 dp145 gp145 tail145 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpairn145 dn145 gn145 tail145 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vdrainp145 vdd dp145 0
Vdrainn145 vdd dn145 0
Vgatep145 gp145 0 1.45 ac 1
Vgaten145 gn145 0 1.45
Hsensep145 diff145 mid145 Vdrainp145 1
Hsensen145 mid145 0 Vdrainn145 -1

.save v(clk) v(vdd) v(xcomparator060.x) v(xcomparator060.y) v(xcomparator145.x) v(xcomparator145.y) v(diff060) v(diff145)

.control
option sparse

* device voltages over the transient, read by bazinj.stress after the deck
shell python3 $ROOT/bazinj/stress.py --saves --cell comparator
source stress_saves.sp
save $stress_nodes

* integration time, strobe to the rise of the second stage's latch by 0.4 V
tran 0.01n 60n
write stress.raw
let half = v(vdd)[0] / 2
set half = $&half
meas tran tint060 trig v(clk) val=$half rise=1 targ v(xcomparator060.x) val=0.4 rise=1
meas tran tint145 trig v(clk) val=$half rise=1 targ v(xcomparator145.x) val=0.4 rise=1

* input noise density of the pair at 0.6 V, weighted by the integrator's sinc response
save all
noise v(diff060) vgatep060 dec 20 1k 100g
setplot noise1
let tint = tran1.tint060
let x = pi * frequency * tint
let density = inoise_spectrum^2 * (sin(x) / x)^2
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let slices = (density[1,n-1] + density[0,n-2]) / 2 * df
let noise_cm060_mv = 1000 * sqrt(mean(slices) * (n - 1))
let tint_cm060_ns = 1e9 * tint
let density_cm060_100meg_nv = 1e9 * inoise_spectrum[100]
echo "noise_cm060_mv = $&noise_cm060_mv"
echo "tint_cm060_ns = $&tint_cm060_ns"
echo "density_cm060_100meg_nv = $&density_cm060_100meg_nv"
setplot tran1

* input noise density of the pair at 1.45 V, weighted by the integrator's sinc response
save all
noise v(diff145) vgatep145 dec 20 1k 100g
setplot noise3
let tint = tran1.tint145
let x = pi * frequency * tint
let density = inoise_spectrum^2 * (sin(x) / x)^2
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let slices = (density[1,n-1] + density[0,n-2]) / 2 * df
let noise_cm145_mv = 1000 * sqrt(mean(slices) * (n - 1))
let tint_cm145_ns = 1e9 * tint
let density_cm145_100meg_nv = 1e9 * inoise_spectrum[100]
echo "noise_cm145_mv = $&noise_cm145_mv"
echo "tint_cm145_ns = $&tint_cm145_ns"
echo "density_cm145_100meg_nv = $&density_cm145_100meg_nv"
setplot tran1

.endc

.end
