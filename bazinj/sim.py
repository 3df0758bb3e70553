"""Transistor runs of the whole converter in ngspice, with the logic co-simulated."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 125e-9                    # 8 MHz bit clock
SAMPLE_PERIOD = 10e-6              # 100 kS/s
ENABLE_AT = 50e-9
FIRST_START = 3.75e-6              # first rising edge after the macro is ready
STEADY_START = FIRST_START + SAMPLE_PERIOD

# valid rises half a period after the ninth clock edge of a conversion, and dout is read 30 ns
# later, so a run may end 10.5 periods after its last start
VALID_TAIL = 10.5 * PERIOD


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST") if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VREF"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]))


@dataclass
class Stimulus:
    """Inputs of one run: a DC input or a sine, the trim code and the start times."""
    trim: int
    starts: list
    dc: float = 0.0
    sine_amplitude: float = 0.0                    # differential peak, V
    sine_frequency: float = 0.0
    sine_phase: float = 0.0                        # degrees at time 0
    saves: list = field(default_factory=list)
    enable: list = field(default_factory=lambda: [(0.0, 0), (ENABLE_AT, 1)])
    clock_rises: list = field(default_factory=list)   # irregular clock, as rising-edge times
    end: float = 0.0

    @property
    def stop(self):
        return max(self.end, self.starts[-1] + VALID_TAIL)


def macro_text():
    text = (ROOT / "benches" / "bazinj_macro.spice").read_text()
    text = text.replace("$ROOT", str(ROOT))
    return text.replace(".include ../spice/", f".include {ROOT}/spice/")


def pulse_list(starts, vdd):
    """PWL points of start: one clk period high around each chosen rising edge."""
    points = ["0 0"]
    for time in starts:
        points += [f"{time - 0.6 * PERIOD:.4e} 0", f"{time - 0.6 * PERIOD + 1e-9:.4e} {vdd}",
                   f"{time + 0.4 * PERIOD:.4e} {vdd}", f"{time + 0.4 * PERIOD + 1e-9:.4e} 0"]
    return " ".join(points)


def step_list(events, vdd):
    """PWL points of a logic level that steps at the given (time, level) events, with 1 ns edges."""
    points, level = [], None
    for time, value in events:
        if level is not None and time > 0:
            points.append(f"{time:.4e} {level * vdd}")
        points.append(f"{time + (1e-9 if time > 0 else 0):.4e} {value * vdd}")
        level = value
    return " ".join(points)


def clock_source(stimulus, vdd):
    if not stimulus.clock_rises:
        return f"pulse(0 {vdd} 0 0.5n 0.5n 62n {PERIOD})"
    rises = stimulus.clock_rises
    points = ["0 0"] if rises[0] > 0 else []
    for index, time in enumerate(rises):
        high = (rises[index + 1] - time) / 2 if index + 1 < len(rises) else PERIOD / 2
        points += [f"{time:.5e} 0", f"{time + 0.5e-9:.5e} {vdd}", f"{time + high:.5e} {vdd}",
                   f"{time + high + 0.5e-9:.5e} 0"]
    return f"pwl({' '.join(points)})"


def dc_sources(stimulus, vdd):
    """Values of the DC input and trim sources, by source name."""
    if not 0 <= stimulus.trim <= 15:
        raise ValueError(f"trim code {stimulus.trim} outside 0..15")
    values = {"vinp": f"{0.6 + stimulus.dc / 2:.6f}", "vinn": f"{0.6 - stimulus.dc / 2:.6f}"}
    values |= {f"vtrim{bit}": f"{((stimulus.trim >> bit) & 1) * vdd}" for bit in (3, 2, 1, 0)}
    return values


def saved(stimulus):
    return ["v(valid)"] + [f"v(dout{bit})" for bit in range(8)] + stimulus.saves


def deck(corner, stimulus, folder, session=False):
    vdd, vref = corner.vdd, corner.vref
    sources = dc_sources(stimulus, vdd)
    if stimulus.sine_amplitude:
        half = stimulus.sine_amplitude / 2
        sine = f"{stimulus.sine_frequency} 0 0 {stimulus.sine_phase:.6f}"
        inputs = (f"Vinp vinp_src 0 sin(0.6 {half} {sine})\n"
                  f"Vinn vinn_src 0 sin(0.6 {-half} {sine})")
    else:
        inputs = f"Vinp vinp_src 0 {sources['vinp']}\nVinn vinn_src 0 {sources['vinn']}"
    saves = saved(stimulus)
    control = "set noaskquit" if session else f"run\nwrdata {folder / 'waves.txt'} {' '.join(saves)}"
    macro = macro_text()
    return f"""* bazinj conversion at {corner.name}
.include {corner.header}
.include {corner.netlist}
{macro}

* Supplies and reference through their source impedance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10
Cref vref 0 100p

