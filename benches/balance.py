"""Wiring capacitance of a and b in the drawn core's extracted netlist, and their difference.

A command bench: signoff gives the netlist of the cell in SIGNOFF_NETLIST.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402


def main():
    try:
        totals = measure.wiring_capacitance(os.environ["SIGNOFF_NETLIST"], ["a", "b"])
    except (measure.MeasureError, KeyError) as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
    a, b = totals["a"] * 1e15, totals["b"] * 1e15
    print(f"a_ff = {a:.4f}")
    print(f"b_ff = {b:.4f}")
    print(f"imbalance_ff = {abs(a - b):.4f}")


if __name__ == "__main__":
    main()
