import shutil
from pathlib import Path

import numpy
import pytest

from bazinj.stress import StressError, flatten, main, peaks, read_raw, stress, write_saves

CASES = Path(__file__).parent / "cases" / "stress"
NODES = ["a", "b", "c", "vdd", "xdut.mid"]

# Under xdut: nfet xdut.xi1.xn (d b, g c, s xdut.mid, b 0) and pfet xdut.xp (d b, g a, s vdd, b vdd)
WAVES = [
    # a     b      c     vdd   xdut.mid
    [0.0,  0.5,   1.7,  1.8,  0.1],
    [1.2,  -0.25, 0.3,  1.8,  -0.15],
    [1.8,  2.1,   0.2,  1.8,  0.6],
]


def write_raw(path, runs, names=NODES, append=False):
    """An ngspice binary raw file with one transient plot per run, 1 ns apart."""
    with open(path, "ab" if append else "wb") as handle:
        for rows in runs:
            header = ["Title: stress bench", "Date: today", "Command: ngspice-45", "Plotname: Transient Analysis",
                      "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
                      "\t0\ttime\ttime"]
            header += [f"\t{number}\tv({name})\tvoltage" for number, name in enumerate(names, 1)]
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            data = numpy.array([[index * 1e-9] + list(row) for index, row in enumerate(rows)], dtype="<f8")
            handle.write(data.tobytes())


