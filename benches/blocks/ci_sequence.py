"""Types out benches/blocks/ci_sequence.sp: `python3 benches/blocks/ci_sequence.py`."""

from pathlib import Path

DECK = Path(__file__).with_suffix(".sp")
PERIOD = 125.0                      # ns
LSB = 0.009375
SEQUENCE_END = 562.5                # first fire to the clear of the fired cells
PRECHARGE = (-562.5, -250.0)        # top-plate precharge, against the first fire
PGEN_LEAD = 187.5
BOOST_LEAD = 662.5                  # boost falls this long before a sequence
BOOST_LAG = 125.0                   # and rises this long after one
ENABLE = (100.0, 25500.0)
STOP = 28500.0
CELL_NAMES = {3: "w8", 2: "w4", 4: "w4r", 1: "w2", 0: "w1"}
WEIGHTS = {"w8": 8, "w4": 4, "w4r": 4, "w2": 2, "w1": 1}

# (name, trim code, first fire in ns, cells fired in order as side and index)
SEQUENCES = [
    ("code0_same", 0, 3262.5, ["p3", "n2", "n4", "p1", "n0"]),
    ("code0_other", 0, 6112.5, ["n3", "n2", "p4", "n1", "p0"]),
    ("code15_same", 15, 9262.5, ["p3", "n2", "n4", "p1", "n0"]),
    ("code15_other", 15, 12112.5, ["n3", "n2", "p4", "n1", "p0"]),
    ("code8_same", 8, 14962.5, ["p3", "n2", "n4", "p1", "n0"]),
    ("code8_other", 8, 17812.5, ["n3", "n2", "p4", "n1", "p0"]),
    ("code8_p2", 8, 21612.5, ["n3", "p2", "n4", "p1", "n0"]),
    ("code8_swapped", 8, 24462.5, ["p3", "n4", "n2", "p1", "n0"]),
]

# power is taken over the sixth sequence and the idle time after it, so its boost waits
POWER_FROM, POWER_TO, IDLE_FROM, IDLE_TO = 17250.0, 18550.0, 18600.0, 19400.0
BOOST_AFTER_POWER = 19450.0
TRIM_END = 29500.0

HEADER = """\
* ci_dac five-step sequence on 864 fF top plates, trim codes 0, 15 and 8
* Typed out by benches/blocks/ci_sequence.py; edit the script, not this deck.

* Gear integration, because trapezoidal rings on the fast control edges and
* reads single steps up to 2% off at the default time step.
.option method=gear

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 10
cdec vref 0 100p
vpre_src pre_in 0 1.25

* control drivers
* boost is held after enable, after each code change and briefly before each
* sequence, so that every sequence starts as the first one after a wake, from
* a settled vrst. The six sequences at codes 0, 15 and 8 fire the first weight-4
* cell n2 ahead of the redundant cell. Two more at code 8 fire p2, and the two
* weight-4 cells in swapped order, so placement and order are told apart.
"""

LOADS = """
* top-plate precharge
xpre_i pre_drv 0 0 vdd_drv vdd_drv pre_b sky130_fd_sc_hd__inv_1
rpre pre_in pre_node 100
xprep pre_node pre_b topp vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren pre_node pre_b topn vdd_drv sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top-plate loads
xloadp topp 0 sky130_fd_pr__cap_mim_m3_1 w=20.64 l=20.64
xloadn topn 0 sky130_fd_pr__cap_mim_m3_1 w=20.64 l=20.64

xdut topp topn armp4_drv armp3_drv armp2_drv armp1_drv armp0_drv armn4_drv armn3_drv armn2_drv armn1_drv armn0_drv
+ selp4_drv selp3_drv selp2_drv selp1_drv selp0_drv seln4_drv seln3_drv seln2_drv seln1_drv seln0_drv
+ fire_drv pgen_drv boost_drv en_drv trim3_drv trim2_drv trim1_drv trim0_drv vref vdd 0 ci_dac

.save v(topp) v(topn) v(xdut.vrst) i(vsup) i(vref_src)
.tran 1n {stop}n 0 2n

* steps in LSB, each as the differential change from one strobe to the next
* Every step after the first starts at the previous strobe, because the comparator
* sees all that moves the plates between strobes.
"""

RATIO_NOTE = """
* each weight against its count
* The unit is the sum of the five steps over the 19 LSB that they should make,
* per code and case. w4 takes the first and the redundant weight-4 steps."""

