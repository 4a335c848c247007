#!/usr/bin/env python3
"""Speed report: how long each step of the library takes on this machine, and what CI
would take on CI_CORES cores for larger libraries.

Reported, never asserted: tests hold figures, not seconds. Each step runs in a
fresh folder under work/bench so nothing cached is timed. The Liberty is one
`lasplit lib` over every corner (one pool, as `make corners`); per cell and corner
it reports the wall seconds of its pieces and the CPU seconds of their ngspice runs.

The projection (projection()) reads a JUnit report of `make test` and build/ci/run.txt
beside it (the workers it ran on): it sums the test time of the tests naming each
registered cell (a test of a family's own module that names no cell, tests/families.py,
counts for that family's cells in equal parts), of the routed block's tests and of the
rest, and scales the run's
measured wall by the summed time a library of PROJECT_CELLS cells and two routed blocks
(scrl_pipe2 and the ring) would have. Measured on CI_CORES workers it is a ratio of
the run's own figures; measured on more it is scaled by workers / CI_CORES, an estimate.

Usage: benchmark.py [JUNIT]             every step, then the projection
       benchmark.py --project [JUNIT]   the projection alone
(JUNIT defaults to build/ci/junit.xml)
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
BLOCK_TESTS = ("test_block",)   # the routed block's tests: a second block (the ring) costs as much
TIME_LINE = re.compile(r"^time (\S+) (\S+): (\d+) runs, ([\d.]+) s wall, ([\d.]+) s CPU$", re.M)


def step(name: str, *args: str) -> tuple[float, str]:
    t0 = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", *args], cwd=REPO, text=True, capture_output=True)
    dt = time.monotonic() - t0
    status = "ok" if proc.returncode == 0 else ("a figure missed" if proc.returncode == 1 else f"exit {proc.returncode}")
    print(f"{name:<36} {dt:8.1f} s  {status}", flush=True)
    return dt, proc.stdout


def family_modules(cells: list[str]) -> dict[str, list[str]]:
    """Test module -> the cells of the one family whose own module it is (tests/families.py)."""
    from lasplit.cells import get
    sys.path.insert(0, str(REPO / "tests"))
    from families import FAMILY_TESTS
    out: dict[str, list[str]] = {}
    for fam, modules in FAMILY_TESTS.items():
        mine = [c for c in cells if get(c).family == fam]
        for m in modules:
            out[m] = mine if m not in out and mine else []
    return {m: c for m, c in out.items() if c}


def suite(path: Path, cells: list[str]) -> dict | None:
    """A JUnit report of `make test` read for the projection: the run's wall, the workers
    it ran on (build/ci/run.txt beside it, written by `make test`), and the summed test
    time (setup + call + teardown) of the tests naming each registered cell in their
    parameters, of the routed block's tests (BLOCK_TESTS) and of the rest."""
    if not path.is_file():
        return None
    import xml.etree.ElementTree as ET
    root = ET.parse(path).getroot()
    suite_el = root if root.tag == "testsuite" else next(root.iter("testsuite"))
    run = path.with_name("run.txt")
    jobs = int(re.search(r"jobs (\d+)", run.read_text()).group(1)) if run.is_file() else None
    per_cell = dict.fromkeys(cells, 0.0)
    block = rest = 0.0
    own = family_modules(cells)
    for case in root.iter("testcase"):
        t = float(case.get("time", 0))
        params = re.findall(r"\[(.*)\]", case.get("name", ""))
        named = [c for c in cells if params and re.search(rf"(^|\W){c}(\W|$)", params[0])]
        module = case.get("classname", "").split(".")[-1]
        if not named and module in own:
            named = own[module]
        if named:
            for c in named:
                per_cell[c] += t / len(named)
        elif case.get("classname", "").split(".")[-1] in BLOCK_TESTS:
            block += t
        else:
            rest += t
    return {"wall": float(suite_el.get("time", 0)), "tests": int(suite_el.get("tests", 0)),
            "jobs": jobs, "per_cell": per_cell, "block": block, "rest": rest}


def projection(junit: Path, cells: list[str]) -> None:
    """CI minutes on CI_CORES cores for PROJECT_CELLS cells and the ring, with the model
    stated: the measured wall scaled by the summed test time the library would have."""
    s = suite(junit, cells)
    if s is None:
        print(f"CI projection: no {junit} (run `make test` first, or name a report)")
        return
    n = len(cells)
    cell = sum(s["per_cell"].values()) / n
    now = n * cell + s["block"] + s["rest"]
    print(f"CI projection from {junit}: {s['tests']} tests in {s['wall']:.0f} s wall on "
          f"{s['jobs'] or '?'} workers")
    print(f"  per cell   C = {cell:7.0f} s: summed time of the tests naming a cell, over the "
          f"{n} cells ({', '.join(f'{c} {v:.0f} s' for c, v in s['per_cell'].items())}; a family "
          f"module's tests that name no cell count for its cells)")
    print(f"  block      B = {s['block']:7.0f} s: the routed block's tests ({', '.join(BLOCK_TESTS)})")
    print(f"  the rest   R = {s['rest']:7.0f} s: every other test")
    scale = s["wall"] / now
    if s["jobs"] != CI_CORES:
        scale *= (s["jobs"] or CI_CORES) / CI_CORES
        print(f"  (measured on {s['jobs'] or 'an unknown number of'} workers, not {CI_CORES}: the "
              f"wall is scaled by workers / {CI_CORES}, an estimate; run `make test JOBS={CI_CORES}` "
              f"under `taskset -c 0,1` for a measured base)")
    print(f"  minutes(cells, blocks) = wall x (cells x C + blocks x B + R) / (the same now) / 60; "
          f"the ring is one more routed block (its flow, sign-off and sequence run as B)")
    print(f"  {n:>3} cells, 1 block:  {now * scale / 60:6.1f} min  <- the library now")
    for k in PROJECT_CELLS:
        total = k * cell + 2 * s["block"] + s["rest"]
        print(f"  {k:>3} cells, 2 blocks (scrl_pipe2 and the ring): {total * scale / 60:6.1f} min")


def main() -> int:
    if any(a in ("-h", "--help") for a in sys.argv[1:]):
        print(__doc__.strip())
        return 0
    unknown = [a for a in sys.argv[1:] if a.startswith("-") and a != "--project"]
    if unknown:
        print(f"benchmark.py: unknown option {unknown[0]}: the options are --project and --help",
              file=sys.stderr)
        return 2
    args = [a for a in sys.argv[1:] if a != "--project"]
    if "--project" in sys.argv[1:]:
        projection(Path(args[0]) if args else JUNIT, names())
        return 0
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
    sweep = ",".join(f"{r:g}n" for r in spec()["waveform"]["energy_sweep_ns"])
    for c in cells:
        step(f"sim {c} tt 2n,20n,200n", "lasplit", "sim", c, "--corner", "tt", "--out", str(waves),
             "--build", str(b))
        step(f"sim {c} tt energy sweep", "lasplit", "sim", c, "--corner", "tt", "--ramps", sweep,
             "--out", str(waves), "--build", str(b))
    step("block (flow + sign-off)", "lasplit.signoff.block", "--work", str(WORK / "block"),
         "--lef", ",".join(str(lib / f"{c}.lef") for c in cells), "--liberty", str(lib),
         "--gds", ",".join(str(b / c / f"{c}.gds") for c in cells))
    projection(Path(args[0]) if args else JUNIT, cells)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
