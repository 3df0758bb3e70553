import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bazinj.layout_rules import RULES, RulesError, main, read_gates, read_report, run

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "kit_rules"))
import gates as cases  # noqa: E402

# one slice on each side in each active slot: 19 a side
ACTIVE_SLICES = 38


def first_x(place):
    return float(place.split("(")[1].split(",")[0])


def test_known_answer(tmp_path):
    cases.draw(tmp_path / "cases.gds")
    gates, places = run(tmp_path / "cases.gds", tmp_path / "cases.lyrdb")
    assert gates == len(cases.CASES)
    for rule in RULES:
        broken = [index for index, (_, _, breaks) in enumerate(cases.CASES) if breaks == rule]
        found = sorted(round(first_x(place) / cases.PITCH) for place in places[rule])
        assert found == broken, rule


def test_planted_lvtn_beside_switch_gate(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "slice_lvtn_switch_gate.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, str(tmp_path / "layout" / "ci_dac.py"), str(tmp_path / "ci_dac.gds")],
                   cwd=ROOT, check=True, capture_output=True)
    assert main([str(tmp_path / "ci_dac.gds"), "--report", str(tmp_path / "ci_dac.lyrdb")]) == 1
    places = read_report((tmp_path / "ci_dac.lyrdb").read_text())
    assert len(places["lvtn.3a"]) == ACTIVE_SLICES
    assert places["lvtn.4b"] == [] and places["lvtn.3a.4b"] == []


def test_missing_or_garbled_layout_fails(tmp_path):
    assert main([str(tmp_path / "missing.gds"), "--report", str(tmp_path / "a.lyrdb")]) == 1
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    assert main([str(tmp_path / "garbled.gds"), "--report", str(tmp_path / "b.lyrdb")]) == 1


def test_layout_without_gates_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(125, 44)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "empty.gds"))
    assert main([str(tmp_path / "empty.gds"), "--report", str(tmp_path / "c.lyrdb")]) == 1


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>lvtn.3a</name></category>
  <category><name>lvtn.4b</name></category>
  <category><name>lvtn.3a.4b</name></category>
 </categories>
 <items>
  <item><category>'lvtn.4b'</category><values><value>edge-pair: (1,0;1,1)/(0.9,0;0.9,1)</value></values></item>
 </items>
</report-database>
"""


def test_report_reading():
    places = read_report(REPORT)
    assert places == {"lvtn.3a": [], "lvtn.4b": ["edge-pair: (1,0;1,1)/(0.9,0;0.9,1)"], "lvtn.3a.4b": []}


def test_garbled_report_fails():
    with pytest.raises(RulesError):
        read_report(REPORT.replace("<category><name>lvtn.4b</name></category>", ""))
    with pytest.raises(RulesError):
        read_report(REPORT.replace("'lvtn.4b'", "'nokit.1'"))
    with pytest.raises(RulesError):
        read_report(REPORT.replace("<values><value>edge-pair: (1,0;1,1)/(0.9,0;0.9,1)</value></values>", ""))
    with pytest.raises(RulesError):
        read_report(REPORT[:200])


def test_gate_count_line():
    assert read_gates("log\ngates checked: 751\nmore\n") == 751
    with pytest.raises(RulesError):
        read_gates("gates: 751\n")
    with pytest.raises(RulesError):
        read_gates("gates checked: 1\ngates checked: 2\n")
