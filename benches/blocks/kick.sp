Comparator threshold on the CDAC in each plate state of the CI strobes

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
cdecouple vref 0 100p

* inputs, 1 kohm source, common mode 0.6 V
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 1k
rinn inn_source inn 1k

* sampling switch, tracking from 5 to 60 ns
vtrack track_source 0 pwl(0 0 5n 0 5.5n {vdd} 60n {vdd} 60.5n 0)
rtrack track_source track_in 100
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xswitch inp inn topp topn track vdd 0 sample_switch

* plate controls through kit buffers
* The control loop lifts the chosen plates 62.5 ns before the strobe by
* altering these sources. A delay past the end of the run leaves a plate down.
vupp2 upp2_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
vupp1 upp1_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
vupp0 upp0_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
vupn2 upn2_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
vupn1 upn1_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
vupn0 upn0_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
vlast last_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 1u 2u)
rupp2 upp2_source upp2_in 100
rupp1 upp1_source upp1_in 100
rupp0 upp0_source upp0_in 100
rupn2 upn2_source upn2_in 100
rupn1 upn1_source upn1_in 100
rupn0 upn0_source upn0_in 100
rlast last_source last_in 100
xupp2 upp2_in 0 0 vdd vdd upp2 sky130_fd_sc_hd__buf_2
xupp1 upp1_in 0 0 vdd vdd upp1 sky130_fd_sc_hd__buf_2
xupp0 upp0_in 0 0 vdd vdd upp0 sky130_fd_sc_hd__buf_2
xupn2 upn2_in 0 0 vdd vdd upn2 sky130_fd_sc_hd__buf_2
xupn1 upn1_in 0 0 vdd vdd upn1 sky130_fd_sc_hd__buf_2
xupn0 upn0_in 0 0 vdd vdd upn0 sky130_fd_sc_hd__buf_2
xlast last_in 0 0 vdd vdd last sky130_fd_sc_hd__buf_2

xcdac topp topn upp2 upp1 upp0 upn2 upn1 upn0 last vref 0 cdac

* top-plate loads of the other blocks
* The CI DAC's 13.8 fF on each top plate is from its extraction (ci_wake bench at tt).
cci_p topp 0 13.8f
cci_n topn 0 13.8f
* routing estimate, as in the top level
cwire_p topp 0 4f
cwire_n topn 0 4f

* comparator strobe at 185 ns, one kit inverter as in the top level
vstrobe_bar strobe_bar 0 pwl(0 {vdd} 185n {vdd} 185.5n 0)
rstrobe strobe_bar strobe_in 100
xstrobe strobe_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
cwire_clk clk 0 10f
xcomparator topp topn clk outp outn vdd 0 comparator
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_1
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* The default tolerance leaves about 1 mV of error on the plates, which moved the
* threshold by 0.1 LSB with the set-reset latch's state, so it is tightened.
.options reltol=1e-5

* last decision negative, as the set-reset latch would hold it
.ic v(outp)=0 v(outn)={vdd}

.save v(vdd) v(topp) v(topn) v(outp) v(outn)

.control
set num_threads=1

* device voltages of every run, read by bazinj.stress after the deck
shell python3 $ROOT/bazinj/stress.py --saves --instance xcomparator --instance xcdac
source stress_saves.sp
save $stress_nodes
set appendwrite

* read 1 ns before the strobe and 30 ns after it, on a linearized 0.5 ns grid
let lsb = 9.375m
let before = 368
let after = 430
op
let vddv = v(vdd)
set lift = "0 $&vddv 122.5n 0.5n 0.5n 1u 2u"
set down = "0 $&vddv 1u 0.5n 0.5n 1u 2u"
destroy all

* segments
* Each plate (4C, 2C, 1C) was lifted on the n side (+1, a positive input) or on
* the p side (-1). Segment 0 is d1, with no plate lifted, and is the reference.
let side4 = vector(9)
let side2 = vector(9)
let side1 = vector(9)
let side4[1] = 1
let side4[2] = 1
let side4[3] = 1
let side4[4] = 1
let side4[5] = -1
let side4[6] = -1
let side4[7] = -1
let side4[8] = -1
let side2[1] = 1
let side2[2] = 1
let side2[3] = -1
let side2[4] = -1
let side2[5] = 1
let side2[6] = 1
let side2[7] = -1
let side2[8] = -1
let side1[1] = 1
let side1[2] = -1
let side1[3] = 1
let side1[4] = -1
let side1[5] = 1
let side1[6] = -1
let side1[7] = 1
let side1[8] = -1
let threshold = vector(9)
let misses = 0

