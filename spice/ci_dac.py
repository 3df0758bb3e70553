"""Types out spice/ci_dac.spice, the charge-injection DAC with its slices, trim string and boost."""

from pathlib import Path

NTOP = 30          # string units above tap 16
NREP = 4           # replica M4s carrying the string current
LU = 45            # length of a string unit, um
CELLS = {"4": 4, "3": 8, "2": 4, "1": 2, "0": 1}   # slices per cell, cell 4 for the redundant step
out = []
w = out.append
w("* bazinj charge-injection DAC, four LSBs and the redundant step, both sides")
w("* Typed out by spice/ci_dac.py; edit that script, not this file.")
w("")
w(".include ci_cell.spice")
w(".include pulse_gen.spice")
w("")
w(".subckt ci_dac topp topn armp4 armp3 armp2 armp1 armp0 armn4 armn3 armn2 armn1 armn0")
w("+ selp4 selp3 selp2 selp1 selp0 seln4 seln3 seln2 seln1 seln0 fire pgen boost en")
w("+ trim3 trim2 trim1 trim0 vref vdd vss")
w("")
w("* cell controls")
for side in "pn":
    for b in CELLS:
        w(f"xc{side}{b} arm{side}{b} sel{side}{b} pulse drv{side}{b} release{side}{b} clr{side}{b} vdd vss ci_control")
w("")
for side, top in (("p", "topp"), ("n", "topn")):
    w(f"* slices, {side} side")
    for b, count in CELLS.items():
        for k in range(count):
            w(f"xs{side}{b}_{k} {top} drv{side}{b} release{side}{b} clr{side}{b} vrst vref vss ci_slice")
    w("")
w("* pulse")
w("xpulse fire pulse pgen vdd vss pulse_gen")
w("")
w("* string enable")
w("* A pfet header is used because an nfet cannot pass vref with vdd at 1.62 V.")
w("* Its gate swings to vdd, above vref, so it is firmly off in standby.")
w("xen_i en en_b vdd vss ci_inv")
w("xhead rephead en_b vref vref sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58")
w("")
w("* overdrive replica")
w(f"* {NREP} slice M4s with gate on vref carry the string current at about the")
w("* current density of a slice at the end of its pulse, so the string top sits")
w("* where vy stops and each tap is a fixed fraction of that level.")
for k in range(NREP):
    w(f"xrep{k} rephead vref stop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58")
w("")
def string(prefix, top, tap, copies):
    nodes = [top] + [f"{prefix}u{i}" for i in range(1, NTOP)] + [f"{tap}{j}" for j in range(16, 0, -1)] + ["vss"]
    for i in range(len(nodes) - 1):
        for c in range(copies):
            suffix = f"_{c}" if copies > 1 else ""
            w(f"xr{prefix}{i}{suffix} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po_0p35 l={LU:g}")
w("* trim string")
w(f"* {NTOP} units above tap 16 and one a tap, so that the codes step the charge")
w("* by 1/30 of its mid-range value.")
string("s", "stop", "t", 1)
w("")
def mux(tap, out, pre, wsw, inv=("trim0", "trim1", "trim2", "trim3")):
    ad = wsw * 0.29
    pd = 2 * (wsw + 0.29)
    dev = f"sky130_fd_pr__nfet_01v8 w={wsw:g} l=0.15 ad={ad:.3g} as={ad:.3g} pd={pd:.3g} ps={pd:.3g}"
    for i in range(8):
        w(f"x{pre}0_{i}h {tap}{2*i+2} trim0_b {pre}s0_{i} vss {dev}")
        w(f"x{pre}0_{i}l {tap}{2*i+1} trim0 {pre}s0_{i} vss {dev}")
    for i in range(4):
        w(f"x{pre}1_{i}h {pre}s0_{2*i+1} trim1_b {pre}s1_{i} vss {dev}")
        w(f"x{pre}1_{i}l {pre}s0_{2*i} trim1 {pre}s1_{i} vss {dev}")
    for i in range(2):
        w(f"x{pre}2_{i}h {pre}s1_{2*i+1} trim2_b {pre}s2_{i} vss {dev}")
        w(f"x{pre}2_{i}l {pre}s1_{2*i} trim2 {pre}s2_{i} vss {dev}")
    w(f"x{pre}3_0h {pre}s2_1 trim3_b {out} vss {dev}")
    w(f"x{pre}3_0l {pre}s2_0 trim3 {out} vss {dev}")
w("* tap select")
w("* Code k selects tap 16-k, so a higher code gives a lower vrst.")
for b in range(4):
    w(f"xtrim{b}_i trim{b} trim{b}_b vdd vss ci_inv")
mux("t", "vrst", "m", 0.42)
w("")
w("* wake boost")
w("* While boost is high a copy of the string built of ten parallel units per")
w("* unit, hung from ten times the replica, drives vrst through a tap select of")
w("* ten times the width, so it divides exactly as the string does.")
w("xboost_i boost boost_b vdd vss ci_inv")
w("xboost_ii boost_b boost_on vdd vss ci_inv")
w("* The header turns off a few ns after the output switch, so vrst never sees")
w("* the boost divider collapse.")
w("xboost_d1 boost_b boost_d vdd vss ci_inv l=1 wp=0.42")
w("xboost_d2 boost_d boost_hdr vdd vss ci_inv l=1 wp=0.42")
w("xboost_head bhead boost_hdr vref vref sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58")
for k in range(10 * NREP):
    w(f"xbrep{k} bhead vref btop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58")
string("b", "btop", "bt", 10)
mux("bt", "bsel", "bm", 4.2)
w("xboost_sw bsel boost_on vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42")
w("")
w("* vrst reservoir")
w("* Six pF keeps the dip small when the fired cells are reset to vrst at the")
w("* end of a conversion.")
for k in range(6):
    w(f"xcr{k} vrst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
w(".ends ci_dac")
Path(__file__).with_name("ci_dac.spice").write_text("\n".join(out) + "\n")
