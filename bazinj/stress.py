"""Largest terminal voltages and junction forward bias of a bench's own transistors."""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

RAW = "stress.raw"
SAVES = "stress_saves.sp"
MOS = re.compile(r"sky130_fd_pr__([np])fet\w*$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap|res)_\w+$")
GROUND = {"0", "gnd"}
FIGURES = ("device_vgs_max", "device_vgd_max", "device_vds_max", "junction_forward_max")


class StressError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Device:
    name: str
    model: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str


# Netlist

def _logical_lines(path, seen, title=False):
    """The file's lines with comments dropped, + continuations joined and project includes read in.

    The first line of a deck is its title, whatever it says."""
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None

    joined = []
    for line in text.splitlines()[1 if title else 0:]:
        line = re.sub(r"(^|\s)(\$(\s|$)|;).*", "", line).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    lines = []
    for line in joined:
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if include:
            target = Path(os.path.expandvars(include[1]))
            target = target if target.is_absolute() else path.parent / target
            if not _kit_file(target):
                lines += _logical_lines(target, seen)
        else:
            lines.append(line.lower())
    return lines


def _kit_file(path):
    """Model files of the PDK, which hold the primitives and are far too large to read."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = str(path)
    return text.startswith(kit.rstrip("/") + "/") or "/libs.tech/" in text or "/libs.ref/" in text


def _words(line):
    """Split on blanks outside braces, parentheses and quotes, with name = value pairs made one word."""
    words, word, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            word += char
            quote = None if char == quote else quote
        elif char in "'\"":
            word, quote = word + char, char
        elif char in "{(":
            word, depth = word + char, depth + 1
        elif char in "})":
            word, depth = word + char, max(depth - 1, 0)
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)

    merged = []
    for word in words:
        if merged and (word.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += word
        else:
            merged.append(word)
    return merged


def _plain(words):
    """The words ahead of the first parameter."""
    end = next((index for index, word in enumerate(words) if "=" in word or word == "params:"), len(words))
    return words[:end]


def read_netlist(deck):
    """The subcircuits, top-level instances and global nets of a deck and the files it includes."""
    subcircuits, top, nets = {}, [], set(GROUND)
    stack, control = [], False
    for line in _logical_lines(Path(deck).resolve(), set(), title=True):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first == ".end":
            break
        elif first == ".subckt":
            words = _plain(_words(line))
            if len(words) < 2:
                raise StressError(f"subcircuit without a name: {line}")
            stack.append(Subcircuit(words[1], words[2:], []))
        elif first == ".ends":
            if not stack:
                raise StressError(f".ends without .subckt: {line}")
            done = stack.pop()
            subcircuits.setdefault(done.name, done)
        elif first == ".global":
            nets.update(line.split()[1:])
        elif first[0] in "xm":
            (stack[-1].instances if stack else top).append(_plain(_words(line)))
    if stack:
        raise StressError(f"subcircuit {stack[-1].name} has no .ends")
    return subcircuits, top, nets


def flatten(deck, instances=(), cells=()):
    """The kit MOS devices under the chosen top-level instances, each terminal named as ngspice names the node."""
    subcircuits, top, global_nets = read_netlist(deck)
    wanted, kinds = [name.lower() for name in instances], [name.lower() for name in cells]
    chosen = [words for words in top if words[0] in wanted or words[0][0] == "x" and words[-1] in kinds]
    for name in wanted:
        if not any(words[0] == name for words in top):
            raise StressError(f"no top-level instance {name} in {deck}")
    for name in kinds:
        if not any(words[0][0] == "x" and words[-1] == name for words in top):
            raise StressError(f"no top-level instance of {name} in {deck}")
    if not chosen:
        raise StressError("no instance chosen: give --instance or --cell")

    devices = []

    def net(local, prefix, ports):
        if local in ports:
            return ports[local]
        if local in global_nets:
            return "0" if local in GROUND else local
        return prefix + local

    def walk(words, prefix, ports, depth):
        name, nodes = words[0], [net(node, prefix, ports) for node in words[1:-1]]
        where = prefix + name
        if name[0] == "m":
            kind = MOS.match(words[-1])
            if not kind or len(nodes) != 4:
                raise StressError(f"{where}: a MOS element on {words[-1]} is not a kit device")
            devices.append(Device(where, words[-1], kind[1], *nodes))
            return
        cell = words[-1]
        if len(words) < 2:
            raise StressError(f"{where}: instance without a subcircuit")
        kind = MOS.match(cell)
        if kind:
            if len(nodes) != 4:
                raise StressError(f"{where}: {cell} takes d g s b, got {len(nodes)} nodes")
            devices.append(Device(where, cell, kind[1], *nodes))
            return
        if cell in subcircuits:
            inner = subcircuits[cell]
            if len(nodes) != len(inner.ports):
                raise StressError(f"{where}: {cell} has {len(inner.ports)} ports, the instance gives {len(nodes)}")
            if depth > 50:
                raise StressError(f"{where}: hierarchy deeper than 50 levels")
            mapping = dict(zip(inner.ports, nodes))
            for child in inner.instances:
                walk(child, where + ".", mapping, depth + 1)
            return
        if PASSIVE.match(cell):
            return
        raise StressError(f"{where}: subcircuit {cell} is not defined")

    for words in chosen:
        walk(words, "", {}, 0)
    if not devices:
        raise StressError(f"no kit MOS device under {', '.join(words[0] for words in chosen)}")
    return devices


def nodes_of(devices):
    return sorted({node for device in devices for node in
                   (device.drain, device.gate, device.source, device.bulk) if node != "0"})


def expression_nodes(deck):
    """The nodes pa_00, pa_01 ... that ngspice makes for each par('...') of the deck's dot lines.

    ngspice saves them itself only while no save command runs, so the deck's save must name them."""
    count, control = 0, False
    for line in _logical_lines(Path(deck).resolve(), set(), title=True):
        first = line.split()[0]
        control = first == ".control" or control and first != ".endc"
        if not control:
            count += len(re.findall(r"\bpar\s*\(", line))
    return [f"pa_{number:02d}" for number in range(count)]


