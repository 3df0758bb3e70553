import os
from pathlib import Path

import numpy as np
import pytest

from bazinj import sim


def write_waves(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for index, value in enumerate(time):
        rows.append(" ".join(f"{x:.6e}" for x in [value] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(rows) + "\n")


def dout_waves(code, vdd=1.8, valid_at=1e-6):
    time = np.linspace(0, 2e-6, 401)
    columns = {"v(valid)": np.where(time > valid_at, vdd, 0.0)}
    for bit in range(8):
        columns[f"v(dout{bit})"] = np.full_like(time, vdd if code >> bit & 1 else 0.0)
    return time, columns


@pytest.mark.parametrize("code", [1, 128, 200, 254])
def test_codes_known_answer(tmp_path, code):
    time, columns = dout_waves(code)
    write_waves(tmp_path / "waves.txt", time, columns)
    edges, found = sim.codes(sim.read_waves(tmp_path / "waves.txt"), 1.8)
    assert found == [code]
    assert edges[0] == pytest.approx(1e-6, abs=6e-9)


def test_rising_and_falling_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert sim.rising_times(time, signal, 1.0) == [pytest.approx(1.5)]
    assert sim.falling_times(time, signal, 1.0) == [pytest.approx(3.5)]


def test_missing_waves_fail(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_waves(tmp_path / "waves.txt")


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(valid)\n0 0\n1e-9 nan?\n2e-9 1.8\n")
    with pytest.raises(sim.SimulationError):
        sim.read_waves(tmp_path / "waves.txt")
    (tmp_path / "waves.txt").write_text("time v(valid)\n0 0 7\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(sim.SimulationError):
        sim.read_waves(tmp_path / "waves.txt")


def test_half_level_dout_fails(tmp_path):
    time, columns = dout_waves(5)
    columns["v(dout3)"] = np.full_like(time, 0.9)
    write_waves(tmp_path / "waves.txt", time, columns)
    with pytest.raises(sim.SimulationError):
        sim.codes(sim.read_waves(tmp_path / "waves.txt"), 1.8)


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimulationError):
        sim.Corner.from_environment()


def test_deck_rejects_bad_trim(tmp_path):
    corner = sim.Corner("tt", 1.8, 1.2, tmp_path / "h.spice", tmp_path / "n.spice")
    with pytest.raises(ValueError):
        sim.deck(corner, sim.Stimulus(trim=16, starts=[3.5e-6]), tmp_path)


def test_valid_clock_edges_counts_each_pulse():
    from bazinj.bench import valid_clock_edges

    time = np.linspace(0, 1e-6, 2001)
    clock = np.where((time % 125e-9) < 62.5e-9, 1.8, 0.0)
    valid = np.where(((time > 200e-9) & (time < 320e-9)) | ((time > 600e-9) & (time < 830e-9)), 1.8, 0.0)
    counts = valid_clock_edges({"time": time, "v(clk)": clock, "v(valid)": valid}, 1.8)
    assert counts == [1, 2]
    stuck = np.where(time > 200e-9, 1.8, 0.0)
    with pytest.raises(sim.SimulationError):
        valid_clock_edges({"time": time, "v(clk)": clock, "v(valid)": stuck}, 1.8)


def test_sine_is_minus_one_dbfs_differential(tmp_path):
    from bazinj.bench import SINE_AMPLITUDE

    corner = sim.Corner("tt", 1.8, 1.2, tmp_path / "h.spice", tmp_path / "n.spice")
    (tmp_path / "n.spice").write_text("* empty\n")
    text = sim.deck(corner, sim.Stimulus(trim=8, starts=[3.5e-6], sine_amplitude=SINE_AMPLITUDE,
                                         sine_frequency=48.7e3), tmp_path)
    assert "Vinp vinp_src 0 sin(0.6 0.5347" in text
    assert "Vinn vinn_src 0 sin(0.6 -0.5347" in text


def test_run_ends_after_valid():
    stimulus = sim.Stimulus(trim=8, starts=[3.75e-6])
    assert stimulus.stop == pytest.approx(3.75e-6 + 10.5 * 125e-9)
    assert sim.Stimulus(trim=8, starts=[3.75e-6], end=20e-6).stop == 20e-6


def test_session_deck_waits_for_commands(tmp_path):
    corner = sim.Corner("tt", 1.8, 1.2, tmp_path / "h.spice", tmp_path / "n.spice")
    text = sim.deck(corner, sim.Stimulus(trim=8, starts=[3.75e-6]), tmp_path, session=True)
    control = text[text.index(".control"):]
    assert "noaskquit" in control
    assert "\nrun\n" not in control and "wrdata" not in control


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(Path(__file__).parent / "cases" / "fake_ngspice.py")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    return sim.Corner("tt", 1.8, 1.2, tmp_path / "h.spice", tmp_path / "n.spice")


@pytest.mark.parametrize("volts, code, mirrored", [(0.1, 138, 117), (-0.1, 117, 138), (0.0, 128, 128)])
def test_session_converts_what_it_is_given(tmp_path, fake_ngspice, volts, code, mirrored):
    template = sim.Stimulus(trim=8, starts=[3.75e-6])
    session = sim.Session(fake_ngspice, tmp_path / "session", template)
    try:
        first = session.run(sim.Stimulus(trim=3, starts=[3.75e-6], dc=volts), tmp_path / "run000")
        second = session.run(sim.Stimulus(trim=3, starts=[3.75e-6], dc=-volts), tmp_path / "run001")
    finally:
        session.close()
    assert sim.codes(first, 1.8)[1] == [code]
    assert sim.codes(second, 1.8)[1] == [mirrored]


def test_session_rejects_other_stimuli(tmp_path, fake_ngspice):
    session = sim.Session(fake_ngspice, tmp_path / "session", sim.Stimulus(trim=8, starts=[3.75e-6]))
    try:
        with pytest.raises(ValueError):
            session.run(sim.Stimulus(trim=8, starts=[4.0e-6]), tmp_path / "run000")
        with pytest.raises(ValueError):
            session.run(sim.Stimulus(trim=16, starts=[3.75e-6]), tmp_path / "run001")
    finally:
        session.close()


def test_session_failure_is_an_error(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_FAIL", "1")
    session = sim.Session(fake_ngspice, tmp_path / "session", sim.Stimulus(trim=8, starts=[3.75e-6]))
    try:
        with pytest.raises(sim.SimulationError):
            session.run(sim.Stimulus(trim=8, starts=[3.75e-6], dc=0.1), tmp_path / "run000")
    finally:
        session.close()


def test_ended_session_is_an_error(tmp_path, fake_ngspice):
    session = sim.Session(fake_ngspice, tmp_path / "session", sim.Stimulus(trim=8, starts=[3.75e-6]))
    session.process.stdin.write("quit\n")
    session.process.stdin.flush()
    session.process.wait()
    with pytest.raises(sim.SimulationError):
        session.run(sim.Stimulus(trim=8, starts=[3.75e-6], dc=0.1), tmp_path / "run000")
    session.close()
