# bazinj

bazinj is an 8-bit, 100 kS/s differential SAR ADC hard macro for SKY130. A 4-bit capacitor DAC of
cap_mim_m3_1 units resolves the MSBs by modified monotonic switching, and a charge-injection DAC of
ten cells resolves the LSBs in five steps (8, 4, 4, 2, 1 LSB), one of them redundant with a cell of
its own. Each CI cell
draws a charge set by the overdrive of its limiting transistor, so the LSB DAC needs no unit
capacitor array and no bridge capacitor. A static 4-bit trim matches the CI gain to the CDAC at
each corner. The SAR control is SystemVerilog, co-simulated in ngspice through d_cosim and
Verilator, and run as kit cells (its Yosys netlist) where the power bench counts its supply.

```
                vref                                         vdd     enable
                 |                                            |        |
 vinp --[sample_switch]--+------- topp -------+        [power_switch]--> vddl, rstn, iso
 vinn --[             ]--|--+---- topn ----+  |               |
                         |  |              |  |               v
                      [  cdac  ]       [     ci_dac      ]  [sar_ctrl] <-- clk, start
                      4C 2C 1C last    19 unit slices a     |   |   ^
                      per side         side, 10 controls,   |   |   |
                                       pulse_gen, trim      |   |   |
                                       string, vrst boost <-+   |   |
                       ^  ^              ^  ^  controls (kit    |   |
                       +--+--------------+--+--gates on vddl, --+   |
                                               clamped)             |
                    topp, topn --> [comparator] --------------------+
                                                        dout[7:0], valid
```

The CI DAC is drawn (`layout/ci_dac.py`) and simulated from its extraction in every bench.
Each weight-w cell is w identical unit slices behind one control, and a boost divider holds vrst
at its level until the macro is ready, so the first conversion after a wake is a settled one.

## Results

Figures from `signoff run signoff/bazinj.toml` as `.ci/run` ran it on a clean clone of commit
212b423 on 2026-12-25. Every block is transistors and the CI DAC is its drawn layout's extraction,
reduced by `bazinj/extraction.py`; the other blocks are schematics with estimated wire loads. The
logic is co-simulated in every run but the power bench's, which runs its gate netlist as kit cells.
The verdict is not a sign-off: the rows in `signoff/pending` stand open. The block figures are in
`doc/blocks.rst`.

| Row | Limit | tt_1v8_27c | ss_1v62_0c | ff_1v98_70c | Margin | Run |
|---|---|---|---|---|---|---|
| DC error after trim (LSB) | 1 | 1 | 1 | 1 | 0 | dc |
| Analog error the DC codes allow (LSB) | printed | -1.04 to 1.20 | -1.48 to 1.32 | -1.16 to 1.80 | | dc |
| Untrimmed error of the trim's inputs (LSB) | printed | 1 | 2 | 1 | | dc |
| Trim code chosen | | 6 | 5 | 7 | | dc |
| Short sine, largest code error (LSB) | 1 | 1 | | | 0 | sine |
| Hold to last decision (ns) | 2000 | | 1188 | | 812 | timing |
| Unsettled DAC error at a strobe (LSB) | 0.25 | | 0.026 | | 0.224 | timing |
| Supply plus reference power at 100 kS/s, logic as kit cells (uW) | 4 | 4.79 | | | -0.79 | power |
| Standby current (nA) | 50 | | | 5.92 | 44.1 | standby |
| First code after enable, codes 0, 8 and 15 (LSB) | 1 | 1 | 1 | 1 | 0 | wake |
| Enable to first valid (ns) | 10000 | 4689 | 4814 | 4689 | 5186 | wake |
| Lowest top plate over a conversion and the plates' return (V) | at least -0.1 | | -0.057 | -0.039 | 0.043 | plates |
| Lowest input pin over the same run (V) | at least -0.1 | | -0.005 | -0.040 | 0.060 | plates |
| Sampling-switch gate above its pin in the converter (V) | 1.98 | | 1.59 | 1.95 | 0.03 | plates |
| Sampling-switch gate above its top plate in the converter (V) | 1.98 | | 1.81 | 1.99 | -0.01 | plates |
| Switch gate above a top plate after a 1.2 V step between samples (V) | 1.98 | | 1.83 | 1.89 | 0.09 | sample_switch |

