"""Converter benches run by signoff as commands: dc, sine, trim, wake, timing and plates.

Each prints its figures as "name = value" lines and exits non-zero when a simulation fails.
"""

import fcntl
import hashlib
import json
import os
import queue
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bazinj import codes as code_math
from bazinj import sim
from bazinj.trim import TrimResult, trim

WORKERS = 2
DC_WORKERS = 4                               # the sixteen inputs, once the trim is known
SINE_FREQUENCY = 48.7e3
SINE_AMPLITUDE = 1.2 * 10 ** (-1 / 20)       # differential peak at -1 dBFS
SINE_CONVERSIONS = 16
SINE_PART = 4                                # conversions in each of the four parallel runs


class Converter:
    """The transistor converter at one corner. Each conversion is the first after enable, run in one
    of a few ngspice sessions that keep the circuit loaded."""

    def __init__(self, corner, folder, workers=WORKERS):
        self.corner = corner
        self.folder = folder
        self.workers = workers
        self.count = 0
        self.log = []
        self.niceness = 0
        self.template = sim.Stimulus(trim=8, starts=[sim.FIRST_START])
        self.sessions = []
        self.idle = queue.SimpleQueue()
        self.lock = threading.Lock()
        self.opened = 0

    def _session(self):
        try:
            return self.idle.get_nowait()
        except queue.Empty:
            pass
        with self.lock:
            folder = self.folder / f"session{self.opened}"
            self.opened += 1
        session = sim.Session(self.corner, folder, self.template, self.niceness)
        with self.lock:
            self.sessions.append(session)
        return session

    def _one(self, job):
        # Each input is the first conversion after ready. The boost has vrst within 1 mV of its
        # settled level by then, and the wake bench holds that first code against the settled one
        # at trim codes 0, 8 and 15, so the first conversion stands for steady state here.
        number, value, trim_code = job
        stimulus = sim.Stimulus(trim=trim_code, starts=[sim.FIRST_START], dc=value)
        session = self._session()
        try:
            waves = session.run(stimulus, self.folder / f"run{number:03d}")
        finally:
            self.idle.put(session)
        _, found = sim.codes(waves, self.corner.vdd)
        if len(found) != 1:
            raise sim.SimulationError(f"run{number:03d}: {len(found)} valid pulses for one conversion")
        return found[0]

    def __call__(self, inputs, trim_code):
        jobs = []
        for value in inputs:
            jobs.append((self.count, value, trim_code))
            self.count += 1
        with ThreadPoolExecutor(self.workers) as pool:
            results = list(pool.map(self._one, jobs))
        self.log += [(trim_code, value, result) for value, result in zip(inputs, results)]
        return results

    def renice(self, niceness):
        """Later sessions, and those open now, run at this niceness."""
        self.niceness = niceness
        for session in self.sessions:
            os.setpriority(os.PRIO_PROCESS, session.process.pid, niceness)

    def close(self):
        for session in self.sessions:
            session.close()


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def emit(name, value):
    print(f"{name} = {value}")


TRIM_FOLDER = sim.ROOT / "build" / "trim"


def netlist_key(corner):
    """Digest of everything a conversion run simulates at this corner, comments left out."""
    digest = hashlib.sha256()
    for path in [corner.header, corner.netlist, *sorted((sim.ROOT / "spice").glob("*.spice")),
                 sim.ROOT / "benches" / "bazinj_macro.spice", sim.ROOT / "build" / "rtl" / "sar_cosim.so",
                 sim.ROOT / "bazinj" / "sim.py", sim.ROOT / "bazinj" / "trim.py"]:
        if path.suffix == ".so":
            digest.update(path.read_bytes())
            continue
        text = path.read_text(errors="replace")
        digest.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    digest.update(f"{corner.name} {corner.vdd} {corner.vref}".encode())
    return digest.hexdigest()


