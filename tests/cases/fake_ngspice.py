#!/usr/bin/env python3
# Stand-in for ngspice -i in the session tests: it converts the DC input that the session sets with
# alter into an ideal 8-bit code and writes the waves that wrdata asks for. FAKE_NGSPICE_FAIL makes
# every transient report a failed time step.
import os
import sys

inputs = {"vinp": 0.6, "vinn": 0.6}
stop = 0.0
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    print(f"ngspice 1 -> {line.rstrip()}", flush=True)
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alter" and words[1] in inputs:
        inputs[words[1]] = float(words[3])
    elif words[0] == "tran":
        stop = float(words[2])
        if os.environ.get("FAKE_NGSPICE_FAIL"):
            print("Error: timestep too small", flush=True)
    elif words[0] == "wrdata":
        code = min(255, max(0, int((inputs["vinp"] - inputs["vinn"]) / (2.4 / 256) + 128)))
        names = words[2:]
        rows = ["time " + " ".join(names)]
        for time in (0.0, stop - 50e-9, stop - 40e-9, stop):
            values = []
            for name in names:
                if name == "v(valid)":
                    values.append(1.8 if time > stop - 45e-9 else 0.0)
                elif name.startswith("v(dout"):
                    values.append(1.8 if code >> int(name[6]) & 1 else 0.0)
                else:
                    values.append(0.0)
            rows.append(" ".join(f"{value:.6e}" for value in [time] + values))
        with open(words[1], "w") as handle:
            handle.write("\n".join(rows) + "\n")
    elif words[0] == "quit":
        break
