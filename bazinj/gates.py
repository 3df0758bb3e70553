"""The SAR logic as kit cells: a Liberty cut down to the cells the project lists, and the gate netlist
typed out as a SPICE subcircuit with an estimated wire load on every net.

make synth maps rtl/ onto the kit cells that signoff/bazinj.toml lists, so that signoff supplies
each of them from its extracted layout, and the converter's benches run the logic as transistors.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vddl", "VPWR": "vddl"}
CLOCK_PINS = {"CLK", "CLK_N", "GATE", "GATE_N"}

# Wire capacitance per um: the values that the stock flow's sky130hd platform sets for met1, which
# carries signals, and met3, which carries clocks
SIGNAL_F_PER_UM = 0.172e-15
CLOCK_F_PER_UM = 0.215e-15

INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\($")
PIN = re.compile(r"^\s*\.(\w+)\((\\?\S+?)\s*\),?$")
DECLARATION = re.compile(r"^\s*(input|output|wire)\s+(\\?\S+)\s*;$")


class GatesError(Exception):
    pass


def kit_cells(config):
    """Kit cells of the configuration's [[cell]] entries."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GatesError(f"{config}: {error}") from error
    names = [cell["name"] for cell in data.get("cell", []) if cell.get("name", "").startswith(KIT_PREFIX)]
    if not names:
        raise GatesError(f"{config}: no kit cells listed")
    return names


def liberty_cells(text):
    """The Liberty's header and each cell group's text, by name."""
    cells = {}
    starts = [match for match in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text, re.M)]
    if not starts:
        raise GatesError("no cell groups in the Liberty")
    for match in starts:
        depth = 0
        for index in range(match.end() - 1, len(text)):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    cells[match.group(1)] = text[match.start():index + 1]
                    break
        else:
            raise GatesError(f"cell {match.group(1)} is not closed")
    return text[:starts[0].start()], cells


def cut_liberty(text, names):
    """The Liberty with the named cells alone."""
    header, cells = liberty_cells(text)
    missing = [name for name in names if name not in cells]
    if missing:
        raise GatesError(f"not in the Liberty: {', '.join(missing)}")
    return header + "\n".join(cells[name] for name in names) + "\n}\n"


