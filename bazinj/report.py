"""Prints the codes that the dc and sine benches left in their run folders."""

import json
import sys
from pathlib import Path


def show(folder):
    path = Path(folder) / "codes.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: did the bench run?")
    record = json.loads(path.read_text())
    inputs = record.get("inputs") or record.get("held")
    if inputs is None or len(inputs) != len(record["codes"]):
        raise ValueError(f"{path} has no inputs matching its codes")
    kind = "DC input" if "inputs" in record else "sine sample"
    print(f"{kind}s at {record['corner']}, trim code {record['trim_code']}")
    intervals = record.get("intervals")
    if intervals is None:
        print(f"{'input (V)':>10} {'code':>5} {'error':>6}")
        for value, code, error in zip(inputs, record["codes"], record["errors"]):
            print(f"{value:+10.4f} {code:5d} {error:+6d}")
    else:
        print(f"{'input (V)':>10} {'code':>5} {'error':>6}  analog error the code allows (LSB)")
        for value, code, error, (low, high) in zip(inputs, record["codes"], record["errors"], intervals):
            print(f"{value:+10.4f} {code:5d} {error:+6d}  {low:+.2f} to {high:+.2f}")
        print(f"analog error between {min(low for low, _ in intervals):+.2f} and "
              f"{max(high for _, high in intervals):+.2f} LSB")
    print(f"largest error {max(abs(error) for error in record['errors'])} LSB")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m bazinj.report RUN_FOLDER ...")
    for folder in sys.argv[1:]:
        show(folder)
        print()
