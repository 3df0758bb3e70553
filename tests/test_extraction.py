import pytest

from bazinj.extraction import ExtractionError, main, net_capacitance, reduce_cell

NETLIST = """* header
.subckt other a b
C0 a b 1f
.ends other
.subckt ci_dac topp topn pulse vss
X0 topp gate vy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
Cw0 pulse drive 2e-15
Cw1 drive pulse 1e-15
Cw2 topp pulse 0.5f
Cw3 pulse topn 3e-16
Cw4 vy vss 4e-15
Cw5 vss drive 1e-15
.ends ci_dac
"""


def grounded(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cg")}


def test_known_answer():
    text, kept, count = reduce_cell(NETLIST, "ci_dac", {"topp", "topn"})
    caps = grounded(text)
    # pulse to drive (2 fF and 1 fF, written both ways round) goes to ground at both ends
    assert caps["pulse"] == pytest.approx(3e-15)
    assert caps["drive"] == pytest.approx(4e-15)
    assert caps["vy"] == pytest.approx(4e-15)
    assert kept == 2 and count == 3
    assert "Cw2 topp pulse 0.5f" in text and "Cw3 pulse topn 3e-16" in text
    assert "X0 topp gate vy vss" in text
    assert "C0 a b 1f" in text


def test_every_net_keeps_its_capacitance():
    text, _, _ = reduce_cell(NETLIST, "ci_dac", {"topp", "topn"})
    before, after = net_capacitance(NETLIST, "ci_dac"), net_capacitance(text, "ci_dac")
    assert before == pytest.approx(after)
    assert before["pulse"] == pytest.approx(3.8e-15)
    assert before["topp"] == pytest.approx(0.5e-15)


def test_command_writes_the_reduction(tmp_path):
    (tmp_path / "ci_dac.spice").write_text(NETLIST)
    assert main([str(tmp_path / "ci_dac.spice"), str(tmp_path / "out.spice")]) == 0
    assert "Cw2 topp pulse 0.5f" in (tmp_path / "out.spice").read_text()
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1


def test_keep_works_for_either_end():
    text, kept, _ = reduce_cell(NETLIST, "ci_dac", {"drive"})
    assert kept == 2
    assert grounded(text)["topp"] == pytest.approx(0.5e-15)


def test_missing_cell_fails():
    with pytest.raises(ExtractionError):
        reduce_cell(NETLIST, "nokit_dac", {"topp"})


def test_garbled_capacitor_fails():
    with pytest.raises(ExtractionError):
        reduce_cell(NETLIST.replace("Cw4 vy vss 4e-15", "Cw4 vy vss four"), "ci_dac", {"topp"})
    with pytest.raises(ExtractionError):
        reduce_cell(NETLIST.replace("Cw4 vy vss 4e-15", "Cw4 vy 4e-15"), "ci_dac", {"topp"})
    with pytest.raises(ExtractionError):
        reduce_cell(NETLIST.replace(".ends ci_dac", ""), "ci_dac", {"topp"})


def test_keep_by_pattern():
    netlist = NETLIST.replace("Cw4 vy vss 4e-15", "Cw4 xpulse_w1 xpulse_w2 4e-15")
    text, kept, _ = reduce_cell(netlist, "ci_dac", ["xpulse_*"])
    assert kept == 1 and "Cw4 xpulse_w1 xpulse_w2 4e-15" in text
    text, kept, _ = reduce_cell(netlist, "ci_dac", ["xpulse"])
    assert kept == 0 and grounded(text)["xpulse_w1"] == pytest.approx(4e-15)