The power row counts the SAR logic: the power bench runs its Yosys netlist on the kit's extracted
cells, with a wire load on every net from the kit Liberty's fanout table (about twice the wire
that a placement of the same netlist gives), and it misses by 0.79 uW. The same bench with the
logic co-simulated, which draws no current, reads 2.18 uW; the logic with its clock and start
receivers draws 2.25 uW in a deck of its own, a measurement outside the project. Design notes
(SAR logic) give the three reworks and what is not traced. The switch gate reads 1.99 V above its
top plate at ff in the +118 LSB case, as the bootstrap connects 13 ns after the track edge that
ends the conversion; that row is open too. The first codes after enable differ from the settled
codes of the same inputs by one code at some trim codes at each corner (150 against 151 at tt,
trim code 15; 154 against 155 at ss, trim code 0), where a residue sits near the comparator's
threshold at the last strobe (design notes).

The model rows, model_agreement and the logic rows are not built yet. Of the project's own block
rows the CI DAC's trim step misses at ss (2.95% against 3.0%) and ff (3.87% against 3.67%), and
the device-voltage rows miss on most block benches at ff_1v98_70c. Every block bench prints the
largest gate-source, gate-drain and drain-source voltage of its own transistors and their largest
junction forward bias at ss_1v62_0c and ff_1v98_70c, against 1.98 V and 0.3 V. The comparator's
first-stage tail now stays between the rails, and the sampling switch turns on in two steps, so
its gate stays within 1.89 V of a top plate that still holds the last sample. What remains over
1.98 V is listed in `signoff/pending` with its figure: edge excursions of 0.02 to 0.1 V past the
rails in the comparator, the sampling switch's bootstrap logic, the power switch and the CDAC's
drivers (2.00 to 2.14 V), the sampling switch's boot well during the supply ramp (0.81 V of forward
bias at ss), and the CI DAC's long-channel delay stages, whose channel charge takes a pulse
generator node to -0.5 V at ff (2.48 V across a device). `doc/blocks.rst` (Device voltages) names
the device behind each. The redundant step reads at most 0.52% and every weight is within 0.53% of
its count, and cdac_gain reads 0.046, 0.473 and 0.482 LSB. `signoff run signoff/ci_dac.toml` passes
(DRC, LVS, extraction, the redundant step and its planted fault); the CI DAC covers 82,312 um2.

CI took 39.2 minutes of wall time on 8 cores and 297 CPU-minutes (user and system time of the whole
`.ci/run`, /usr/bin/time, clean clone of 212b423), against its budget of 25 minutes and 150
CPU-minutes before the error model. The budget stands open in `signoff/pending`. The power bench
took 930 s there with the logic as kit cells, against 406 s co-simulated; the other benches were
not counted one by one in that run. A clean clone of cd3c270, whose benches and netlists are those
of 212b423, took 64.8 minutes and 491 CPU-minutes on 8 cores: a conversion cost 113 to 120 s of CPU
there, against 86 to 91 in the run of 27deea7, and the power bench 1,436 s against 930. The cause
of that difference was not traced. The largest parts of the earlier run of 27deea7 (52.3 minutes,
383 CPU-minutes):

| Bench | CPU (s) | How it was counted |
|---|---|---|
| dc, three corners (40 conversions each) | 10,700 | the bench's own count of its ngspice processes (86 to 91 s a conversion) |
| sine, tt | 1,845 | the same |
| plates, ss and ff (three conversions each) | 507 | the same |
| power and standby | 406 and 125 | ngspice's elapsed time |
| the block benches, wake, timing, the planted faults, the build, DRC, LVS and the extraction | about 9,400 | the rest of the run |

