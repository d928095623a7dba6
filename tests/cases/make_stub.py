#!/usr/bin/env python3
# Stands in for `python -m unacyc VERB --spec S --out O ...` in the Makefile test: it logs
# the verb and writes the file that make waits for.
import sys
from pathlib import Path

args = sys.argv[1:]
verb = args[2]
out = Path(args[args.index("--out") + 1])
made = {"tables": "tables/.done", "size": "sizing/record.json", "netlist": "netlist/.done",
        "layout": "gds/.done", "check": "gds/check.txt"}[verb]
(out / made).parent.mkdir(parents=True, exist_ok=True)
(out / made).write_text("stub\n")
with open(out / "steps.txt", "a") as log:
    log.write(verb + "\n")
