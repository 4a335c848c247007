#!/usr/bin/env python3
"""Speed report: how long each step of the library takes on this machine.

Reported, never asserted: tests hold figures, not seconds. Each step runs in a
fresh folder under work/bench so nothing cached is timed.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lasplit.spec import spec

REPO = Path(__file__).resolve().parent.parent
WORK = REPO / "work" / "bench"


def step(name: str, *args: str) -> float:
    t0 = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", *args], cwd=REPO, text=True, capture_output=True)
    dt = time.monotonic() - t0
    status = "ok" if proc.returncode == 0 else f"exit {proc.returncode}"
    print(f"{name:<28} {dt:8.1f} s  {status}", flush=True)
    return dt


def main() -> int:
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    b, lib, waves = WORK / "build", WORK / "lib", WORK / "waves"
    print(f"lasplit benchmark, {os.cpu_count()} cores")
    step("build scrl_inv_1", "lasplit", "build", "scrl_inv_1", "--out", str(b), "--lib", str(lib))
    step("signoff scrl_inv_1", "lasplit", "signoff", "scrl_inv_1", "--out", str(b))
    for corner in ("tt", "ss", "ff"):
        step(f"liberty {corner}", "lasplit", "lib", "--corner", corner, "--out", str(lib), "--build", str(b))
    step("sim tt 2n,20n,200n", "lasplit", "sim", "scrl_inv_1", "--corner", "tt", "--out", str(waves),
         "--build", str(b))
    sweep = ",".join(f"{r:g}n" for r in spec()["waveform"]["energy_sweep_ns"])
    step("sim tt energy sweep", "lasplit", "sim", "scrl_inv_1", "--corner", "tt", "--ramps", sweep,
         "--out", str(waves), "--build", str(b))
    step("block (flow + sign-off)", "lasplit.signoff.block", "--work", str(WORK / "block"),
         "--lef", str(lib / "scrl_inv_1.lef"), "--lib", str(lib / "lasplit_tt.lib"),
         "--gds", str(b / "scrl_inv_1" / "scrl_inv_1.gds"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
