"""Runs the kit rules that the kit's KLayout deck leaves out (layout/kit_rules.drc) on a GDS.

It prints each rule's count and its first places, and passes only when KLayout ran, the layout
held at least one gate, the report names every rule of the deck, and each of them reads zero.

    python3 -m bazinj.layout_rules build/layout/ci_dac.gds
"""

import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "layout" / "kit_rules.drc"
RULES = ("lvtn.3a", "lvtn.4b", "lvtn.3a.4b")
GATES = re.compile(r"^gates checked: (\d+)$", re.MULTILINE)
SHOWN = 3


class RulesError(ValueError):
    pass


def read_gates(output):
    """The count of gates that the deck printed; exactly one such line."""
    found = GATES.findall(output)
    if len(found) != 1:
        raise RulesError(f"expected one 'gates checked' line from the deck, found {len(found)}")
    return int(found[0])


def read_report(text):
    """{rule: [place, ...]} from a KLayout report database, for every rule of the deck."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise RulesError(f"unreadable report: {error}") from None
    names = [name.text for name in root.findall("./categories/category/name")]
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise RulesError(f"report has no category for {', '.join(missing)}")
    places = {rule: [] for rule in RULES}
    for item in root.findall("./items/item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if category not in places:
            raise RulesError(f"report item of unknown category {category!r}")
        values = [value.text or "" for value in item.findall("./values/value")]
        if not values:
            raise RulesError(f"report item of {category} has no place")
        places[category].append(values[0])
    return places


def run(gds, report):
    """(gates, {rule: [place, ...]}) for the layout in gds, the report written to report."""
    gds, report = Path(gds).resolve(), Path(report).resolve()
    if not gds.is_file():
        raise RulesError(f"no layout at {gds}")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise RulesError(f"cannot run klayout: {error.strerror}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise RulesError(f"klayout exited {done.returncode}:\n{tail}")
    gates = read_gates(done.stdout)
    try:
        text = report.read_text()
    except OSError as error:
        raise RulesError(f"cannot read the report {report}: {error.strerror}") from None
    return gates, read_report(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--report", default="build/layout/kit_rules.lyrdb")
    args = parser.parse_args(argv)
    try:
        gates, places = run(args.gds, args.report)
    except RulesError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 1
    print(f"kit rules on {args.gds}: {gates} gates checked")
    if gates == 0:
        print("kit rules: no gate in the layout, so no rule was tried", file=sys.stderr)
        return 1
    for rule in RULES:
        shown = "; ".join(places[rule][:SHOWN])
        more = f" and {len(places[rule]) - SHOWN} more" if len(places[rule]) > SHOWN else ""
        print(f"{rule}: {len(places[rule])}" + (f" at {shown}{more}" if shown else ""))
    return 1 if any(places.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