def write_saves(devices, deck, folder, part=900):
    """An ngspice script that names the nodes to save in $stress_nodes, $stress_nodes2 ... $stress_nodes4.

    ngspice takes at most 1,000 words a command, so a deck whose blocks have more nodes than one part
    saves the further parts too. Parts that are not needed repeat the first node, which saves nothing
    more, so that a deck may name all four."""
    nodes = expression_nodes(deck) + nodes_of(devices)
    parts = [nodes[start:start + part] for start in range(0, len(nodes), part)]
    if len(parts) > 4:
        raise StressError(f"{len(nodes)} nodes to save, more than four parts of {part}")
    parts += [nodes[:1]] * (4 - len(parts))
    names = ["stress_nodes", "stress_nodes2", "stress_nodes3", "stress_nodes4"]
    lines = [f"set {name} = ( {' '.join(words)} )" for name, words in zip(names, parts)]
    (Path(folder) / SAVES).write_text("*ng_script\n.control\n" + "\n".join(lines) + "\n.endc\n")
    return len([words for words in parts if words])


# Waveforms

@dataclass
class Plot:
    names: list
    points: int
    offset: int


def read_raw(path):
    """The transient plots of an ngspice binary raw file, one per run, located but not loaded."""
    path = Path(path)
    try:
        size = path.stat().st_size
        handle = path.open("rb")
    except OSError as error:
        raise StressError(f"no waveforms: {path}: {error.strerror}") from None

    plots = []
    with handle:
        while handle.tell() < size:
            start = handle.tell()
            header, names = {}, []
            while True:
                line = handle.readline()
                if not line:
                    raise StressError(f"{path}: garbled raw file, header of run {len(plots) + 1} ends early")
                text = line.decode("latin-1").rstrip("\n")
                if not header and not text.startswith("Title:"):
                    raise StressError(f"{path}: garbled raw file, no title at byte {start}")
                if text.startswith("Values:"):
                    raise StressError(f"{path}: an ASCII raw file; the deck must write binary")
                if text.startswith("Binary:"):
                    break
                key, _, value = text.partition(":")
                if key.strip() == "Variables":
                    try:
                        count = int(header["No. Variables"])
                    except (KeyError, ValueError):
                        raise StressError(f"{path}: garbled raw file, no variable count") from None
                    for _ in range(count):
                        fields = handle.readline().decode("latin-1").split()
                        if len(fields) < 3:
                            raise StressError(f"{path}: garbled raw file, short variable list")
                        names.append(fields[1].lower())
                header[key.strip()] = value.strip()
                header.setdefault("Title", "")

            try:
                points, flags = int(header["No. Points"]), header["Flags"]
            except (KeyError, ValueError):
                raise StressError(f"{path}: garbled raw file, no point count or flags in run {len(plots) + 1}") from None
            if "complex" in flags or not names or names[0] != "time":
                raise StressError(f"{path}: run {len(plots) + 1} is not a transient")
            if points < 1:
                raise StressError(f"{path}: run {len(plots) + 1} holds no points")
            offset = handle.tell()
            end = offset + 8 * points * len(names)
            if end > size:
                raise StressError(f"{path}: garbled raw file, run {len(plots) + 1} is cut short")
            plots.append(Plot(names, points, offset))
            handle.seek(end)
    if not plots:
        raise StressError(f"{path}: empty raw file")
    return plots


def _column(name):
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


@dataclass
class Peak:
    value: float
    device: Device
    time: float
    run: int
    terminals: str


