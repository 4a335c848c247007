"""ngspice runs: one run folder each, one thread, models loaded once per session (the
kit's, cut to the devices the decks use: lasplit.sim.models).

ngspice exits 0 after an aborted transient or a failed .measure: `run` reads the
log and refuses both, so no number from a broken run is ever used.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from lasplit.errors import LasplitError
from lasplit.sim import models
from lasplit.spec import corner, spec
from lasplit.util import run_tool, write_atomic

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset skywaterpdk\n"

# Tight tolerances: loose ones overstate ramped-charging energy (README, Conventions:
# the solver settings, with what was measured). maxstep is set per run from the ramp time.
# gmin is the spec's [sim] gmin_s: ngspice's default (1e-12 S across every junction)
# is a convergence aid that would be counted as energy and leakage.
GMIN = float(spec()["sim"]["gmin_s"])
OPTIONS = (f".options reltol=1e-6 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear "
           f"gmin={GMIN:g}")
_GMIN_OPT = re.compile(r"^\s*\.options?\b[^\n]*\bgmin\s*=\s*([^\s]+)", re.I | re.M)
_MODELS = re.compile(r"^\s*\.lib\s+\S*sky130", re.I | re.M)

# Any of these on a line (not a comment or a Note) refuses the run. "error" is a word
# (ngspice writes "Error:", "ERROR:", "Error during 'write':", "Error on line ...");
# "is not available" is checkvalid's warning for a vector that a let, print or write
# asked for and that does not exist; "solution failed" a transient that stopped.
_ABORT = re.compile(r"(timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"\berror\b|fatal|unknown subckt|could not find|no such vector|"
                    r"unable to find definition|too few nodes|cannot open|can't open|"
                    r"doanalyses: tran|is not available|solution failed)", re.I)
# An operating point ngspice did not find by Newton, gmin or source stepping: it falls back
# to a pseudo-transient ("source stepping failed", then "Transient op started") without a
# word more and leaves nodes that only leakage holds tens of mV off (scrl_inv_1 at tt from
# rest: Y 0.849 V for 0.900 V, 2 ns setups 5 % off). A failed gmin stepping that source
# stepping then mends is a true operating point.
_OP_FAILED = re.compile(r"(source stepping failed|transient op started)", re.I)
# A measure line: "failed", out of its interval, or a NaN (an empty or reversed
# from/to window prints "from= nan" beside a value of 0).
_FAILED = re.compile(r"(\bfailed\b|out of interval|not found|\bnan\b)", re.I)
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


def header(corner_name: str, extra_includes: list[str | Path] = ()) -> str:
    """Title, models at the corner's process (models.library: the kit's section of that
    name, cut to tech.MODEL_DEVICES), temperature, tolerances, includes."""
    c = corner(corner_name)
    lines = [f"* lasplit deck, corner {corner_name}",
             f".lib {models.library(c['process'])} {c['process']}",
             f".temp {c['temp_c']}",
             OPTIONS]
    lines += [f".include {p}" for p in extra_includes]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    log: str
    measures: dict[str, float] = field(default_factory=dict)
    folder: Path | None = None


def run(deck: str, folder: str | Path, name: str = "run", op_fallback: bool = False) -> Result:
    """Run `deck` (with its .control block ending in quit) in `folder`, batch mode.

    The cut model file the deck loads is made first where it is missing (models.ensure:
    a worker of another machine). Every run is checked: an abort, an error or a failed
    measure raises a LasplitError naming the run and the first offending line; so does
    an operating point found by ngspice's fallback, unless op_fallback (a run that reads
    nothing of its start: the cycle runs, whose first periods are not read).
    """
    check_gmin(deck, name)
    models.ensure(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_atomic(folder / ".spiceinit", SPICEINIT)
    cir = write_atomic(folder / f"{name}.cir", deck)
    proc = run_tool(["ngspice", "-b", cir.name], cwd=folder, log=folder / f"{name}.log")
    check(proc.stdout, f"{folder / name}.cir", op_fallback)
    if proc.returncode != 0:
        raise LasplitError(f"ngspice exited {proc.returncode} on {cir} (see {name}.log)")
    return Result(proc.stdout, measures(proc.stdout), folder)


def check_gmin(deck: str, what: str) -> None:
    """A deck that loads the kit's models sets the spec's gmin, once (LasplitError if not)."""
    if not _MODELS.search(deck):
        return
    found = _GMIN_OPT.findall(deck)
    try:
        values = [float(v) for v in found]
    except ValueError:
        values = []
    if len(found) != 1 or len(values) != 1 or values[0] != GMIN:
        raise LasplitError(f"ngspice deck {what}: loads the kit's models but sets gmin "
                           f"{', '.join(found) or 'not at all'}; the spec's [sim] gmin_s is "
                           f"{GMIN:g} (use ngspice.header)")


def check(log: str, what: str, op_fallback: bool = False) -> None:
    """Refuse a log that shows an abort, an error, a failed measure or (unless op_fallback)
    an operating point found by the fallback (LasplitError)."""
    fallback = None
    for line in log.splitlines():
        low = line.strip()
        if not op_fallback and fallback is None and _OP_FAILED.search(low):
            fallback = low
        if _FAILED.search(low) and ("meas" in low.lower() or "=" in low):
            raise LasplitError(f"ngspice run {what}: a measure failed: {low}")
        if _ABORT.search(low) and not low.startswith(("*", "Note:")):
            raise LasplitError(f"ngspice run {what} aborted: {low}")
    if fallback:
        raise LasplitError(f"ngspice run {what}: the operating point did not converge: {fallback}")


def measures(log: str) -> dict[str, float]:
    """name = value lines printed by meas/print (the last value of a name wins)."""
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log)}
