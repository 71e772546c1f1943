#!/usr/bin/env python3
"""Receiver bench: the DLL locked alone, then the whole receiver from its control voltage"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import sampler_measure

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# The lock run is at reltol = 1e-3, where vctrl wanders tap 31 by up to about 100 ps, so its own check
# asks for less than half a tap interval. The receiver judges each bit at its tap's actual edge.
LOCK_CYCLES = 5
LOCK_LIMIT_S = 250e-12
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(path, seen=()):
    """Deck text with every .include of the project pasted in, as signoff does for decks."""
    path = path.resolve()
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    if path in seen:
        raise measure.MeasureError(f"{path}: included twice")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        found = INCLUDE.match(line)
        if found:
            lines.append(inline(path.parent / found.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def run(folder, name, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    title, rest = body.split("\n", 1)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    log = folder / f"{name}.log"
    print(f"receiver: running {deck.name}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exit {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").split("\n"):
        if line.startswith("Error") or "no such vector" in line:
            raise measure.MeasureError(f"ngspice: {line.strip()} (see {log})")


def locked_control(folder):
    table = measure.read_table(folder / "receiver_lock.txt", ["time", "supply", "ref", "rst_n", "vctrl", "refd", "tap31"])
    supply = float(table["supply"][-1])
    refd_edges = measure.rising_edges(table["time"], table["refd"], supply / 2)
    _, errors = sampler_measure.loop_errors(refd_edges, measure.rising_edges(table["time"], table["tap31"], supply / 2))
    last = float(np.max(np.abs(errors[-LOCK_CYCLES:])))
    measure.emit("lock_error_ps", last * 1e12)
    if last >= LOCK_LIMIT_S:
        raise measure.MeasureError(f"DLL alone not locked, tap 31 off by {last * 1e12:.0f} ps")
    return float(table["vctrl"][-1])


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"receiver: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder, "receiver_lock", inline(BENCHES / "receiver_lock.spice"))
        vctrl = locked_control(folder)
        measure.emit("vctrl_lock_v", vctrl)
        body = re.sub(r"vctrl_lock=\S+", f"vctrl_lock={vctrl:.6f}", inline(BENCHES / "receiver.spice"))
        run(folder, "receiver", body)
        sampler_measure.measure_receiver(folder)
    except measure.MeasureError as error:
        print(f"receiver: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