def shared_trim(converter):
    """The trim at this corner, run once for dc and sine on the same netlists.

    The bench that takes the lock first runs the trim and leaves its result; the other waits for it
    and reads it. A result from other netlists, or none, means a trim of its own."""
    TRIM_FOLDER.mkdir(parents=True, exist_ok=True)
    key = netlist_key(converter.corner)
    saved = TRIM_FOLDER / f"{converter.corner.name}.json"
    with open(TRIM_FOLDER / f"{converter.corner.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            entry = json.loads(saved.read_text())
            if entry.get("key") == key:
                print(f"# trim taken from {entry['folder']}, run on the same netlists")
                return TrimResult(entry["code"], {int(code): gain for code, gain in entry["gains"].items()},
                                  entry["residual"], entry["untrimmed_error"], entry["conversions"])
        result = trim(converter)
        saved.write_text(json.dumps({"key": key, "folder": str(converter.folder), "code": result.code,
                                     "gains": result.gains, "residual": result.residual,
                                     "untrimmed_error": result.untrimmed_error,
                                     "conversions": result.conversions}, indent=1))
        return result


def run_trim(converter, shared=False):
    result = shared_trim(converter) if shared else trim(converter)
    emit("trim_code", result.code)
    for code, gain in sorted(result.gains.items()):
        emit(f"ci_gain_code{code}", f"{gain:.4f}")
    emit("trim_residual_pct", f"{100 * result.residual:.2f}")
    emit("untrimmed_error_lsb", result.untrimmed_error)
    return result


def dc(corner, folder):
    converter = Converter(corner, folder)
    try:
        result = run_trim(converter, shared=True)
        trim_runs = converter.count
        converter.renice(sim.BACKGROUND)
        converter.workers = DC_WORKERS
        found = converter(list(code_math.DC_INPUTS), result.code)
    finally:
        converter.close()
    errors = code_math.code_errors(found, code_math.DC_INPUTS)
    intervals = [code_math.error_interval(code, value) for code, value in zip(found, code_math.DC_INPUTS)]
    for index, (value, code, error, (low, high)) in enumerate(zip(code_math.DC_INPUTS, found, errors, intervals)):
        print(f"# input {value:+.3f} V  code {code:3d}  ideal {code_math.ideal_code(value):3d}  error {error:+d}  "
              f"analog error {low:+.2f} to {high:+.2f} LSB")
        emit(f"code{index:02d}", code)
    emit("error_lsb", code_math.worst(errors))

    # A code error of 1 can hide up to 2 LSB, so the analog error that the codes allow is printed too
    low, high = code_math.error_bounds(found, code_math.DC_INPUTS)
    emit("analog_error_low_lsb", f"{low:.2f}")
    emit("analog_error_high_lsb", f"{high:.2f}")
    emit("conversions", converter.count)
    emit("cpu_per_conversion_s", f"{child_cpu_seconds() / converter.count:.1f}")
    (folder / "codes.json").write_text(json.dumps({
        "corner": corner.name, "trim_code": result.code, "trim_conversions": trim_runs,
        "inputs": list(code_math.DC_INPUTS), "codes": found, "errors": errors, "intervals": intervals},
        indent=1))


def sine_part(corner, folder, trim_code, first):
    """Conversions first to first + SINE_PART - 1 of the record, in a run of their own that begins
    with its wake; the sine's phase makes its first start the record's sample first."""
    starts = [sim.FIRST_START + index * sim.SAMPLE_PERIOD for index in range(SINE_PART)]
    phase = (360 * SINE_FREQUENCY * first * sim.SAMPLE_PERIOD) % 360
    stimulus = sim.Stimulus(trim=trim_code, starts=starts, sine_amplitude=SINE_AMPLITUDE,
                            sine_frequency=SINE_FREQUENCY, sine_phase=phase,
                            saves=["v(vinp)", "v(vinn)", "v(xadc.xanalog.track)"])
    waves = sim.run(corner, stimulus, folder)
    _, found = sim.codes(waves, corner.vdd)
    holds = sim.falling_times(waves["time"], waves["v(xadc.xanalog.track)"], corner.vdd / 2)
    holds = [time for time in holds if time > sim.FIRST_START - sim.PERIOD]
    if len(found) != SINE_PART or len(holds) != SINE_PART:
        raise sim.SimulationError(f"{folder.name}: {len(found)} codes and {len(holds)} holds for {SINE_PART} starts")
    held = [sim.value_at(waves["time"], waves["v(vinp)"], time) - sim.value_at(waves["time"], waves["v(vinn)"], time)
            for time in holds]
    return held, found


def sine(corner, folder):
    converter = Converter(corner, folder)
    try:
        result = run_trim(converter, shared=True)
    finally:
        converter.close()
    before = child_cpu_seconds()
    firsts = range(0, SINE_CONVERSIONS, SINE_PART)
    with ThreadPoolExecutor(len(firsts)) as pool:
        parts = list(pool.map(lambda first: sine_part(corner, folder / f"sine{first:02d}", result.code, first),
                              firsts))
    sine_cpu = child_cpu_seconds() - before
    held = [value for values, _ in parts for value in values]
    found = [code for _, codes in parts for code in codes]
    errors = code_math.code_errors(found, held)
    for index, (value, code, error) in enumerate(zip(held, found, errors)):
        print(f"# sample {index:2d}  held {value:+.4f} V  code {code:3d}  ideal {code_math.ideal_code(value):3d}  "
              f"error {error:+d}")
        emit(f"code{index:02d}", code)
    emit("error_lsb", code_math.worst(errors))
    emit("run_cpu_s", f"{sine_cpu:.0f}")
    (folder / "codes.json").write_text(json.dumps({
        "corner": corner.name, "trim_code": result.code, "held": held, "codes": found, "errors": errors}, indent=1))


WAKE_INPUT = 25.3 * code_math.LSB     # 9.3 LSB of residue for the CI DAC after the CDAC steps
WAKE_TAIL = 12 * sim.PERIOD             # past the fall of the last valid


def valid_clock_edges(waves, vdd):
    """Rising clk edges at the pin that see valid high, for each valid pulse."""
    time = waves["time"]
    clock = sim.rising_times(time, waves["v(clk)"], vdd / 2)
    rises = sim.rising_times(time, waves["v(valid)"], vdd / 2)
    falls = sim.falling_times(time, waves["v(valid)"], vdd / 2)
    counts = []
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            raise sim.SimulationError(f"valid rose at {rise * 1e6:.3f} us and never fell")
        counts.append(sum(rise < edge < fall for edge in clock))
    if not counts:
        raise sim.SimulationError("valid never rose")
    return counts


def wake_at_code(corner, folder, trim_code):
    """First code after a power-up at one trim code, and the code of the same input 20 us later.
    The settled code waits two sample periods, because vrst is still 0.9 to 1.6 mV short 10 us after
    the first conversion's reset dip at codes 0 and 15."""
    enable_rise = 0.5e-6
    stimulus = sim.Stimulus(trim=trim_code, starts=[0.75e-6, 20.75e-6], dc=WAKE_INPUT,
                            enable=[(0.0, 0), (enable_rise, 1)])
    waves = sim.run(corner, stimulus, folder / f"wake_code{trim_code}", sim.BACKGROUND)
    edges, found = sim.codes(waves, corner.vdd)
    if len(found) != 2:
        raise sim.SimulationError(f"wake at code {trim_code}: {len(found)} valid pulses for two conversions")
    return found[0], found[1], edges[0] - enable_rise


def wake(corner, folder):
    """Wakes from gated off three times at trim code 8: from the first power-up, after 20 us off
    while idle, and after 1 us off cut into a conversion. Each start comes 0.25 us after enable and
    is held until the macro is ready. Each first code is held against the settled code of the same
    input, the third conversion after power-up. The two wakes after an off time run beside the
    power-up, from a power-up of their own. The first code after a power-up is also taken at trim
    codes 0 and 15, where vrst has the furthest to go."""
    power_up = sim.Stimulus(trim=8, starts=[0.75e-6, 10.75e-6, 20.75e-6], dc=WAKE_INPUT,
                            enable=[(0.0, 0), (0.5e-6, 1)], end=20.75e-6 + WAKE_TAIL, saves=["v(clk)"])

    # one conversion, 20 us off, a held start, then a conversion cut by 1 us off and a held start
    enable_rises = [27e-6, 38.875e-6]
    enable = [(0.0, 0), (0.5e-6, 1), (7e-6, 0), (enable_rises[0], 1), (37.875e-6, 0), (enable_rises[1], 1)]
    starts = [0.75e-6, 27.25e-6, 37.25e-6, 39.125e-6]
    # the last wake is ready 3.5 us after 38.875 us and converts for 1.3 us more
    off_and_on = sim.Stimulus(trim=8, starts=starts, dc=WAKE_INPUT, enable=enable, end=45.0e-6,
                              saves=["v(clk)"])
    with ThreadPoolExecutor(4) as pool:
        first = pool.submit(sim.run, corner, power_up, folder / "wake", sim.BACKGROUND)
        second = pool.submit(sim.run, corner, off_and_on, folder / "wake_off", sim.BACKGROUND)
        ends = [pool.submit(wake_at_code, corner, folder, trim_code) for trim_code in (0, 15)]
        runs = [first.result(), second.result()]
        end_codes = [job.result() for job in ends]

    clock_edges = []
    for waves in runs:
        clock_edges += valid_clock_edges(waves, corner.vdd)
    edges, found = sim.codes(runs[0], corner.vdd)
    for edge, code in zip(edges, found):
        print(f"# power-up run: valid at {edge * 1e6:7.3f} us  code {code:3d}")
    if len(found) != 3:
        raise sim.SimulationError(f"{len(found)} valid pulses where the power-up run should finish three")
    settled = found[2]
    errors = [abs(found[0] - settled)]
    ready = [(edges[0] - 0.5e-6) * 1e9]

    # the conversion cut by enable gives no code, so three finish
    edges, found = sim.codes(runs[1], corner.vdd)
    for edge, code in zip(edges, found):
        print(f"# off-and-on run: valid at {edge * 1e6:7.3f} us  code {code:3d}")
    if len(found) != 3:
        raise sim.SimulationError(f"{len(found)} valid pulses where the off-and-on run should finish three")
    for rise in enable_rises:
        edge, code = next((edge, code) for edge, code in zip(edges, found) if edge > rise)
        errors.append(abs(code - settled))
        ready.append((edge - rise) * 1e9)
    for label, error, time in zip(("power_up", "idle_off", "cut_off"), errors, ready):
        emit(f"error_{label}_lsb", error)
        emit(f"ready_{label}_ns", f"{time:.0f}")
    emit("settled_code", settled)
    for trim_code, (first_code, steady, time) in zip((0, 15), end_codes):
        print(f"# trim code {trim_code}: first code {first_code}, settled code {steady}")
        errors.append(abs(first_code - steady))
        ready.append(time * 1e9)
        emit(f"error_code{trim_code}_lsb", abs(first_code - steady))
        emit(f"ready_code{trim_code}_ns", f"{time * 1e9:.0f}")
    emit("valid_edges_min", min(clock_edges))
    emit("valid_edges_max", max(clock_edges))
    emit("error_lsb", max(errors))
    emit("ready_ns", f"{max(ready):.0f}")


def timing(corner, folder):
    """One conversion at 8 MHz, then the same conversion with a slow clock for the settled values.
    Each follows a conversion at 100 kS/s, so that neither is the wake case."""
    # 62.5 LSB fires the weight-8 step and both weight-4 steps on the same side
    input_lsb = 62.5
    saves = ["v(xadc.xanalog.topp)", "v(xadc.xanalog.topn)", "v(xadc.xanalog.cmpclk)", "v(xadc.xanalog.track)"]
    starts = [sim.FIRST_START, sim.STEADY_START]
    fast = sim.Stimulus(trim=8, starts=starts, dc=input_lsb * code_math.LSB, saves=saves)
    slow_period = 4 * sim.PERIOD
    rises = [index * sim.PERIOD for index in range(round(sim.STEADY_START / sim.PERIOD))]
    rises += [sim.STEADY_START + index * slow_period for index in range(14)]
    slow = sim.Stimulus(trim=8, starts=starts, dc=input_lsb * code_math.LSB, saves=saves,
                        clock_rises=rises, end=sim.STEADY_START + 13 * slow_period)
    results = {}
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(sim.run, corner, stimulus, folder / name, sim.BACKGROUND)
                for name, stimulus in (("fast", fast), ("slow", slow))}
    for name, job in runs.items():
        waves = job.result()
        time = waves["time"]
        strobes = [edge for edge in sim.rising_times(time, waves["v(xadc.xanalog.cmpclk)"], corner.vdd / 2)
                   if edge > sim.STEADY_START]
        holds = [edge for edge in sim.falling_times(time, waves["v(xadc.xanalog.track)"], corner.vdd / 2)
                 if edge > sim.STEADY_START - sim.PERIOD]
        edges, found = sim.codes(waves, corner.vdd)
        if len(strobes) != 9 or len(holds) != 1 or len(found) != 2:
            raise sim.SimulationError(f"{name}: {len(strobes)} strobes, {len(holds)} holds, {len(found)} codes")
        top = waves["v(xadc.xanalog.topp)"] - waves["v(xadc.xanalog.topn)"]
        before = [sim.value_at(time, top, strobe - 0.2e-9) for strobe in strobes]
        results[name] = (holds[0], edges[1], found[1], before)
    hold, valid_edge, code, fast_tops = results["fast"]
    _, _, slow_code, slow_tops = results["slow"]
    if code != slow_code:
        raise sim.SimulationError(f"fast and slow conversions disagree: {code} and {slow_code}")
    errors = [abs(fast_top - slow_top) / code_math.LSB for fast_top, slow_top in zip(fast_tops, slow_tops)]
    for index, error in enumerate(errors, start=1):
        emit(f"settle_strobe{index}_lsb", f"{error:.3f}")
    emit("code", code)
    emit("conversion_ns", f"{(valid_edge - hold) * 1e9:.0f}")
    emit("settle_error_lsb", f"{max(errors[1:]):.3f}")