A conversion costs 86 to 91 s of CPU in CI, where about 30 simulations share the 8 cores, against
about 40 s alone.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| vref | supply | 1.2 V reference for the CDAC, the CI pulse and the trim string |
| vinp, vinn | in | 0 to 1.2 V each around 0.6 V, full scale +-1.2 V differential, 1 LSB = 9.375 mV |
| clk | in | 8 MHz bit clock |
| start | in | sampled on a rising clk edge, ends tracking and starts a conversion; synchronous to clk, with setup and hold about that edge |
| enable | in | low gates the macro off; a start before the macro is ready (3.5 us after enable) is held, if it rises 0.25 us or more after enable (an earlier one falls inside the logic's reset and is lost) |
| trim[3:0] | in | static CI gain trim, 0.75 to 1.25 of nominal in steps of 1/30, code 8 untrimmed |
| dout[7:0] | out | offset binary (0 is -FS), updated with valid, held low while enable is low |
| valid | out | high for one clk period after every conversion, seen by exactly one rising clk edge |

## Using it

From a fresh clone on a machine with the kit under `$PDK_ROOT`, ngspice 45, Verilator, Yosys,
Icarus Verilog, KLayout's Python module, Magic, netgen and the `signoff` command:

    make typ     # dc and sine at tt_1v8_27c, printing the sixteen DC codes and the short sine
    make test    # unit tests, the CI DAC's kit rules, then signoff run on every configuration (what CI runs)

Both install the Python packages they import (pytest, numpy, klayout) and build what they need: the
co-simulated logic, the logic's gate netlist (`make synth`: Yosys maps it onto the kit cells that
`signoff/bazinj.toml` lists, and `bazinj/gates.py` types it out for ngspice with a wire load on
every net from the kit Liberty's fanout table), the CI DAC's layout (`make layout`, into
`build/layout/ci_dac.gds`) and its reduced extraction (`make extract`). The unit tests also run the
gate netlist against the RTL in Icarus. `make corners` runs dc at every corner, `make wake` the wake
bench at every corner, `make trim CORNER=ss_1v62_0c` the production trim at one corner, `make
blocks` every block bench at the corners its rows name, and `make crossings` each block's shortest
bench at the crossings of the specification's ranges. dc and sine at one corner share one run of
the trim (kept in `build/trim/` with a digest of the netlists, so any change to them starts a new
one). Each DC input and each step of the trim is its own transient from time 0, and a few ngspice
processes at a corner keep the circuit loaded and run one after another, so the kit's models are
read once a process. The sine takes its sixteen conversions as four parallel runs of four.
The `plates` bench (signoff only) runs the first conversion after ready at -118, -60 and +118 LSB
and reads the top plates, the input pins and the sampling switch's gate through the plates'
return. `signoff sim` exits non-zero while a row of its bench is open (model_agreement, until the model is built), so these targets print every code
and fail only where a bench printed none. `.ci/run` installs what the project uses, builds from
source, runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, the project's tested sign-off tool. `signoff run
signoff/bazinj.toml` judges every row of the specification over the corners, and `signoff run
signoff/ci_dac.toml` judges the drawn CI DAC (DRC in KLayout and Magic, LVS by netgen, and its
redundant step on the extraction). Their last line is the verdict, and only SIGNOFF PASS is signed
off. Rows that are not met yet, and parts of the specification not built yet, stand in
`signoff/pending` with their best figure and the reason. Three planted faults are caught: a pulse
generator whose start delay is drawn at L 0.19 um (row ci_pulse_gap), a slice drawn without the
via from vy to its capacitor (LVS), and a slice whose lvtn reaches to 0.12 um from the switch row's
gates (lvtn.3a, in the unit tests).

The kit's KLayout deck checks lvtn for width, space and grid only. `make layout-rules` (part of
`make test`) runs the project's own deck, `layout/kit_rules.drc`, on the drawn CI DAC for two more
rules of the SkyWater SKY130 periphery rules (section lvtn): lvtn.3a, 0.18 um from lvtn to a gate
that it does not mark, and lvtn.4b, 0.18 um of lvtn around a gate that it marks. It fails on any
violation, and on a layout without gates.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the analog top level, and the script that types out the CI DAC |
| layout/ | the CI DAC's drawing script, the script of its picture, and the deck of the kit rules that the kit's KLayout deck leaves out |
| rtl/ | SAR control, its clock gate cells, and its co-simulation and synthesis wrappers |
| benches/ | converter decks, block benches, the macro's wrappers (logic co-simulated, or as kit cells), the crossings' corners |
| bazinj/ | trim procedure, converter benches, measurement code, the extraction's reduction, the gate netlist's conversion and the kit-rule runner |
| tests/ | unit tests of the measurement, trim and reduction code, and the planted faults |
| doc/ | design review, design notes, blocks, error model rules, the layout picture |
| signoff/ | sign-off configurations, locked limits, open items |
