Comparator input offset at common modes 0.9 and 1.45 V

vsupply vdd 0 {vdd}

* inputs through 1 kohm onto the top-plate capacitance
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 1k
rinn inn_source inn 1k
cplatep inp 0 864f
cplaten inn 0 864f

* one strobe at 30 ns, one kit inverter as in the top level
vstrobe_bar strobe_bar 0 pwl(0 {vdd} 30n {vdd} 30.5n 0)
rstrobe strobe_bar strobe_in 100
xstrobe strobe_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
cwire_clk clk 0 10f
xcomparator inp inn clk outp outn vdd 0 comparator
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__buf_1
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* last decision negative, and a tolerance tight enough for 0.1 mV near the threshold
.ic v(outp)=0 v(outn)={vdd}
.options reltol=1e-5

.save v(outp) v(outn)

.control
set num_threads=1

* device voltages of every run, read by bazinj.stress after the deck
shell python3 $ROOT/bazinj/stress.py --saves --instance xcomparator
source stress_saves.sp
save $stress_nodes
set appendwrite

* decision read 30 ns after the strobe, on a linearized 0.5 ns grid
let after = 120
let levels = vector(2)
let levels[0] = 0.9
let levels[1] = 1.45
let offsets = vector(2)

* bisection on the differential input, 96 mV wide to 0.023 mV
let level = 0
while level < 2
  let low = -48m
  let high = 48m
  let iteration = 0
  while iteration < 12
    let middle = (low + high) / 2
    let vp = levels[level] + middle / 2
    let vn = levels[level] - middle / 2
    alter vinp = $&vp
    alter vinn = $&vn
    tran 0.5n 61n 0 5n
    write stress.raw
    linearize v(outp) v(outn)
    let decision = v(outp)[after] - v(outn)[after]
    set decision = "$&decision"
    destroy all
    if $decision > 0
      let high = middle
    else
      let low = middle
    end
    let iteration = iteration + 1
  end
  let offsets[level] = 1000 * (low + high) / 2
  let level = level + 1
end

let offset_090_mv = offsets[0]
let offset_145_mv = offsets[1]
let offset_change_mv = offsets[1] - offsets[0]
echo "offset_090_mv = $&offset_090_mv"
echo "offset_145_mv = $&offset_145_mv"
echo "offset_change_mv = $&offset_change_mv"
.endc

.end