TAIL = """
* trim gain
* The gain at a code is its mean unit over both cases, against code 8. The
* step is taken from codes 0, 8 and 15 with their spacing, in % of the
* mid-range gain (the mean of codes 0 and 15), which should be 1/30.
.meas tran unit0_lsb param='(code0_same_unit_lsb+code0_other_unit_lsb)/2'
.meas tran unit8_lsb param='(code8_same_unit_lsb+code8_other_unit_lsb)/2'
.meas tran unit15_lsb param='(code15_same_unit_lsb+code15_other_unit_lsb)/2'
.meas tran gain0_rel param='unit0_lsb/unit8_lsb'
.meas tran gain15_rel param='unit15_lsb/unit8_lsb'
.meas tran gain_mid_lsb param='(unit0_lsb+unit15_lsb)/2'
.meas tran reach_low param='unit0_lsb/gain_mid_lsb'
.meas tran reach_high param='unit15_lsb/gain_mid_lsb'
.meas tran trim_step_low_pct param='100*(unit8_lsb-unit0_lsb)/8/gain_mid_lsb'
.meas tran trim_step_high_pct param='100*(unit15_lsb-unit8_lsb)/7/gain_mid_lsb'
.meas tran trim_step_min_pct param='min(trim_step_low_pct,trim_step_high_pct)'
.meas tran trim_step_max_pct param='max(trim_step_low_pct,trim_step_high_pct)'

* power at 100 kS/s and standby
* One conversion's charge plus the idle current over the rest of a 10 us period.
.meas tran q_vdd integ i(vsup) from={power_from}n to={power_to}n
.meas tran q_ref integ i(vref_src) from={power_from}n to={power_to}n
.meas tran ivdd_idle avg i(vsup) from={idle_from}n to={idle_to}n
.meas tran iref_idle avg i(vref_src) from={idle_from}n to={idle_to}n
.meas tran power_vdd_uw param='-(q_vdd+ivdd_idle*8.7u)*vdd/10u*1e6'
.meas tran power_string_uw param='-iref_idle*vref*1e6'
.meas tran power_pulse_vref_uw param='-(q_ref-iref_idle*1.3u)*vref/10u*1e6'
.meas tran istandby_vdd avg i(vsup) from=27500n to=28500n
.meas tran istandby_vref avg i(vref_src) from=27500n to=28500n
.meas tran vrst_end find v(xdut.vrst) at=28500n
.meas tran standby_vdd_na param='-istandby_vdd*1e9'
.meas tran standby_vref_na param='-istandby_vref*1e9'
.meas tran standby_vrst_mv param='vrst_end*1e3'

* device voltages, read by bazinj.stress after the run
* The analysis runs here so that the block's device nodes can be saved and written. The save
* command also drops ngspice's own saves of par() nodes, so the list names them too, and remcirc
* keeps batch mode from running the analysis a second time.
.control
shell python3 $ROOT/bazinj/stress.py --saves --instance xdut
source stress_saves.sp
save $stress_nodes
run
write stress.raw
remcirc
.endc

.end
"""


