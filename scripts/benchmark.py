#!/usr/bin/env python3
"""Speed report: how long each step of the library takes on this machine.

Reported, never asserted: tests hold figures, not seconds. Each step runs in a
fresh folder under work/bench so nothing cached is timed. The Liberty is one
`lasplit lib` over every corner (one pool, as `make corners`); per cell and corner
it reports the wall seconds of its pieces and the CPU seconds of their ngspice
runs, and from those and the rest of the suite (a JUnit report of `make test`) the
CI minutes on CI_CORES cores for libraries of PROJECT_CELLS cells of today's kinds
(each costing what the cells here cost).

Usage: benchmark.py [JUNIT]   (default build/ci/junit.xml)
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lasplit.cells import names
from lasplit.spec import spec

REPO = Path(__file__).resolve().parent.parent
WORK = REPO / "work" / "bench"
JUNIT = REPO / "build" / "ci" / "junit.xml"        # `make test` writes it; or argv[1]
CI_CORES = 2
PROJECT_CELLS = (5, 20)
LIB_TESTS = "test_liberty"      # its cost is the regeneration, projected from the pool
TIME_LINE = re.compile(r"^time (\S+) (\S+): (\d+) runs, ([\d.]+) s wall, ([\d.]+) s CPU$", re.M)


def step(name: str, *args: str) -> tuple[float, str]:
    t0 = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", *args], cwd=REPO, text=True, capture_output=True)
    dt = time.monotonic() - t0
    status = "ok" if proc.returncode == 0 else ("a figure missed" if proc.returncode == 1 else f"exit {proc.returncode}")
    print(f"{name:<36} {dt:8.1f} s  {status}", flush=True)
    return dt, proc.stdout


def rest_of_suite(path: Path) -> float | None:
    """Seconds of every test but LIB_TESTS in a JUnit report, summed over workers."""
    if not path.is_file():
        return None
    import xml.etree.ElementTree as ET
    return sum(float(c.get("time", 0)) for c in ET.parse(path).getroot().iter("testcase")
               if c.get("classname", "").split(".")[-1] != LIB_TESTS)


def projection(per: dict[tuple[str, str], tuple[float, float]], corners: list[str],
               junit: Path) -> None:
    """CI minutes on CI_CORES cores for PROJECT_CELLS cells, with the model stated."""
    cells = {c for c, _ in per}
    cpu_cell = sum(cpu for _, cpu in per.values()) / len(cells)
    rest = rest_of_suite(junit)
    print(f"CI projection on {CI_CORES} cores: minutes = (cells x C + R) / {CI_CORES} / 60")
    print(f"  C = {cpu_cell:.0f} s: ngspice CPU of one cell's Liberty over {', '.join(corners)} "
          "(above)")
    print(f"  R = {rest:.0f} s: every test but {LIB_TESTS} in {junit}, summed over workers "
          f"(for the {len(cells)} cells registered now)"
          if rest is not None else
          f"  R = 0: not measured, no {junit} (run `make test` first, or name a report)")
    for n in sorted({len(cells), *PROJECT_CELLS}):
        now = "  <- the library now" if n == len(cells) else ""
        print(f"  {n:>3} cells: {(n * cpu_cell + (rest or 0.0)) / CI_CORES / 60:6.1f} min "
              f"(of which Liberty {n * cpu_cell / CI_CORES / 60:.1f}){now}")


def main() -> int:
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    b, lib, waves = WORK / "build", WORK / "lib", WORK / "waves"
    cells = names()
    print(f"lasplit benchmark, {len(os.sched_getaffinity(0))} cores, cells {', '.join(cells)}")
    step("build (every cell)", "lasplit", "build", *cells, "--out", str(b), "--lib", str(lib))
    for c in cells:
        step(f"signoff {c}", "lasplit", "signoff", c, "--out", str(b), "--lib", str(lib))
    corners = spec()["signoff"]["liberty_corners"]
    _, out = step(f"liberty {','.join(corners)} (one pool)", "lasplit", "lib", "--corner",
                  ",".join(corners), "--out", str(lib), "--build", str(b))
    per = {(c, k): (float(w), float(cpu)) for c, k, _, w, cpu in TIME_LINE.findall(out)}
    for (c, k), (w, cpu) in per.items():
        print(f"  {c} {k:<4} {w:8.1f} s wall {cpu:8.1f} s CPU (ngspice)", flush=True)
    if per:
        projection(per, corners, Path(sys.argv[1]) if len(sys.argv) > 1 else JUNIT)
    sweep = ",".join(f"{r:g}n" for r in spec()["waveform"]["energy_sweep_ns"])
    for c in cells:
        step(f"sim {c} tt 2n,20n,200n", "lasplit", "sim", c, "--corner", "tt", "--out", str(waves),
             "--build", str(b))
        step(f"sim {c} tt energy sweep", "lasplit", "sim", c, "--corner", "tt", "--ramps", sweep,
             "--out", str(waves), "--build", str(b))
    step("block (flow + sign-off)", "lasplit.signoff.block", "--work", str(WORK / "block"),
         "--lef", ",".join(str(lib / f"{c}.lef") for c in cells), "--liberty", str(lib),
         "--gds", ",".join(str(b / c / f"{c}.gds") for c in cells))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