* Inputs through the driver's impedance
{inputs}
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* Clock, start and enable with real edges
Vclk clk_src 0 {clock_source(stimulus, vdd)}
Rclk clk_src clk 100
Vstart start_src 0 pwl({pulse_list(stimulus.starts, vdd)})
Rstart start_src start 100
Venable enable_src 0 pwl({step_list(stimulus.enable, vdd)})
Renable enable_src enable 100
Vtrim3 trim3 0 {sources['vtrim3']}
Vtrim2 trim2 0 {sources['vtrim2']}
Vtrim1 trim1 0 {sources['vtrim1']}
Vtrim0 trim0 0 {sources['vtrim0']}

Xadc vdd 0 vref vinp vinn clk start enable trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid bazinj

* Next stage on the outputs
Cvalid valid 0 20f
Cdout7 dout7 0 20f
Cdout6 dout6 0 20f
Cdout5 dout5 0 20f
Cdout4 dout4 0 20f
Cdout3 dout3 0 20f
Cdout2 dout2 0 20f
Cdout1 dout1 0 20f
Cdout0 dout0 0 20f

* Devices whose terminals have not moved keep their last evaluation
.options bypass=1
.save {' '.join(saves)}
.tran 20n {stimulus.stop:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|singular matrix",
                   re.IGNORECASE | re.MULTILINE)


# Runs off the path that decides CI's length (the trims, then the sine) yield the cores to it
BACKGROUND = 10


def run(corner, stimulus, folder, niceness=0):
    """Runs one deck in its own folder and returns its waveforms by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, stimulus, folder))
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["nice", "-n", str(niceness), "ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{folder}: ngspice failed ({found.group(0) if found else result.returncode})")
    return read_waves(folder / "waves.txt")


class Session:
    """One ngspice process that holds the converter at a corner and converts again and again.

    Each conversion alters the DC input and the trim sources and runs the transient from time 0,
    as a fresh run would, so the kit's models are read and expanded once (about 17 s of CPU a
    run). The co-simulated logic is reset by enable at the start of every transient, and each run
    gives the codes and edge times of a run of its own."""

    def __init__(self, corner, folder, template, niceness=0):
        if template.sine_amplitude:
            raise ValueError("a session converts DC inputs only")
        self.corner = corner
        self.folder = folder
        self.template = template
        self.saves = saved(template)
        self.commands = 0
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "session.sp").write_text(deck(corner, template, folder, session=True))
        self.log = open(folder / "session.log", "w")
        self.process = subprocess.Popen(["nice", "-n", str(niceness), "ngspice", "-i", "session.sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        loaded = self._command([])
        if ERROR.search(loaded):
            self.close()
            raise SimulationError(f"{folder}: ngspice failed to load ({ERROR.search(loaded).group(0)})")

    def _command(self, lines):
        self.commands += 1
        tag = f"@@session-{self.commands}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {tag}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.folder}: ngspice has ended ({self.process.wait()})") from None
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.rstrip().endswith(tag) and "echo" not in line:
                self.log.flush()
                return "".join(text)
            text.append(line)
        raise SimulationError(f"{self.folder}: ngspice ended ({self.process.wait()}) during a run")

    def run(self, stimulus, folder):
        """Converts one stimulus that differs from the template only in its DC input and trim code."""
        sources = dc_sources(stimulus, self.corner.vdd)
        same = {name: value for name, value in vars(stimulus).items() if name not in ("dc", "trim")}
        if same != {name: value for name, value in vars(self.template).items() if name not in ("dc", "trim")}:
            raise ValueError("a session changes only the DC input and the trim code")
        folder.mkdir(parents=True, exist_ok=True)
        waves = folder / "waves.txt"
        waves.unlink(missing_ok=True)
        lines = [f"alter {name} = {value}" for name, value in sources.items()]
        # destroy would free the event-driven nodes, after which the co-simulated logic stays still
        lines += [f"tran 20n {stimulus.stop:.4e}", f"wrdata {waves} {' '.join(self.saves)}"]
        text = self._command(lines)
        (folder / "run.log").write_text(text)
        found = ERROR.search(text)
        if found:
            raise SimulationError(f"{folder}: ngspice failed ({found.group(0)})")
        return read_waves(waves)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def read_waves(path):
    """Columns of an ngspice wrdata file with vector names, as arrays keyed by name."""
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no samples")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} samples for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def rising_times(time, signal, level):
    """Times at which a waveform crosses level upwards, interpolated."""
    above = signal > level
    times = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return times


def falling_times(time, signal, level):
    return rising_times(time, -signal, -level)


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise SimulationError(f"no sample at {when:.4e} s")
    return float(np.interp(when, time, signal))


def codes(waves, vdd):
    """Each code on dout, read 30 ns after valid rises; valid must be a clean pulse per conversion."""
    time = waves["time"]
    edges = rising_times(time, waves["v(valid)"], vdd / 2)
    result = []
    for edge in edges:
        bits = [value_at(time, waves[f"v(dout{bit})"], edge + 30e-9) for bit in range(8)]
        if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
            raise SimulationError(f"dout is between levels at {edge:.4e} s: {bits}")
        result.append(sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2))
    return edges, result