def pin_directions(cell_text):
    """Direction of each signal pin of one Liberty cell group."""
    directions = {}
    pins = list(re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', cell_text))
    for match, after in zip(pins, pins[1:] + [None]):
        group = cell_text[match.end():after.start() if after else len(cell_text)]
        direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', group)
        if not direction:
            raise GatesError(f"pin {match.group(1)} has no direction")
        directions[match.group(1)] = direction.group(1)
    if not directions:
        raise GatesError("a cell with no pins")
    return directions


def wire_lengths(text):
    """The default wire-load table: fanout to length in um, and the slope past its last fanout."""
    default = re.search(r'default_wire_load\s*:\s*"?(\w+)"?', text)
    if not default:
        raise GatesError("no default_wire_load in the Liberty")
    group = re.search(r'wire_load\s*\(\s*"?%s"?\s*\)\s*\{([^}]*)\}' % re.escape(default.group(1)), text)
    if not group:
        raise GatesError(f"no wire_load group {default.group(1)}")
    table = {int(fanout): float(length)
             for fanout, length in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", group.group(1))}
    slope = re.search(r"slope\s*:\s*([\d.eE+-]+)", group.group(1))
    if not table or not slope:
        raise GatesError(f"wire_load {default.group(1)} has no fanout_length or slope")
    return table, float(slope.group(1))


def wire_length(fanout, table, slope):
    """Estimated length in um of a net with this many sinks."""
    if fanout < 1:
        raise GatesError(f"a net with {fanout} sinks")
    if fanout in table:
        return table[fanout]
    last = max(table)
    if fanout < last:
        raise GatesError(f"no wire length for fanout {fanout}")
    return table[last] + slope * (fanout - last)


def spice_ports(text):
    """Port order of each subcircuit in a SPICE file."""
    ports = {}
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise GatesError("no subcircuits in the kit's SPICE")
    return ports


def node(name):
    """A SPICE node name for a Verilog net."""
    # an escaped name runs to the next space, so its brackets are part of it (generate blocks)
    if name.startswith("\\"):
        name = name[1:]
    elif re.search(r"['\[\]]", name):
        raise GatesError(f"net {name!r}: bits and constants are not expected after splitnets and hilomap")
    return re.sub(r"\W", "_", name)


def read_netlist(text):
    """Module name, ports in order and by direction, and instances (cell, name, {pin: net}) of a flat
    gate netlist."""
    module = re.search(r"^\s*module\s+(\w+)\s*\(", text, re.M)
    if not module or not re.search(r"^\s*endmodule\b", text, re.M):
        raise GatesError("no whole module in the netlist")
    inputs, outputs, instances = [], [], []
    header_end = text.index(";", module.end())
    order = [node(word.strip()) for word in text[module.end():header_end].rstrip().rstrip(")").split(",")]
    body = text[header_end + 1:text.index("endmodule")]
    lines = iter(body.splitlines())
    for line in lines:
        if not line.strip() or line.strip().startswith("/*"):
            continue
        declared = DECLARATION.match(line)
        if declared:
            kind, name = declared.groups()
            if kind == "input":
                inputs.append(node(name))
            elif kind == "output":
                outputs.append(node(name))
            continue
        opened = INSTANCE.match(line)
        if not opened:
            raise GatesError(f"unread line: {line.strip()}")
        cell, name = opened.groups()
        pins = {}
        for line in lines:
            if line.strip() == ");":
                break
            pin = PIN.match(line)
            if not pin:
                raise GatesError(f"unread pin of {name}: {line.strip()}")
            pins[pin.group(1)] = node(pin.group(2))
        else:
            raise GatesError(f"instance {name} is not closed")
        instances.append((cell, node(name), pins))
    if not instances:
        raise GatesError("no cell instances in the netlist")
    if sorted(order) != sorted(inputs + outputs):
        raise GatesError(f"module ports {order} against its declarations")
    return module.group(1), order, inputs, outputs, instances


def to_spice(netlist, liberty, kit_spice, allowed):
    """The gate netlist as a SPICE subcircuit of kit cells, with a wire load on every net."""
    module, order, inputs, outputs, instances = read_netlist(netlist)
    ports = spice_ports(kit_spice)
    cells = liberty_cells(liberty)[1]
    table, slope = wire_lengths(liberty)
    sinks, drivers, clocks = {}, {}, set()
    lines = []
    for cell, name, pins in instances:
        if cell not in allowed:
            raise GatesError(f"{name}: cell {cell} is not one the configuration lists")
        if cell not in ports or cell not in cells:
            raise GatesError(f"{name}: cell {cell} is not in the kit's SPICE and Liberty")
        directions = pin_directions(cells[cell])
        signals = [pin for pin in ports[cell] if pin not in SUPPLIES]
        open_pins = [pin for pin in signals if pin not in pins]
        if set(pins) - set(signals) or set(pins) - set(directions) or any(
                directions.get(pin) != "output" for pin in open_pins):
            raise GatesError(f"{name}: pins {sorted(pins)} against the kit's {sorted(signals)}")
        pins = {**pins, **{pin: f"open_{name}_{pin}" for pin in open_pins}}
        for pin, net in pins.items():
            if directions.get(pin) == "output":
                if net in drivers:
                    raise GatesError(f"net {net} has two drivers")
                drivers[net] = name
            else:
                sinks[net] = sinks.get(net, 0) + 1
                if pin in CLOCK_PINS:
                    clocks.add(net)
        words = [SUPPLIES.get(pin) or pins[pin] for pin in ports[cell]]
        lines.append(f"X{name} {' '.join(words)} {cell}")
    for net in outputs:
        if net not in drivers:
            raise GatesError(f"output {net} has no driver")
        sinks[net] = sinks.get(net, 0) + 1
    for net in inputs:
        if net in drivers:
            raise GatesError(f"input {net} is driven inside")
    loads = []
    for net in sorted(set(sinks) | set(drivers)):
        if net not in drivers and net not in inputs:
            raise GatesError(f"net {net} has no driver")
        if net not in sinks:
            continue
        per_um = CLOCK_F_PER_UM if net in clocks else SIGNAL_F_PER_UM
        farads = wire_length(sinks[net], table, slope) * per_um
        loads.append(f"Cw_{net} {net} vss {farads:.3e}")
    header = (f"* {module}: gate netlist of kit cells, typed out by bazinj/gates.py from Yosys's netlist.\n"
              f"* Wire loads are estimates: the kit Liberty's default wire-load length for each net's\n"
              f"* fanout, at met1's capacitance for signals and met3's for clocks.\n")
    return (header + f".subckt {module} {' '.join(order)} vddl vss\n"
            + "\n".join(lines) + "\n* estimated wire loads\n" + "\n".join(loads) + f"\n.ends {module}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    cut = sub.add_parser("liberty", help="the kit Liberty cut down to the configuration's kit cells")
    cut.add_argument("--config", required=True)
    cut.add_argument("--liberty", required=True)
    cut.add_argument("--out", required=True)
    spice = sub.add_parser("spice", help="the gate netlist as a SPICE subcircuit")
    spice.add_argument("--config", required=True)
    spice.add_argument("--liberty", required=True)
    spice.add_argument("--kit-spice", required=True)
    spice.add_argument("--netlist", required=True)
    spice.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        names = kit_cells(args.config)
        liberty = Path(args.liberty).read_text()
        if args.command == "liberty":
            text = cut_liberty(liberty, names)
        else:
            text = to_spice(Path(args.netlist).read_text(), liberty, Path(args.kit_spice).read_text(), set(names))
    except (GatesError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
