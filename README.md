# bazinj

bazinj is an 8-bit, 100 kS/s differential SAR ADC hard macro for SKY130. A 4-bit capacitor DAC of
cap_mim_m3_1 units resolves the MSBs by modified monotonic switching, and a charge-injection DAC of
ten cells resolves the LSBs in five steps (8, 4, 4, 2, 1 LSB), one of them redundant with a cell of
its own. Each CI cell
draws a charge set by the overdrive of its limiting transistor, so the LSB DAC needs no unit
capacitor array and no bridge capacitor. A static 4-bit trim matches the CI gain to the CDAC at
each corner. The SAR control is SystemVerilog, co-simulated in ngspice through d_cosim and
Verilator.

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
6c7674d on 2026-12-24. Every block is transistors, the logic is co-simulated, and the CI DAC is its
drawn layout's extraction, reduced by `bazinj/extraction.py`; the other blocks are schematics with
estimated wire loads. The verdict is not a sign-off: the rows in `signoff/pending` stand open. The
block figures are in `doc/blocks.rst`.

| Row | Limit | tt_1v8_27c | ss_1v62_0c | ff_1v98_70c | Margin | Run |
|---|---|---|---|---|---|---|
| DC error after trim (LSB) | 1 | 1 | 1 | 1 | 0 | dc |
| Analog error the DC codes allow (LSB) | printed | -0.88 to 1.04 | -1.20 to 1.20 | -1.40 to 1.24 | | dc |
| Untrimmed error of the trim's inputs (LSB) | printed | 1 | 2 | 1 | | dc |
| Trim code chosen | | 6 | 4 | 6 | | dc |
| Short sine, largest code error (LSB) | 1 | 1 | | | 0 | sine |
| Hold to last decision (ns) | 2000 | | 1188 | | 812 | timing |
| Unsettled DAC error at a strobe (LSB) | 0.25 | | 0.010 | | 0.240 | timing |
| Supply plus reference power at 100 kS/s (uW) | 4 | 2.27 | | | 1.73 | power |
| Standby current (nA) | 50 | | | 5.64 | 44.4 | standby |
| First code after enable, codes 0, 8 and 15 (LSB) | 1 | 0 | 0 | 0 | 1 | wake |
| Enable to first valid (ns) | 10000 | 4689 | 4814 | 4688 | 5186 | wake |

The model rows, model_agreement and the logic rows are not built yet. Of the project's own block
rows only the CI DAC's trim step misses, at ss (2.95% against 3.0%) and ff (3.87% against 3.67%).
The comparator is a double-tail one, and its offset now moves by 0.15 mV sigma between 0.9 and
1.45 V common mode at ss (budget 0.94). Every CI slice has its own reset gate driver, so every
weight is within 0.53% of its count and the redundant step within 0.52% of the first weight-4 step
(budget 1% each). The CDAC units are 7.2 um, and cdac_gain reads 0.047, 0.470 and 0.479 LSB.
`signoff run signoff/ci_dac.toml` passes (DRC, LVS, extraction, the redundant step and its planted
fault); the CI DAC covers 82,312 um2 and puts 13.8 fF on each top plate. The comparator's tail node
rises above the supply at ff (design review R40), which no row holds yet; it stands in
`signoff/pending`.

CI took 40.4 minutes of wall time on 8 cores and 313 CPU-minutes (user and system time of the
whole `.ci/run`), against its budget of 30 minutes and 200 CPU-minutes. The CPU of the benches in
that run:

| Bench | CPU (s) | How it was counted |
|---|---|---|
| dc, three corners (40 conversions each) | 9,000 | the bench's own count of its ngspice processes |
| sine, tt | 1,266 | the same |
| ci_sequence, three corners, in each of the two configurations | 900 and 1,324 | ngspice's elapsed time |
| ci_mismatch, ten draws at ss | 419 | the same |
| ci_cell and ci_wake, three corners each | 396 and 325 | the same |
| power and standby | 360 and 93 | the same |
| the other block decks | about 260 | the same |
| wake (three corners), timing, kick, the comparator's offset and noise decks, the planted faults, the build, DRC, LVS and the extraction | about 4,500 | the rest of the run |

