"""Shared SCRL bench runs for the sim tests (test_sim, test_model, test_energy), per cell.

Runs are cached per test process (functools.cache) and their ngspice sessions once per
test run across xdist workers (simulate(): tests/simcache.py), so a test may read a run
another xdist group or worker made.
NETLIST is what the gates are held to: the extracted netlist. CELLS is the registry
(lasplit.cells.names()); GATES its cells of family scrl_gate, the cells of the bench these
runs use (lasplit.sim.bench: F with its reverse gate; the latch's bench has its own tests,
tests/test_latch.py); CELL is the library's reference cell (the ratio goal, the
datasheet's sweep).
"""
from __future__ import annotations

import functools
import json
from pathlib import Path

import pytest

import simcache
from lasplit.cells import get, names
from lasplit.sim import levels as lv
from lasplit.sim import bench, raw, sequence
from lasplit.sim.bench import read_subckt
from lasplit.spec import spec
from lasplit.spec import vdd as corner_vdd

CELLS = names()
GATES = [c for c in CELLS if get(c).family == "scrl_gate"]
CELL = "scrl_inv_1"
NETLIST = "extracted"
MODEL_RAMP_NS = spec()["signoff"]["model_check_ramps_ns"]
MODEL_CORNERS = spec()["signoff"]["sim_corners"]
MODEL_DELAY_NS = 1.0                      # any delays settle within half a 20 ns tick
# The model check reads Y where the bench does, at sequence.READ: it holds the last
# boundary before the hand-off (PASS_LOW[0] - 1), where F alone drives Y.
MODEL_READ = sequence.READ


def group(base: str, cell: str) -> str:
    """A cell's xdist group: the reference cell keeps the module's group (and the runs it
    shares with other modules, e.g. the datasheet's sweep); every other cell has its own,
    so the cells' runs go to different workers."""
    return base if cell == CELL else f"{base}_{cell}"


def each_cell(base: str | None = None, argname: str = "cell", cells=None):
    """pytest.mark.parametrize over the SCRL gates (GATES: the cells of lasplit.sim.bench)
    or `cells` (CELLS for a test of every registered cell), ids their names; with `base`,
    each in its xdist group (group())."""
    return pytest.mark.parametrize(argname, [
        pytest.param(c, id=c, marks=[pytest.mark.xdist_group(group(base, c))] if base else [])
        for c in (GATES if cells is None else cells)])


def multi_input_cells() -> list[str]:
    return [c for c in GATES if len(get(c).inputs) >= 2]


def cell_pins(base: str | None = None):
    """pytest.mark.parametrize of (cell, input) over every input of every SCRL gate."""
    return pytest.mark.parametrize("cell,pin", [
        pytest.param(c, p, id=f"{c}-{p}",
                     marks=[pytest.mark.xdist_group(group(base, c))] if base else [])
        for c in GATES for p in get(c).inputs])


# Items ---------------------------------------------------------------------------