def peaks(devices, raw, chunk_values=1_000_000):
    """Each device's largest value of each figure over every run and time point, with its time and run."""
    import numpy

    plots = read_raw(raw)
    nodes = nodes_of(devices)
    place = {node: index for index, node in enumerate(nodes)}
    ground = len(nodes)
    index = {terminal: numpy.array([place.get(getattr(device, terminal), ground) for device in devices])
             for terminal in ("drain", "gate", "source", "bulk")}
    pfet = numpy.array([device.polarity == "p" for device in devices])
    sign = numpy.where(pfet, -1.0, 1.0)

    count = len(devices)
    best = {figure: numpy.full(count, -numpy.inf) for figure in FIGURES}
    when = {figure: numpy.zeros(count) for figure in FIGURES}
    run_of = {figure: numpy.zeros(count, dtype=int) for figure in FIGURES}
    side = numpy.zeros(count, dtype=bool)
    every = numpy.arange(count)

    for run, plot in enumerate(plots, 1):
        columns = {_column(name): number for number, name in enumerate(plot.names)}
        missing = [node for node in nodes if node not in columns]
        if missing:
            shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
            raise StressError(f"{raw}: run {run} lacks the node {shown}; the deck must save every device node")
        data = numpy.memmap(raw, dtype="<f8", mode="r", offset=plot.offset, shape=(plot.points, len(plot.names)))
        picked = numpy.array([columns[node] for node in nodes], dtype=int)
        rows = max(1, chunk_values // max(len(plot.names), count))

        for first in range(0, plot.points, rows):
            block = numpy.asarray(data[first:first + rows])
            volts = numpy.zeros((len(block), ground + 1))
            volts[:, :ground] = block[:, picked]
            if not numpy.isfinite(volts).all():
                raise StressError(f"{raw}: run {run} holds a value that is not a number")
            times = block[:, 0]

            def keep(figure, value):
                at = value.argmax(axis=0)
                top = value[at, every]
                better = top > best[figure]
                best[figure][better] = top[better]
                when[figure][better] = times[at][better]
                run_of[figure][better] = run
                return at, better

            keep("device_vgs_max", numpy.abs(volts[:, index["gate"]] - volts[:, index["source"]]))
            keep("device_vgd_max", numpy.abs(volts[:, index["gate"]] - volts[:, index["drain"]]))
            keep("device_vds_max", numpy.abs(volts[:, index["drain"]] - volts[:, index["source"]]))

            # forward bias, nfet bulk above drain or source, pfet drain or source above bulk
            over_drain = sign * (volts[:, index["bulk"]] - volts[:, index["drain"]])
            over_source = sign * (volts[:, index["bulk"]] - volts[:, index["source"]])
            at, better = keep("junction_forward_max", numpy.maximum(over_drain, over_source))
            from_drain = over_drain[at, every] >= over_source[at, every]
            side[better] = from_drain[better]

    found = {}
    for figure in FIGURES:
        if figure == "junction_forward_max":
            terminals = [("drain" if from_drain else "source") + (" above bulk" if is_pfet else " below bulk")
                         for from_drain, is_pfet in zip(side, pfet)]
        else:
            terminals = [{"device_vgs_max": "gate-source", "device_vgd_max": "gate-drain",
                          "device_vds_max": "drain-source"}[figure]] * count
        found[figure] = [Peak(float(best[figure][number]), device, float(when[figure][number]),
                              int(run_of[figure][number]), terminals[number]) for number, device in enumerate(devices)]
    return found, len(plots)


def stress(devices, raw):
    """The largest value of each figure over every device, the first device where several tie."""
    found, runs = peaks(devices, raw)
    worst = {}
    for figure, every in found.items():
        worst[figure] = every[0]
        for peak in every[1:]:
            worst[figure] = peak if peak.value > worst[figure].value else worst[figure]
    return worst, runs


def _time(seconds):
    for scale, unit in ((1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds * 1e12:.4g} ps"


def report(worst, runs):
    lines = [f"{figure} = {worst[figure].value:.6g}" for figure in FIGURES]
    for figure in FIGURES:
        found = worst[figure]
        lines.append(f"worst {figure[:-4]}: {found.device.name} ({found.device.model}), {found.terminals} "
                     f"{found.value:.4f} V at {_time(found.time)}, run {found.run} of {runs}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--instance", action="append", default=[], help="top-level instance of the block, repeatable")
    parser.add_argument("--cell", action="append", default=[], help="every top-level instance of this subcircuit")
    parser.add_argument("--saves", action="store_true",
                        help="write the device nodes as an ngspice script for the deck, from its run folder")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, or here with --saves)")
    parser.add_argument("--keep", action="store_true", help="keep the raw file once read")
    options = parser.parse_args(argv)

    folder = options.dir or (os.getcwd() if options.saves else os.environ.get("SIGNOFF_DIR"))
    try:
        if not folder:
            raise StressError("SIGNOFF_DIR is not set; give --dir")
        folder = Path(folder)
        devices = flatten(folder / "run.sp", options.instance, options.cell)
        if options.saves:
            # A raw file left from an earlier run would take this run's runs appended to it.
            (folder / RAW).unlink(missing_ok=True)
            write_saves(devices, folder / "run.sp", folder)
            return 0
        worst, runs = stress(devices, folder / RAW)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(report(worst, runs))
    size, cpu = (folder / RAW).stat().st_size / 1e6, time.process_time()
    print(f"{len(devices)} devices on {len(nodes_of(devices))} nodes, {runs} run(s) read from {size:.1f} MB "
          f"in {cpu:.2f} s of CPU")
    if not options.keep:
        (folder / RAW).unlink(missing_ok=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