@pytest.fixture
def folder(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def by_device(found, figure):
    return {peak.device.name: peak for peak in found[figure]}


def test_flatten_through_hierarchy_and_continuations(folder):
    devices = flatten(folder / "run.sp", ["xdut"])
    found = {device.name: device for device in devices}
    assert sorted(found) == ["xdut.xi1.xn", "xdut.xp"]
    nfet, pfet = found["xdut.xi1.xn"], found["xdut.xp"]
    assert (nfet.polarity, nfet.drain, nfet.gate, nfet.source, nfet.bulk) == ("n", "b", "c", "xdut.mid", "0")
    assert (pfet.polarity, pfet.drain, pfet.gate, pfet.source, pfet.bulk) == ("p", "b", "a", "vdd", "vdd")
    assert nfet.model == "sky130_fd_pr__nfet_01v8"


def test_cell_picks_every_instance(folder):
    devices = flatten(folder / "run.sp", cells=["top"])
    assert sorted(device.name for device in devices) == ["xdut.xi1.xn", "xdut.xp", "xother.xi1.xn", "xother.xp"]


def test_known_answers(folder):
    write_raw(folder / "stress.raw", [WAVES])
    devices = flatten(folder / "run.sp", ["xdut"])
    found, runs = peaks(devices, folder / "stress.raw")
    assert runs == 1

    expected = {
        # figure: {device: (value, time in ns)}
        "device_vgs_max": {"xdut.xi1.xn": (1.6, 0), "xdut.xp": (1.8, 0)},
        "device_vgd_max": {"xdut.xi1.xn": (1.9, 2), "xdut.xp": (1.45, 1)},
        "device_vds_max": {"xdut.xi1.xn": (1.5, 2), "xdut.xp": (2.05, 1)},
        "junction_forward_max": {"xdut.xi1.xn": (0.25, 1), "xdut.xp": (0.3, 2)},
    }
    for figure, answers in expected.items():
        got = by_device(found, figure)
        for name, (value, time) in answers.items():
            assert got[name].value == pytest.approx(value, abs=1e-12), (figure, name)
            assert got[name].time == pytest.approx(time * 1e-9), (figure, name)
    forward = by_device(found, "junction_forward_max")
    assert forward["xdut.xi1.xn"].terminals == "drain below bulk"
    assert forward["xdut.xp"].terminals == "drain above bulk"

    worst, _ = stress(devices, folder / "stress.raw")
    assert {figure: (round(peak.value, 9), peak.device.name) for figure, peak in worst.items()} == {
        "device_vgs_max": (1.8, "xdut.xp"),
        "device_vgd_max": (1.9, "xdut.xi1.xn"),
        "device_vds_max": (2.05, "xdut.xp"),
        "junction_forward_max": (0.3, "xdut.xp"),
    }


def test_source_side_forward_bias(folder):
    # nfet source 0.2 V below its bulk, pfet source on its bulk
    write_raw(folder / "stress.raw", [[[0.0, 0.0, 0.0, 1.8, -0.2]]])
    found, _ = peaks(flatten(folder / "run.sp", ["xdut"]), folder / "stress.raw")
    forward = by_device(found, "junction_forward_max")
    assert forward["xdut.xi1.xn"].value == pytest.approx(0.2)
    assert forward["xdut.xi1.xn"].terminals == "source below bulk"
    assert forward["xdut.xp"].value == pytest.approx(0.0)


@pytest.mark.parametrize("nfet, pfet", [(1.0, 1.5), (1.5, 1.0)])
def test_worst_device_and_time_in_both_orders(folder, nfet, pfet):
    # nfet gate-source at the first point, pfet gate-source at the second
    rows = [[1.8, 0.0, nfet, 1.8, 0.0], [1.8 - pfet, 0.0, 0.0, 1.8, 0.0]]
    write_raw(folder / "stress.raw", [rows])
    worst, _ = stress(flatten(folder / "run.sp", ["xdut"]), folder / "stress.raw")
    peak = worst["device_vgs_max"]
    assert peak.value == pytest.approx(max(nfet, pfet))
    assert peak.device.name == ("xdut.xi1.xn" if nfet > pfet else "xdut.xp")
    assert peak.time == pytest.approx(0 if nfet > pfet else 1e-9)


def test_every_run_of_an_appended_file(folder):
    quiet = [[0.0, 0.0, 0.5, 1.8, 0.0]] * 2
    loud = [[0.0, 0.0, 1.1, 1.8, 0.0], [0.0, 0.0, 1.9, 1.8, 0.0]]
    write_raw(folder / "stress.raw", [quiet, loud, quiet])
    worst, runs = stress(flatten(folder / "run.sp", ["xdut"]), folder / "stress.raw")
    assert runs == 3
    assert worst["device_vgd_max"].value == pytest.approx(1.9)
    assert worst["device_vgd_max"].run == 2
    assert worst["device_vgd_max"].time == pytest.approx(1e-9)


def test_command_prints_figures_and_removes_the_raw_file(folder, capsys):
    write_raw(folder / "stress.raw", [WAVES])
    assert main(["--dir", str(folder), "--instance", "xdut"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["device_vgs_max = 1.8", "device_vgd_max = 1.9", "device_vds_max = 2.05",
                         "junction_forward_max = 0.3"]
    assert lines[4].startswith("worst device_vgs: xdut.xp (sky130_fd_pr__pfet_01v8_hvt), gate-source 1.8000 V")
    assert "=" not in "".join(lines[4:])
    assert not (folder / "stress.raw").exists()


def test_saves_name_every_device_node_and_the_expression_nodes(folder):
    (folder / "stress.raw").write_text("left from an earlier run")
    assert main(["--saves", "--dir", str(folder), "--instance", "xdut"]) == 0
    text = (folder / "stress_saves.sp").read_text()
    assert text.startswith("*ng_script\n")
    assert "set stress_nodes = ( pa_00 a b c vdd xdut.mid )\nset stress_nodes2 = ( pa_00 )\n" in text
    assert "set stress_nodes4 = ( pa_00 )\n" in text
    assert not (folder / "stress.raw").exists()


def test_saves_split_into_parts(folder):
    devices = flatten(folder / "run.sp", cells=["top"])
    write_saves(devices, folder / "run.sp", folder, part=3)
    lines = (folder / "stress_saves.sp").read_text().splitlines()
    assert lines[2:6] == ["set stress_nodes = ( pa_00 a b )", "set stress_nodes2 = ( c vdd xdut.mid )",
                          "set stress_nodes3 = ( xother.mid )", "set stress_nodes4 = ( pa_00 )"]
    with pytest.raises(StressError, match="more than four parts"):
        write_saves(devices, folder / "run.sp", folder, part=1)


def test_missing_raw_file_fails(folder, capsys):
    assert main(["--dir", str(folder), "--instance", "xdut"]) != 0
    assert "no waveforms" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["text", "cut", "header"])
def test_garbled_raw_file_fails(folder, damage, capsys):
    raw = folder / "stress.raw"
    write_raw(raw, [WAVES])
    if damage == "text":
        raw.write_text("this is not a raw file\n")
    elif damage == "cut":
        raw.write_bytes(raw.read_bytes()[:-8])
    else:
        raw.write_bytes(raw.read_bytes().replace(b"No. Points: 3", b"No. Points: x"))
    with pytest.raises(StressError, match="garbled"):
        read_raw(raw)
    assert main(["--dir", str(folder), "--instance", "xdut"]) != 0
    assert "garbled" in capsys.readouterr().err


def test_missing_node_fails(folder, capsys):
    write_raw(folder / "stress.raw", [[row[:4] for row in WAVES]], names=NODES[:4])
    assert main(["--dir", str(folder), "--instance", "xdut"]) != 0
    assert "lacks the node xdut.mid" in capsys.readouterr().err


def test_undefined_subcircuit_fails(folder, capsys):
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("xi1 out ctl mid vss inner", "xi1 out ctl mid vss missing_block"))
    write_raw(folder / "stress.raw", [WAVES])
    assert main(["--dir", str(folder), "--instance", "xdut"]) != 0
    assert "xdut.xi1: subcircuit missing_block is not defined" in capsys.readouterr().err


def test_wrong_kit_device_fails(folder):
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("sky130_fd_pr__pfet_01v8_hvt", "nokit_pfet"))
    with pytest.raises(StressError, match="nokit_pfet is not defined"):
        flatten(folder / "run.sp", ["xdut"])


def test_unknown_instance_and_no_devices_fail(folder):
    with pytest.raises(StressError, match="no top-level instance xnone"):
        flatten(folder / "run.sp", ["xnone"])
    with pytest.raises(StressError, match="no kit MOS device"):
        flatten(folder / "run.sp", ["xload"])