let segment = 0
while segment < 9

  * plate states
  alter @vupp2[pulse] = [ $down ]
  alter @vupp1[pulse] = [ $down ]
  alter @vupp0[pulse] = [ $down ]
  alter @vupn2[pulse] = [ $down ]
  alter @vupn1[pulse] = [ $down ]
  alter @vupn0[pulse] = [ $down ]
  alter @vlast[pulse] = [ $down ]
  if segment > 0
    alter @vlast[pulse] = [ $lift ]
  end
  if side4[segment] > 0
    alter @vupn2[pulse] = [ $lift ]
  end
  if side4[segment] < 0
    alter @vupp2[pulse] = [ $lift ]
  end
  if side2[segment] > 0
    alter @vupn1[pulse] = [ $lift ]
  end
  if side2[segment] < 0
    alter @vupp1[pulse] = [ $lift ]
  end
  if side1[segment] > 0
    alter @vupn0[pulse] = [ $lift ]
  end
  if side1[segment] < 0
    alter @vupp0[pulse] = [ $lift ]
  end

  * first guess from the ideal steps, then centre on what the plates show
  let input = (64 * side4[segment] + 32 * side2[segment] + 16 * side1[segment]) * lsb
  let vp = 0.6 + input / 2
  let vn = 0.6 - input / 2
  alter vinp = $&vp
  alter vinn = $&vn
  tran 0.5n 216n 0 5n
  write stress.raw
  linearize v(topp) v(topn) v(outp) v(outn)
  let plates = v(topp)[before] - v(topn)[before]
  set plates = "$&plates"
  destroy all
  let centre = input - $plates

  * bisection on the input, 2 LSB wide to 1/128 LSB
  let low = centre - lsb
  let high = centre + lsb
  let plates_low = 1
  let plates_high = 1
  let iteration = 0
  while iteration < 8
    let middle = (low + high) / 2
    let vp = 0.6 + middle / 2
    let vn = 0.6 - middle / 2
    alter vinp = $&vp
    alter vinn = $&vn
    tran 0.5n 216n 0 5n
    write stress.raw
    linearize v(topp) v(topn) v(outp) v(outn)
    let plates = v(topp)[before] - v(topn)[before]
    let decision = v(outp)[after] - v(outn)[after]
    set plates = "$&plates"
    set decision = "$&decision"
    destroy all
    if $decision > 0
      let high = middle
      let plates_high = $plates
    else
      let low = middle
      let plates_low = $plates
    end
    let iteration = iteration + 1
  end
  if plates_low > 0.5
    let misses = misses + 1
  end
  if plates_high > 0.5
    let misses = misses + 1
  end
  let threshold[segment] = (plates_low + plates_high) / 2 / lsb
  let segment = segment + 1
end

* thresholds against d1
let shift = threshold - threshold[0]
let kick_d1_lsb = threshold[0]
let kick_nnn_lsb = shift[1]
let kick_nnp_lsb = shift[2]
let kick_npn_lsb = shift[3]
let kick_npp_lsb = shift[4]
let kick_pnn_lsb = shift[5]
let kick_pnp_lsb = shift[6]
let kick_ppn_lsb = shift[7]
let kick_ppp_lsb = shift[8]
let segments = shift[1,8]
let kick_spread_lsb = vecmax(segments) - vecmin(segments)
let kick_offset_max_lsb = vecmax(abs(segments))
let kick_bisection_misses = misses
echo "kick_d1_lsb = $&kick_d1_lsb"
echo "kick_nnn_lsb = $&kick_nnn_lsb"
echo "kick_nnp_lsb = $&kick_nnp_lsb"
echo "kick_npn_lsb = $&kick_npn_lsb"
echo "kick_npp_lsb = $&kick_npp_lsb"
echo "kick_pnn_lsb = $&kick_pnn_lsb"
echo "kick_pnp_lsb = $&kick_pnp_lsb"
echo "kick_ppn_lsb = $&kick_ppn_lsb"
echo "kick_ppp_lsb = $&kick_ppp_lsb"
echo "kick_spread_lsb = $&kick_spread_lsb"
echo "kick_offset_max_lsb = $&kick_offset_max_lsb"
echo "kick_bisection_misses = $&kick_bisection_misses"
.endc

.end
