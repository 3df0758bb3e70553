"""Tests of the gate netlist's conversion to SPICE and the cut-down Liberty."""

import re
from pathlib import Path

import pytest

from bazinj import gates

CASES = Path(__file__).parent / "cases" / "gates"
LIBERTY = (CASES / "cells.lib").read_text()
KIT_SPICE = (CASES / "cells.spice").read_text()
NETLIST = (CASES / "toggle.v").read_text()
ALLOWED = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"}


def convert(netlist=NETLIST, liberty=LIBERTY, kit_spice=KIT_SPICE, allowed=ALLOWED):
    return gates.to_spice(netlist, liberty, kit_spice, allowed)


def loads(text):
    return {words[1]: float(words[3]) for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("Cw_")}


def test_instances_take_the_kit_port_order_and_the_logic_supply():
    text = convert()
    assert ".subckt toggle clk rstn q_b vddl vss" in text
    assert "X_2_ clk _0_ rstn vss vss vddl vddl ctrl_q sky130_fd_sc_hd__dfrtp_1" in text
    assert "X_1_ ctrl_q vss vss vddl vddl _0_ sky130_fd_sc_hd__inv_1" in text
    assert text.rstrip().endswith(".ends toggle")


def test_wire_loads_follow_fanout_and_clock_layer():
    got = loads(convert())
    assert got["_0_"] == pytest.approx(23.2746 * 0.172e-15, rel=1e-3)
    assert got["ctrl_q"] == pytest.approx(32.1136 * 0.172e-15, rel=1e-3)
    assert got["clk"] == pytest.approx(23.2746 * 0.215e-15, rel=1e-3)
    assert got["q_b"] == pytest.approx(23.2746 * 0.172e-15, rel=1e-3)
    assert set(got) == {"_0_", "ctrl_q", "clk", "rstn", "q_b"}


def test_wire_length_past_the_table():
    table, slope = gates.wire_lengths(LIBERTY)
    assert gates.wire_length(8, table, slope) == pytest.approx(84.2649 + 2 * 8.3631)
    assert gates.wire_length(1, table, slope) < gates.wire_length(2, table, slope)
    with pytest.raises(gates.GatesError):
        gates.wire_length(4, table, slope)
    with pytest.raises(gates.GatesError):
        gates.wire_length(0, table, slope)


def test_cut_liberty_keeps_the_named_cells():
    text = gates.cut_liberty(LIBERTY, ["sky130_fd_sc_hd__inv_1"])
    assert re.findall(r'cell \("(\w+)"\)', text) == ["sky130_fd_sc_hd__inv_1"]
    assert text.count("{") == text.count("}")
    assert "wire_load" in text
    with pytest.raises(gates.GatesError, match="nor3"):
        gates.cut_liberty(LIBERTY, ["sky130_fd_sc_hd__nor3_1"])


def test_pin_directions():
    _, cells = gates.liberty_cells(LIBERTY)
    assert gates.pin_directions(cells["sky130_fd_sc_hd__inv_1"]) == {"A": "input", "Y": "output"}


def test_kit_cells_of_the_configuration(tmp_path):
    assert gates.kit_cells(CASES / "config.toml") == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"]
    empty = tmp_path / "empty.toml"
    empty.write_text('[[cell]]\nname = "comparator"\n')
    with pytest.raises(gates.GatesError):
        gates.kit_cells(empty)
    with pytest.raises(gates.GatesError):
        gates.kit_cells(tmp_path / "missing.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__nor2_1 _3_"), "not one the configuration"),
    (lambda text: text.replace(".A(\\ctrl.q ),\n    .Y(q_b)", ".B(\\ctrl.q ),\n    .Y(q_b)"), "pins"),
    (lambda text: text.replace(".Y(q_b)", ".Y(_0_)"), "two drivers"),
    (lambda text: text.replace(".Y(q_b)", ".Y(q_c)"), "output q_b has no driver"),
    (lambda text: text.replace(".D(_0_)", ".D(1'h0)"), "constants"),
    (lambda text: text.replace("  wire _0_;", "  assign q_b = _0_;"), "unread line"),
    (lambda text: text.replace("endmodule", ""), "no whole module"),
    (lambda text: text.replace("    .RESET_B(rstn)\n  );", "    .RESET_B(rstn)\n"), "not closed|unread"),
])
def test_garbled_netlists_fail(change, message):
    with pytest.raises(gates.GatesError, match=message):
        convert(netlist=change(NETLIST))


