"""Reduces the capacitance-only extraction of a drawn block for the converter runs.

Magic's extraction of ci_dac holds about 4,000 capacitors, most of them small couplings between
control nets, and a conversion run on it costs about three times the CPU of the schematic. The
couplings onto the nets that carry the conversion (the top plates) are kept as they are, because
a switching line's charge lands there in the result. So are those onto vrst, which the rst lines
pull down as they fall, and those among the pulse generator's delay nodes, which swing apart.
Every other coupling is split to ground at both of its ends, and the ground capacitors of each net
are summed. Each net's capacitance and every device stay as extracted.
"""

import argparse
import fnmatch
import math
import sys
from collections import defaultdict
from pathlib import Path


class ExtractionError(ValueError):
    pass


def _value(word, line):
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
    try:
        if word[-1].lower() in scale:
            value = float(word[:-1]) * scale[word[-1].lower()]
        else:
            value = float(word)
    except (ValueError, IndexError):
        raise ExtractionError(f"unreadable capacitance in: {line}") from None
    if not math.isfinite(value) or value < 0:
        raise ExtractionError(f"capacitance out of range in: {line}")
    return value


def reduce_cell(text, cell, keep, ground="vss"):
    """The netlist text with cell's couplings reduced; returns (text, kept couplings, ground capacitors).

    keep holds net names or shell patterns (xpulse_*); a coupling with either end on one stays."""
    patterns = list(keep)

    def kept_net(net):
        return any(fnmatch.fnmatchcase(net, pattern) for pattern in patterns)

    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise ExtractionError(f"no subcircuit {cell} in the extraction")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractionError(f"subcircuit {cell} has no .ends")

    to_ground = defaultdict(float)
    body, kept = [], 0
    for line in lines[start + 1:end]:
        if not line.strip() or line[0] not in "Cc":
            body.append(line)
            continue
        words = line.split()
        if len(words) != 4:
            raise ExtractionError(f"capacitor line not of the form 'C a b value': {line}")
        _, first, second, word = words
        value = _value(word, line)
        if first == second:
            continue
        if ground in (first, second):
            to_ground[second if first == ground else first] += value
        elif kept_net(first) or kept_net(second):
            body.append(line)
            kept += 1
        else:
            to_ground[first] += value
            to_ground[second] += value
    grounded = [f"Cg{index} {net} {ground} {value:.6e}" for index, (net, value) in enumerate(sorted(to_ground.items()))
                if value > 0]
    result = lines[:start + 1] + body + grounded + lines[end:]
    return "\n".join(result) + "\n", kept, len(grounded)


def net_capacitance(text, cell, ground="vss"):
    """Capacitance on each net of cell other than ground, in farads, for checking a reduction."""
    lines = text.splitlines()
    inside, totals = False, defaultdict(float)
    for line in lines:
        lowered = line.lower()
        if lowered.split()[:2] == [".subckt", cell.lower()]:
            inside = True
        elif inside and lowered.startswith(".ends"):
            return dict(totals)
        elif inside and line[:1] in ("C", "c"):
            words = line.split()
            if len(words) != 4:
                raise ExtractionError(f"capacitor line not of the form 'C a b value': {line}")
            for net in words[1:3]:
                if net != ground:
                    totals[net] += _value(words[3], line)
    raise ExtractionError(f"no complete subcircuit {cell}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bazinj.extraction", description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="Magic's extraction (signoff extract)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="ci_dac")
    parser.add_argument("--keep", nargs="+", default=["topp", "topn", "vrst", "xpulse_*"],
                        help="nets, or patterns of nets, whose couplings stay")
    options = parser.parse_args(argv)
    if not options.source.exists():
        print(f"error: {options.source} is missing: run signoff extract first", file=sys.stderr)
        return 1
    text = options.source.read_text()
    try:
        reduced, kept, grounded = reduce_cell(text, options.cell, options.keep)
        before, after = net_capacitance(text, options.cell), net_capacitance(reduced, options.cell)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    moved = [net for net in before if abs(after.get(net, 0.0) - before[net]) > 1e-6 * before[net] + 1e-21]
    if moved or set(after) - set(before):
        print(f"error: the reduction changed the capacitance of {', '.join(moved or sorted(set(after) - set(before)))}",
              file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(f"* {options.cell} reduced from {options.source} by bazinj.extraction; "
                              f"do not edit\n" + reduced)
    print(f"{options.cell}: {kept} couplings kept on {', '.join(options.keep)}, {grounded} ground capacitors, "
          f"every net's capacitance unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
