"""Shared SCRL bench runs for the sim tests (test_sim, test_model, test_energy).

Runs are cached per test process; the tests that share them are in one xdist group.
NETLIST is what the gates are held to: the extracted netlist.
"""
from __future__ import annotations

import functools
from pathlib import Path

from lasplit.sim import levels as lv
from lasplit.sim.bench import simulate
from lasplit.spec import spec

CELL = "scrl_inv_1"
NETLIST = "extracted"
MODEL_BITS = (0, 1, 1, 0, 1, 0)          # both input values, both orders, several cycles
MODEL_RAMP_NS = spec()["signoff"]["model_check_ramps_ns"]
MODEL_CORNERS = spec()["signoff"]["sim_corners"]
MODEL_DELAY_NS = 1.0                      # any delays settle within half a 20 ns tick

_BASE: list[Path] = []


def base(tmp_path_factory) -> Path:
    """One folder per test process: build (layout, extraction), run folders and waves."""
    if not _BASE:
        _BASE.append(tmp_path_factory.mktemp("sim"))
    return _BASE[0]


@functools.cache
def _run(root: Path, corner: str, ramps: tuple, bits: tuple | None, netlist, name: str) -> dict:
    return simulate(CELL, corner, list(ramps), root / "waves", netlist=netlist,
                    build_dir=root / "build", bits=None if bits is None else list(bits), name=name)


def stem(corner: str, ramps) -> str:
    """The default name of a run's waves (NAME.raw, NAME.json under root/waves)."""
    return f"{CELL}_{corner}_{'_'.join(f'{r:g}' for r in ramps)}"


def run(root: Path, corner: str, ramps, bits=None, netlist=NETLIST, name=None) -> dict:
    name = name or stem(corner, ramps)
    return _run(root, corner, tuple(ramps), None if bits is None else tuple(bits), netlist, name)


def model_mismatches(results: dict, corner: str, folder: Path, swap_pass: bool = False) -> list[dict]:
    """Analog Y against the Verilog model under the same stimulus, at the end of each
    flat top (sequence.READ)."""
    from lasplit.spec import vdd
    (row,) = results["ramps"]
    syms = lv.model_levels(CELL, results["bits"], row["ramp_ns"], folder,
                           rise_ns=MODEL_DELAY_NS, fall_ns=MODEL_DELAY_NS, swap_pass=swap_pass)
    want = [lv.model_want(s) for s in syms]
    from lasplit.sim import sequence
    return lv.compare(row["y_boundaries_v"], want, vdd(corner),
                      sequence.read_boundaries(len(results["bits"])))


@functools.cache
def sweep(root: Path) -> tuple[str, dict]:
    """`lasplit sim` over the spec's energy sweep at tt, reference load: (stdout, sidecar).

    Shared by the energy gate and the datasheet check (one xdist group, one run)."""
    import json

    from conftest import run_lasplit
    ramps = ",".join(f"{r:g}n" for r in spec()["waveform"]["energy_sweep_ns"])
    proc = run_lasplit("sim", CELL, "--corner", "tt", "--ramps", ramps,
                       "--load", spec()["waveform"]["reference_load_ff"],
                       "--out", root / "waves", "--build", root / "build")
    assert proc.returncode == 0, proc.stderr
    return proc.stdout, json.loads((root / "waves" / f"{CELL}_tt.json").read_text())
