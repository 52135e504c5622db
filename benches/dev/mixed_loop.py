"""Development run of the wake or loop bench with any cells behavioural and the rest on transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["bias", "pfd", "pump", "lsi", "bbpd", "osc", "outbuf", "div"]
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}


def behavioural_blocks(text):
    """Split the behavioural file into its shared lines and one block per subcircuit."""
    shared, blocks, current = [], {}, None
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            current = match.group(1)
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if re.match(r"\.ends", line, re.I):
                current = None
        else:
            shared.append(line)
    return shared, blocks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["wake", "loop"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--header", required=True, help="corner header of a signoff run")
    parser.add_argument("--behavioural", default=",".join(CELLS),
                        help="comma-separated cells taken from the behavioural stand-ins")
    args = parser.parse_args()

    chosen = [cell for cell in args.behavioural.split(",") if cell]
    work = ROOT / "build/dev" / f"{args.bench}_{args.corner}_{'_'.join(chosen) or 'transistors'}"
    work.mkdir(parents=True, exist_ok=True)

    shared, blocks = behavioural_blocks((ROOT / "benches/dev/behavioural_cells.spice").read_text())
    netlist = shared[:]
    for cell in CELLS:
        if cell in chosen:
            netlist += blocks[cell]
        else:
            netlist.append((ROOT / "build/cells" / f"{cell}.spice").read_text())
    (work / "cells.spice").write_text("\n".join(netlist) + "\n")

    vdd, temp = CORNERS[args.corner]
    env = dict(os.environ, SIGNOFF_CORNER=args.corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
               SIGNOFF_HEADER=str(Path(args.header).resolve()), SIGNOFF_NETLIST=str(work / "cells.spice"),
               SIGNOFF_DIR=str(work))
    return subprocess.call([sys.executable, "-m", f"guelo.{args.bench}"], cwd=ROOT, env=env)


if __name__ == "__main__":
    sys.exit(main())
