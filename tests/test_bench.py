import json

import numpy as np
import pytest

from bazinj import bench, sim
from tests.test_sim import fake_ngspice  # noqa: F401
from tests.test_trim import synthetic


class FakeConverter:
    def __init__(self, corner, folder, gain_at_8):
        self.corner = corner
        self.folder = folder
        self.convert, _, self.calls = synthetic(gain_at_8)

    def __call__(self, inputs, code):
        return self.convert(inputs, code)


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "TRIM_FOLDER", tmp_path / "trim")
    keys = {"key": "netlists-a"}
    monkeypatch.setattr(bench, "netlist_key", lambda corner: keys["key"])
    corner = sim.Corner("tt_1v8_27c", 1.8, 1.2, tmp_path / "h.spice", tmp_path / "n.spice")
    return corner, keys, tmp_path


def test_second_bench_reads_the_first_trim(shared):
    corner, _, folder = shared
    first = FakeConverter(corner, folder / "dc", 1.10)
    result = bench.shared_trim(first)
    second = FakeConverter(corner, folder / "sine", 0.80)
    again = bench.shared_trim(second)
    assert first.calls and not second.calls
    assert again == result


def test_other_netlists_trim_again(shared):
    corner, keys, folder = shared
    first = bench.shared_trim(FakeConverter(corner, folder / "dc", 1.10))
    keys["key"] = "netlists-b"
    other = FakeConverter(corner, folder / "sine", 0.90)
    second = bench.shared_trim(other)
    assert other.calls
    assert second.code > first.code


def test_garbled_saved_trim_fails(shared):
    corner, _, folder = shared
    bench.shared_trim(FakeConverter(corner, folder / "dc", 1.0))
    (folder / "trim" / "tt_1v8_27c.json").write_text("{\"key\": ")
    with pytest.raises(json.JSONDecodeError):
        bench.shared_trim(FakeConverter(corner, folder / "sine", 1.0))


def test_second_sine_run_starts_at_sample_eight(tmp_path):
    corner = sim.Corner("tt", 1.8, 1.2, tmp_path / "h.spice", tmp_path / "n.spice")
    phase = (360 * 48.7e3 * 8 * 10e-6) % 360
    assert phase == pytest.approx(322.56)
    text = sim.deck(corner, sim.Stimulus(trim=8, starts=[3.75e-6], sine_amplitude=1.0,
                                         sine_frequency=48.7e3, sine_phase=phase), tmp_path)
    assert "sin(0.6 0.5 48700.0 0 0 322.560000)" in text
    assert "sin(0.6 -0.5 48700.0 0 0 322.560000)" in text


def test_converter_shares_its_sessions(tmp_path, fake_ngspice):
    inputs = [0.1, -0.1, 0.3, -0.3, 0.0, 1.0]
    converter = bench.Converter(fake_ngspice, tmp_path / "dc", workers=2)
    try:
        found = converter(inputs, 8)
        found += converter(inputs[::-1], 3)
    finally:
        converter.close()
    assert found == [138, 117, 160, 96, 128, 234, 234, 128, 96, 160, 117, 138]
    assert len(converter.sessions) == 2
    assert converter.count == 12
    assert [entry[0] for entry in converter.log] == [8] * 6 + [3] * 6
    assert all(session.process.poll() is not None for session in converter.sessions)


def plate_waves(**changes):
    """Two sides, three time points, every signal quiet unless changed."""
    time = np.array([0.0, 1e-6, 2e-6])
    waves = {"time": time}
    for pin, top, gate in bench.PLATE_SIDES.values():
        waves[pin] = np.array([0.6, 0.6, 0.6])
        waves[top] = np.array([0.6, 0.6, 0.6])
        waves[gate] = np.array([0.0, 0.0, 0.0])
    waves.update({name: np.array(values) for name, values in changes.items()})
    return waves


def test_plate_extremes_known_answer():
    pin_p, top_p, gate_p = bench.PLATE_SIDES["p"]
    pin_n, top_n, gate_n = bench.PLATE_SIDES["n"]
    found = bench.plate_extremes(plate_waves(**{
        top_p: [0.6, -0.05, 0.6], pin_n: [0.6, -0.02, 0.6],
        gate_p: [0.0, 2.4, 0.0], top_n: [0.6, 0.6, 1.3], gate_n: [0.0, 0.0, 2.1]}))
    assert found["top_min"] == (pytest.approx(-0.05), "p", 1e-6)
    assert found["pin_min"] == (pytest.approx(-0.02), "n", 1e-6)
    # gate against pin: 2.4 - 0.6 on p, 2.1 - 0.6 on n; against the top plate 2.4 + 0.05 on p, 2.1 - 1.3 on n
    assert found["gate_source_max"] == (pytest.approx(1.8), "p", 1e-6)
    assert found["gate_top_max"] == (pytest.approx(2.45), "p", 1e-6)


@pytest.mark.parametrize("first, second", [("p", "n"), ("n", "p")])
def test_plate_extremes_picks_the_worse_side_in_either_order(first, second):
    changes = {}
    for side, top, gate in ((first, -0.08, 1.9), (second, -0.03, 2.2)):
        _, top_name, gate_name = bench.PLATE_SIDES[side]
        changes[top_name] = [0.6, top, 0.6]
        changes[gate_name] = [0.0, gate, 0.0]
    found = bench.plate_extremes(plate_waves(**changes))
    assert found["top_min"][:2] == (pytest.approx(-0.08), first)
    assert found["gate_top_max"][:2] == (pytest.approx(2.2 + 0.03), second)
    assert bench.extreme("top_min", [(-0.03, "p", 0), (-0.08, "n", 0)])[0] == -0.08
    assert bench.extreme("gate_top_max", [(2.2, "p", 0), (1.9, "n", 0)])[0] == 2.2
    assert bench.extreme("gate_top_max", [(1.9, "p", 0), (2.2, "n", 0)])[0] == 2.2


def test_plate_extremes_missing_or_garbled_waveform_fails():
    waves = plate_waves()
    del waves[bench.PLATE_SIDES["n"][2]]
    with pytest.raises(sim.SimulationError, match="lack"):
        bench.plate_extremes(waves)
    with pytest.raises(sim.SimulationError, match="finite"):
        bench.plate_extremes(plate_waves(**{bench.PLATE_SIDES["p"][1]: [0.6, float("nan"), 0.6]}))
    with pytest.raises(sim.SimulationError, match="samples"):
        bench.plate_extremes(plate_waves(**{bench.PLATE_SIDES["p"][0]: [0.6, 0.6]}))