def pwl(rises_and_falls):
    """PWL text of a logic level from (rise, fall) pairs in ns, with 0.5 ns edges."""
    points = ["0 0"]
    for rise, fall in rises_and_falls:
        points += [f"{rise:.3f}n 0", f"{rise + 0.5:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}", f"{fall + 0.5:.3f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def merged(pulses):
    """Pulses in time order, with a pulse that starts where the last one ends joined to it."""
    result = []
    for rise, fall in sorted(pulses):
        if result and rise <= result[-1][1]:
            result[-1] = (result[-1][0], max(fall, result[-1][1]))
        else:
            result.append((rise, fall))
    return result


def driven(name, pulses):
    return (f"v{name} {name}_src 0 {pwl(pulses)}\n"
            f"xb{name} {name}_src 0 0 vdd_drv vdd_drv {name}_drv sky130_fd_sc_hd__buf_2\n")


def sources():
    firsts = [first for _, _, first, _ in SEQUENCES]
    ends = [first + SEQUENCE_END for first in firsts]
    boost = [(ENABLE[0], firsts[0] - BOOST_LEAD)]
    for index, end in enumerate(ends[:-1]):
        rise = end + BOOST_LAG
        if end < POWER_TO <= firsts[index + 1]:
            rise = BOOST_AFTER_POWER
        boost.append((rise, firsts[index + 1] - BOOST_LEAD))
    fire, arm, select = [], {}, {}
    for _, _, first, cells in SEQUENCES:
        for step, cell in enumerate(cells):
            time = first + step * PERIOD
            fire.append((time, time + PERIOD / 2))
            arm.setdefault(cell, []).append((time, first + SEQUENCE_END))
            # select passes the pulse, then clears the fired cell after the sequence
            select.setdefault(cell, []).append((time, time + PERIOD / 2))
            select[cell].append((first + SEQUENCE_END, first + SEQUENCE_END + PERIOD / 2))
    text = driven("en", [ENABLE]) + driven("boost", boost) + driven("fire", fire)
    text += driven("pgen", [(first - PGEN_LEAD, end) for first, end in zip(firsts, ends)])
    text += driven("pre", [(first + PRECHARGE[0], first + PRECHARGE[1]) for first in firsts])
    cells = [f"{side}{index}" for side in "pn" for index in (4, 3, 2, 1, 0)]
    text += "".join(driven(f"arm{cell}", merged(arm.get(cell, []))) for cell in cells)
    text += "".join(driven(f"sel{cell}", merged(select.get(cell, []))) for cell in cells)
    text += trim_sources(firsts, boost)
    return text


def trim_sources(firsts, boost):
    """Trim bits step where the code changes, at the boost that precedes the new code's sequences."""
    levels, changes = [], []
    for (_, code, first, _) in SEQUENCES:
        if not levels or levels[-1] != code:
            levels.append(code)
            changes.append(max(rise for rise, _ in boost if rise < first))
    text = ""
    for bit in range(4):
        pulses, high_from = [], None
        for code, change in zip(levels, changes):
            high = (code >> bit) & 1
            if high and high_from is None:
                high_from = change
            elif not high and high_from is not None:
                pulses.append((high_from, change))
                high_from = None
        if high_from is not None:
            pulses.append((high_from, TRIM_END))
        text += driven(f"trim{bit}", pulses)
    return text


def nested(function, terms):
    text = terms[0]
    for term in terms[1:]:
        text = f"{function}({text},{term})"
    return text


def measures():
    lines = []
    for name, _, first, cells in SEQUENCES:
        bounds = [first - 2] + [first + PERIOD / 2 - 2 + step * PERIOD for step in range(len(cells))]
        for step, cell in enumerate(cells):
            own, other = ("topp", "topn") if cell[0] == "p" else ("topn", "topp")
            for letter, node, time in (("a", own, bounds[step]), ("b", own, bounds[step + 1]),
                                       ("c", other, bounds[step]), ("d", other, bounds[step + 1])):
                lines.append(f".meas tran {name}_{step}{letter} find v({node}) at={time:.3f}n")
            parts = "-".join(f"{name}_{step}{letter}" for letter in "abc")
            lines.append(f".meas tran {name}_{CELL_NAMES[int(cell[1])]}_lsb "
                         f"param='({parts}+{name}_{step}d)/{LSB}'")
        lines.append(f".meas tran {name}_redundant_err_pct "
                     f"param='100*({name}_w4r_lsb-{name}_w4_lsb)/{name}_w4_lsb'")
        total = "+".join(f"{name}_{weight}_lsb" for weight in WEIGHTS)
        lines.append(f".meas tran {name}_unit_lsb param='({total})/{sum(WEIGHTS.values())}'")
        for weight, count in WEIGHTS.items():
            lines.append(f".meas tran {name}_{weight}_ratio_pct "
                         f"param='100*({name}_{weight}_lsb/({count}*{name}_unit_lsb)-1)'")
    names = [name for name, _, _, _ in SEQUENCES]
    lines += ["", "* worst redundant step of the 8 cases",
              f".meas tran redundant_err_max_pct param='"
              f"{nested('max', [f'abs({name}_redundant_err_pct)' for name in names])}'"]
    lines += RATIO_NOTE.split("\n")
    for weight in ("w8", "w4", "w2", "w1"):
        kinds = ("w4", "w4r") if weight == "w4" else (weight,)
        terms = [f"abs({name}_{kind}_ratio_pct)" for kind in kinds for name in names]
        lines.append(f".meas tran {weight}_ratio_err_pct param='{nested('max', terms)}'")
    lines.append(".meas tran ratio_err_max_pct param='"
                 + nested("max", [f"{weight}_ratio_err_pct" for weight in ("w8", "w4", "w2", "w1")]) + "'")
    return "\n".join(lines) + "\n"


def deck():
    tail = TAIL.format(power_from=f"{POWER_FROM:.0f}", power_to=f"{POWER_TO:.0f}",
                       idle_from=f"{IDLE_FROM:.0f}", idle_to=f"{IDLE_TO:.0f}")
    return HEADER + sources() + LOADS.format(stop=f"{STOP:.0f}") + measures() + tail


if __name__ == "__main__":
    DECK.write_text(deck())