def test_open_outputs_pass_and_open_inputs_fail():
    tied = NETLIST.replace("    .RESET_B(rstn)\n  );", "    .RESET_B(_4_)\n  );\n  sky130_fd_sc_hd__conb_1 _5_ (\n    .HI(_4_)\n  );")
    text = convert(netlist=tied, allowed=ALLOWED | {"sky130_fd_sc_hd__conb_1"})
    assert "X_5_ vss vss vddl vddl _4_ open__5__LO sky130_fd_sc_hd__conb_1" in text
    with pytest.raises(gates.GatesError, match="pins"):
        convert(netlist=NETLIST.replace("    .A(\\ctrl.q ),\n    .Y(_0_)", "    .Y(_0_)"))


def test_missing_kit_cell_or_wire_load_fails():
    with pytest.raises(gates.GatesError, match="kit's SPICE"):
        convert(kit_spice=KIT_SPICE.replace("sky130_fd_sc_hd__dfrtp_1", "nokit_dff"))
    with pytest.raises(gates.GatesError, match="default_wire_load"):
        convert(liberty=LIBERTY.replace("default_wire_load", "wire_load_default"))


def test_command_writes_nothing_on_error(tmp_path):
    out = tmp_path / "logic.spice"
    assert gates.main(["spice", "--config", str(CASES / "config.toml"), "--liberty", str(CASES / "cells.lib"),
                       "--kit-spice", str(CASES / "cells.spice"), "--netlist", str(tmp_path / "none.v"),
                       "--out", str(out)]) == 1
    assert not out.exists()
    assert gates.main(["spice", "--config", str(CASES / "config.toml"), "--liberty", str(CASES / "cells.lib"),
                       "--kit-spice", str(CASES / "cells.spice"), "--netlist", str(CASES / "toggle.v"),
                       "--out", str(out)]) == 0
    assert "sky130_fd_sc_hd__dfrtp_1" in out.read_text()


def test_logic_ports_match_the_macro_wrapper():
    # bazinj_gates.spice connects sar_logic by position in the order of ANALOG_LOGIC
    import importlib.util
    root = Path(__file__).parent.parent
    spec = importlib.util.spec_from_file_location("macro", root / "benches" / "macro.py")
    macro = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(macro)
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(lg_\w+)", (root / "rtl" / "sar_logic.sv").read_text(), re.M)
    assert ports == ["lg_" + name for name in macro.ANALOG_LOGIC]


ROOT = Path(__file__).parent.parent
NETLIST_BUILT = ROOT / "build" / "synth" / "sar_logic.v"


def simulate_gates(netlist, folder):
    """Run the gate netlist against the RTL in Icarus; returns (mismatches, conversions)."""
    import os
    import subprocess
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    rtl = [ROOT / "rtl" / name for name in ("clock_gate.sv", "clock_and.sv", "clock_or.sv", "sar_ctrl.sv")]
    binary = folder / "sar_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-o", str(binary),
                    str(CASES / "sar_logic_tb.sv"), *map(str, rtl), str(netlist),
                    str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"^mismatches (\d+) conversions (\d+)$", out, re.M)
    assert found, out
    return int(found[1]), int(found[2])


def test_gate_netlist_matches_rtl(tmp_path):
    # the netlist that the power bench runs as transistors, built by make synth
    mismatches, conversions = simulate_gates(NETLIST_BUILT, tmp_path)
    assert conversions >= 200
    assert mismatches == 0


def test_gate_comparison_sees_swapped_outputs(tmp_path):
    text = NETLIST_BUILT.read_text()
    swapped = text.replace(".Y(lg_selp1)", ".Y(swap_a)").replace(".Y(lg_seln1)", ".Y(lg_selp1)").replace(
        ".Y(swap_a)", ".Y(lg_seln1)")
    assert swapped != text
    (tmp_path / "swapped.v").write_text(swapped)
    mismatches, conversions = simulate_gates(tmp_path / "swapped.v", tmp_path)
    assert mismatches > 0