PLATE_INPUTS_LSB = (-118, -60, 118)
PLATE_TRIM = 15                          # the most CI charge, so the lowest plate after the return
PLATE_SIDES = {"p": ("v(vinp)", "v(xadc.xanalog.topp)", "v(xadc.xanalog.xsample.xp.gate)"),
               "n": ("v(vinn)", "v(xadc.xanalog.topn)", "v(xadc.xanalog.xsample.xn.gate)")}


def extreme(name, entries):
    """The lowest of (value, side, time) entries for a name ending in min, else the highest."""
    return min(entries) if name.endswith("min") else max(entries)


def plate_extremes(waves):
    """Lowest top plate and input pin, and the sampling switch's largest gate-source and gate-drain
    voltage (the drain being the top plate), each as (value, side, time) over the whole run."""
    missing = [name for name in ["time", *(name for side in PLATE_SIDES.values() for name in side)]
               if name not in waves]
    if missing:
        raise sim.SimulationError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    short = [name for name in waves if len(waves[name]) != len(time)]
    if short:
        raise sim.SimulationError(f"{', '.join(short)}: not {len(time)} samples")
    signals = {"top_min": [], "pin_min": [], "gate_source_max": [], "gate_top_max": []}
    for side, (pin, top, gate) in PLATE_SIDES.items():
        signals["top_min"].append((side, waves[top]))
        signals["pin_min"].append((side, waves[pin]))
        signals["gate_source_max"].append((side, waves[gate] - waves[pin]))
        signals["gate_top_max"].append((side, waves[gate] - waves[top]))
    found = {}
    for name, candidates in signals.items():
        entries = []
        for side, signal in candidates:
            if not np.all(np.isfinite(signal)):
                raise sim.SimulationError(f"{name}: side {side} has samples that are not finite")
            index = int(np.argmin(signal) if name.endswith("min") else np.argmax(signal))
            entries.append((float(signal[index]), side, float(time[index])))
        found[name] = extreme(name, entries)
    return found


