#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from unacyc import measure, netlist  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure.loop_file_figures(folder / "loop_t.txt", netlist.CONFIGURATIONS)
    except measure.MeasureError as error:
        print(f"loop_measure: {error}", file=sys.stderr)
        return 1
    for name, values in figures["each"].items():
        print(f"loop_gain_{name}_db = {values['loop_gain_db']:.4f}")
        print(f"phase_margin_{name}_deg = {values['phase_margin_deg']:.4f}")
        print(f"crossing_{name}_mhz = {values['crossing_hz'] / 1e6:.4f}")
    print(f"loop_gain_db = {figures['loop_gain_db']:.4f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