A conversion costs about 75 s of CPU in CI. Run with `signoff sim` beside four to six other
simulations it cost 57 to 60 s (dc at tt and ss), because the runs contend for memory when every
core is busy. Elapsed time counts as CPU only for a run that had a
core to itself, so the deck figures are upper bounds. The budget stands open in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| vref | supply | 1.2 V reference for the CDAC, the CI pulse and the trim string |
| vinp, vinn | in | 0 to 1.2 V each around 0.6 V, full scale +-1.2 V differential, 1 LSB = 9.375 mV |
| clk | in | 8 MHz bit clock |
| start | in | sampled on a rising clk edge, ends tracking and starts a conversion |
| enable | in | low gates the macro off; a start before the macro is ready (3.5 us after enable) is held, if it rises 0.25 us or more after enable (an earlier one falls inside the logic's reset and is lost) |
| trim[3:0] | in | static CI gain trim, 0.75 to 1.25 of nominal in steps of 1/30, code 8 untrimmed |
| dout[7:0] | out | offset binary (0 is -FS), updated with valid, held low while enable is low |
| valid | out | high for one clk period after every conversion, seen by exactly one rising clk edge |

## Using it

From a fresh clone on a machine with the kit under `$PDK_ROOT`, ngspice 45, Verilator, KLayout's
Python module, Magic, netgen and the `signoff` command:

    make typ     # dc and sine at tt_1v8_27c, printing the sixteen DC codes and the short sine
    make test    # unit tests, then signoff run on every configuration in signoff/ (what CI runs)

Both install the Python packages they import (pytest, numpy) and build what they need: the
co-simulated logic, the CI DAC's layout (`make layout`, into `build/layout/ci_dac.gds`) and its
reduced extraction (`make extract`). `make corners` runs dc at every corner, `make wake` the wake
bench at every corner, `make trim CORNER=ss_1v62_0c` the production trim at one corner, `make
blocks` every block bench at the corners its rows name, and `make crossings` each block's shortest
bench at the crossings of the specification's ranges. dc and sine at one corner share one run of
the trim (kept in `build/trim/` with a digest of the netlists, so any change to them starts a new
one). Each DC input and each step of the trim is its own transient from time 0, and a few ngspice
processes at a corner keep the circuit loaded and run one after another, so the kit's models are
read once a process. The sine takes its sixteen conversions as four parallel runs of four.
`signoff sim` exits non-zero while a row of its bench is open (model_agreement, until the model is built), so these targets print every code
and fail only where a bench printed none. `.ci/run` installs what the project uses, builds from
source, runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, the project's tested sign-off tool. `signoff run
signoff/bazinj.toml` judges every row of the specification over the corners, and `signoff run
signoff/ci_dac.toml` judges the drawn CI DAC (DRC in KLayout and Magic, LVS by netgen, and its
redundant step on the extraction). Their last line is the verdict, and only SIGNOFF PASS is signed
off. Rows that are not met yet, and parts of the specification not built yet, stand in
`signoff/pending` with their best figure and the reason. Two planted faults are caught: a pulse
generator whose start delay is drawn at L 0.19 um (row ci_pulse_gap) and a slice drawn without the
via from vy to its capacitor (LVS).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the analog top level, and the script that types out the CI DAC |
| layout/ | the CI DAC's drawing script and the script of its picture |
| rtl/ | SAR control and its co-simulation wrapper |
| benches/ | converter decks, block benches, the co-simulation wrapper of the macro, the crossings' corners |
| bazinj/ | trim procedure, converter benches, measurement code and the extraction's reduction |
| tests/ | unit tests of the measurement, trim and reduction code, and the planted faults |
| doc/ | design review, design notes, blocks, error model rules, the layout picture |
| signoff/ | sign-off configurations, locked limits, open items |