def plates(corner, folder):
    """The first conversion after ready, with the plates' return and the next track edge, on inputs
    near both ends of the range. The lifted bottom plates return with the switch still open, so no
    top plate or input pin may fall below ground, and the switch's gate must stay within the
    oxide's rating against both its pin and its top plate."""
    saves = [name for side in PLATE_SIDES.values() for name in side]
    end = sim.FIRST_START + 12 * sim.PERIOD        # edge 11 closes the switch, then 125 ns of tracking
    template = sim.Stimulus(trim=PLATE_TRIM, starts=[sim.FIRST_START], saves=saves, end=end)
    session = sim.Session(corner, folder / "session", template)
    worst = {}
    try:
        for index, value in enumerate(PLATE_INPUTS_LSB):
            stimulus = sim.Stimulus(trim=PLATE_TRIM, starts=[sim.FIRST_START], dc=value * code_math.LSB,
                                    saves=saves, end=end)
            waves = session.run(stimulus, folder / f"run{index}")
            _, found = sim.codes(waves, corner.vdd)
            if len(found) != 1:
                raise sim.SimulationError(f"input {value} LSB: {len(found)} valid pulses for one conversion")
            extremes = plate_extremes(waves)
            print(f"# input {value:+d} LSB  code {found[0]:3d}  " + "  ".join(
                f"{name} {level:+.3f} V ({side}, {moment * 1e6:.4f} us)"
                for name, (level, side, moment) in extremes.items()))
            for name, entry in extremes.items():
                worst[name] = extreme(name, [entry, worst[name]]) if name in worst else entry
    finally:
        session.close()
    emit("top_plate_min_v", f"{worst['top_min'][0]:.3f}")
    emit("input_pin_min_v", f"{worst['pin_min'][0]:.3f}")
    emit("switch_gate_source_max_v", f"{worst['gate_source_max'][0]:.3f}")
    emit("switch_gate_drain_max_v", f"{worst['gate_top_max'][0]:.3f}")
    emit("run_cpu_s", f"{child_cpu_seconds():.0f}")


def trim_only(corner, folder):
    converter = Converter(corner, folder)
    try:
        run_trim(converter)
    finally:
        converter.close()


def main(argv):
    benches = {"dc": dc, "sine": sine, "trim": trim_only, "wake": wake, "timing": timing, "plates": plates}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m bazinj.bench {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    corner = sim.Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        benches[argv[0]](corner, folder)
    except (sim.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