def model_items(cell: str) -> list[tuple[int, ...]]:
    """Items that hold every input state after every state (itself too: both orders of
    every pair), then one period of the cell's data (the energy window the bench needs).

    The pairs are an Eulerian circuit of the complete graph of states with loops
    (Hierholzer's, smallest state first: one fixed order), from and back to the data's
    last state, so the window is preceded by the state it ends in. The inverter gets
    1,1,0,0,1 then 0,1; the NAND2 17 items then its 6."""
    mod = get(cell)
    states = mod.function().states()
    period = sequence.data(mod)
    todo = {s: list(states) for s in states}        # the edges not yet walked, per state
    stack, circuit = [period[-1]], []
    while stack:
        s = stack[-1]
        if todo[s]:
            stack.append(todo[s].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    assert len(circuit) == len(states) ** 2 + 1 and circuit[0] == circuit[-1] == period[-1]
    return circuit + list(period)


def ordered_pairs(items) -> set[tuple]:
    return {(tuple(a), tuple(b)) for a, b in zip(items, items[1:])}


def sensitized_items(cell: str, pin: str, count: int | None = None) -> list[tuple[int, ...]]:
    """Items in which `pin` alternates 0, 1 and the other inputs hold the first state
    (counting order) that makes Y depend on it (a NAND's A with B = 1): the output
    alternates item by item. `count` items (default three periods of the data), ending
    on the pin at 1."""
    mod = get(cell)
    f = mod.function()
    k = mod.inputs.index(pin)
    for s in f.states():
        flipped = s[:k] + (1 - s[k],) + s[k + 1:]
        if s[k] == 0 and f(s) != f(flipped):
            lo, hi = s, flipped
            break
    else:
        raise AssertionError(f"{cell}: Y does not depend on {pin}")
    n = count or 3 * len(sequence.data(mod))
    return [hi if (n - 1 - j) % 2 == 0 else lo for j in range(n)]


# Runs ----------------------------------------------------------------------------

_BASE: list[Path] = []


def base(tmp_path_factory) -> Path:
    """One folder per test process: build (layout, extraction), run folders and waves."""
    if not _BASE:
        simcache.configure(tmp_path_factory)
        _BASE.append(tmp_path_factory.mktemp("sim"))
    return _BASE[0]


def simulate(*args, **kwargs) -> dict:
    """lasplit.sim.bench.simulate (its arguments, its files, its results), its ngspice
    session made once per test run (simcache: the same deck, the same waves)."""
    with simcache.shared():
        return bench.simulate(*args, **kwargs)


@functools.cache
def _run(root: Path, cell: str, corner: str, ramps: tuple, items: tuple | None, netlist,
         name: str) -> dict:
    return simulate(cell, corner, list(ramps), root / "waves", netlist=netlist,
                    build_dir=root / "build", bits=None if items is None else list(items), name=name)


def stem(cell: str, corner: str, ramps, netlist=NETLIST) -> str:
    """The default name of a run's waves (NAME.raw, NAME.json under root/waves)."""
    kind = "" if netlist == NETLIST else f"_{netlist if isinstance(netlist, str) else Path(netlist).stem}"
    return f"{cell}_{corner}_{'_'.join(f'{r:g}' for r in ramps)}{kind}"


def run(root: Path, cell: str, corner: str, ramps, items=None, netlist=NETLIST, name=None) -> dict:
    name = name or stem(cell, corner, ramps, netlist)
    items = None if items is None else tuple(tuple(it) for it in items)
    return _run(root, cell, corner, tuple(ramps), items, netlist, name)


def model_run(root: Path, cell: str, corner: str, netlist=NETLIST, name=None) -> dict:
    """The model check's run: model_items at the first model-check ramp."""
    return run(root, cell, corner, [MODEL_RAMP_NS[0]], model_items(cell), netlist, name)


def waves(root: Path, name: str) -> tuple[dict, list[dict]]:
    """The sidecar and the plots of a run."""
    return (json.loads((root / "waves" / f"{name}.json").read_text()),
            raw.read_plots(root / "waves" / f"{name}.raw"))


def model_boundaries(cycles: int) -> list[int]:
    """Every boundary of `cycles` cycles at which the model check reads Y (MODEL_READ)."""
    return [c * sequence.TICKS + k for c in range(cycles) for k in MODEL_READ]


def model_mismatches(results: dict, cell: str, corner: str, folder: Path,
                     swap_pass: bool = False) -> list[dict]:
    """Analog Y against the Verilog model under the same stimulus, at MODEL_READ."""
    (row,) = results["ramps"]
    syms = lv.model_levels(cell, results["bits"], row["ramp_ns"], folder,
                           rise_ns=MODEL_DELAY_NS, fall_ns=MODEL_DELAY_NS, swap_pass=swap_pass)
    want = [lv.model_want(s) for s in syms]
    return lv.compare(row["y_boundaries_v"], want, corner_vdd(corner),
                      model_boundaries(len(results["bits"])))


# F's inner nets, named by what they connect (the same in the schematic and the layout) ----

def _label(mod, sub, net: str) -> str:
    if net in sub.ports:
        return "input" if mod.roles[net] == "input" else net
    return "inner"


def inner_nets(cell: str, netlist: Path) -> dict[tuple, str]:
    """F's nets that are no port but a channel node of a FET, by a signature that does not
    name the inputs: the set of (FET type, its gate's role or port, the far channel node's
    port or 'inner') of the FETs on it. A scrl_nand2_1's S and YB differ by it, whichever
    input gates which FET; two nets of one signature are refused."""
    mod = get(cell)
    sub = read_subckt(Path(netlist), cell)
    nets: dict[str, set] = {}
    for f in sub.fets:
        d, s, g = sub.net(f["d"]), sub.net(f["s"]), sub.net(f["g"])
        for a, b in ((d, s), (s, d)):
            if a not in sub.ports:
                nets.setdefault(a, set()).add((f["type"], _label(mod, sub, g), _label(mod, sub, b)))
    out = {tuple(sorted(sig)): net for net, sig in nets.items()}
    assert len(out) == len(nets), f"{netlist}: two inner nets of one signature: {nets}"
    return out


def inner_volts(root: Path, name: str, cell: str, netlist: Path) -> dict[tuple, list[float]]:
    """F's inner nets (by signature) at every tick boundary of a run."""
    side, (plot,) = waves(root, name)
    tick = side["plots"][0]["tick_s"]
    n = side["plots"][0]["cycles"] * sequence.TICKS
    return {sig: [float(v) for v in lv.at_boundaries(plot["time"], plot[f"v(xf.{net.lower()})"], tick, n)]
            for sig, net in inner_nets(cell, netlist).items()}


def inner_mismatches(got: dict, ref: dict, vdd: float, cycles: int) -> list[dict]:
    """F's inner nets of a run against the schematic's under the same stimulus, at
    MODEL_READ: where the schematic's net is at full swing (levels.matches '0'
    or '1'), the run's must be at the same full swing. A net of the schematic the run
    lacks (or the other way) is a mismatch of its own."""
    out = [{"net": sig, "missing": True} for sig in sorted(set(ref) ^ set(got))]
    for sig in sorted(set(ref) & set(got)):
        for k in model_boundaries(cycles):
            want = next((w for w in "01" if lv.matches(ref[sig][k], vdd, w)), None)
            if want and not lv.matches(got[sig][k], vdd, want):
                out.append({"net": sig, "boundary": k, "want": want, "v": got[sig][k],
                            "ref_v": ref[sig][k]})
    return out


# The energy sweep ----------------------------------------------------------------

@functools.cache
def sweep(root: Path, cell: str = CELL) -> tuple[str, dict]:
    """`lasplit sim CELL` over the spec's energy sweep at tt, reference load: (stdout, sidecar).

    Shared by the energy gate and the datasheet check (one xdist group, one run a cell)."""
    from conftest import run_lasplit
    ramps = ",".join(f"{r:g}n" for r in spec()["waveform"]["energy_sweep_ns"])
    proc = run_lasplit("sim", cell, "--corner", "tt", "--ramps", ramps,
                       "--load", spec()["waveform"]["reference_load_ff"],
                       "--out", root / "waves", "--build", root / "build")
    # exit 1: a ramp missed its levels (both cells at 2 ns, said on their datasheets) or
    # the fit is not met; the status must be the one its own sidecar calls for
    assert proc.returncode in (0, 1), proc.stderr
    side = json.loads((root / "waves" / f"{cell}_tt.json").read_text())
    from lasplit.cli import sim_verdict
    assert proc.returncode == sim_verdict(side["results"])[0], proc.stdout
    return proc.stdout, side


@functools.cache
def audits(root: Path, cell: str) -> Path:
    """The audit runs of a cell at every corner of device_study, and for each device of
    device_study.DEVICES the same runs from a copy of the extracted netlist that the
    device's patch (a deliberate test bug) has cut it from: the waves device_study.study
    reads (root/waves), the good cell's `make sim`'s audit runs. Read by test_optional,
    test_datasheet and (the good cell at tt and ss) test_rules, each session made once
    per test run (simulate())."""
    from concurrent.futures import ThreadPoolExecutor

    import device_study as ds
    from lasplit.signoff.extract import netlist
    whole = Path(netlist(cell, NETLIST, root / "build"))      # extract once, before the runs
    jobs = [(corner, None, NETLIST) for corner in ds.CORNERS]
    for dev in ds.of(cell):
        cut = ds.cut_copy(dev, whole, root / "patched" / f"{cell}_without_{dev.device}.spice")
        jobs += [(corner, dev.device, cut) for corner in ds.CORNERS]

    def one(job):
        corner, device, net = job
        simulate(cell, corner, ds.RAMPS_NS, root / "waves", netlist=net, build_dir=root / "build",
                 name=ds.stem(cell, corner, device))
    with ThreadPoolExecutor(3) as pool:
        list(pool.map(one, jobs))
    return root / "waves"
