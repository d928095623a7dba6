import json
import math
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


def _seconds(value):
    """A finite, non-negative number of seconds, or None."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return float(value) if math.isfinite(value) and value >= 0 else None


def read(path):
    """The checks of a sign-off's report.json, each with its status and seconds, slowest first."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found; the sign-off wrote no report") from None
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not a sign-off report ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path}: the report holds no checks")

    rows = []
    for name, result in checks.items():
        seconds = _seconds(result.get("seconds")) if isinstance(result, dict) else None
        if seconds is None:
            raise ReportError(f"{path}: check {name} has no time")
        status = result.get("status")
        if not isinstance(status, str):
            raise ReportError(f"{path}: check {name} has no status")
        rows.append((name, status, seconds))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def text(path):
    rows = read(path)
    width = max(len(name) for name, _, _ in rows)
    lines = [f"sign-off checks of {path}, slowest first"]
    lines += [f"check {name:<{width}} {seconds:8.1f} s  {status}" for name, status, seconds in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m unacyc.times REPORT_JSON", file=sys.stderr)
        return 2
    try:
        shown = text(args[0])
    except ReportError as error:
        print(f"unacyc.times: {error}", file=sys.stderr)
        return 1
    print(shown, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
