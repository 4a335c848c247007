"""DRC of any GDS with Magic (drc(full)) and with the kit's KLayout deck.

Both tools exit 0 with violations, so each result is parsed from what the tool
wrote: Magic's own count line (missing, or drc(full) not set -> LasplitError),
KLayout's report database (missing, of another top cell, or without the rules of
its FEOL, BEOL and OFFGRID sections -> LasplitError: the deck checked nothing).
Generic: any GDS, any top cell. Several layouts can share one KLayout process
(klayout_drc_each: the deck run on each as a run of its own would, its own report):
KLayout's start costs about as much as the deck on a cell's testbed. KLayout runs
the deck on one thread (its `thr`), as every tool here runs, and without the deck's
statistics of each operation's result in its log (the deck's verbose: no check
reads them).
"""
from __future__ import annotations

import re
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.util import run_tool

TCL = Path(__file__).resolve().parent / "tcl"
EACH = Path(__file__).resolve().parent / "klayout" / "drc_each.rb"
# one rule of each section of the kit deck: its category is in every report of a
# run that checked that section (categories are listed even when they hold no item)
DECK_SECTIONS = {"feol": "poly.1a", "beol": "m1.1", "offgrid": "poly_OFFGRID"}


@dataclass
class DrcResult:
    """count: the tool's error count; items: (rule, box or text) of each error."""
    tool: str
    top: str
    count: int
    items: list = field(default_factory=list)
    log: Path | None = None

    @property
    def clean(self) -> bool:
        return self.count == 0 and not self.items

    def rules(self) -> set:
        return {r for r, _ in self.items}


def _gds(gds: Path) -> Path:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise LasplitError(f"GDS missing: {gds}")
    return gds


def magic_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """Magic drc(full) of top in gds; count from `drc list count total`."""
    gds = _gds(gds)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / f"magic_drc_{top}.log"
    proc = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()),
                     str(TCL / "drc.tcl")], cwd=workdir, log=log,
                    env={"LASPLIT_GDS": str(gds), "LASPLIT_TOP": top})
    out = proc.stdout
    if "LASPLIT_DRC_NOTOP" in out:
        raise LasplitError(f"{gds} holds no cell '{top}' (Magic)")
    style = re.search(r"^LASPLIT_DRC_STYLE (.*)$", out, re.M)
    if style:
        raise LasplitError(f"Magic DRC of {top}: style drc(full) not set, Magic kept {style.group(1)} (see {log})")
    m = re.search(r"^LASPLIT_DRC_COUNT (\d+)\s*$", out, re.M)
    if not m or "LASPLIT_DRC_END" not in out:
        raise LasplitError(f"Magic DRC of {top} gave no count (see {log})")
    items = []
    for line in out.splitlines():
        mi = re.match(r"^LASPLIT_DRC_ITEM \{(.*)\} (\S+) (\S+) (\S+) (\S+)$", line)
        if mi:
            items.append((mi.group(1), tuple(float(v) for v in mi.groups()[1:])))
    return DrcResult("magic", top, int(m.group(1)), items, log)


def klayout_drc(gds: Path, workdir: Path, top: str | None = None) -> DrcResult:
    """The kit's sky130A_mr.drc (feol, beol, offgrid) on gds; count = items of the report."""
    got = klayout_drc_each([(gds, workdir, top)])[0]
    if isinstance(got, LasplitError):
        raise got
    return got


def klayout_drc_each(jobs: list[tuple[Path, Path, str | None]]) -> list[DrcResult | LasplitError]:
    """The kit's deck (feol, beol, offgrid) on each (gds, workdir, top) of jobs, in one
    KLayout process: each job as klayout_drc alone would run it (the deck's own
    variables, its report workdir/klayout_drc_TOP.lyrdb, its part of KLayout's output in
    workdir/klayout_drc_TOP.log). Returns, in the order of jobs, each job's DrcResult or
    the LasplitError that refuses it (a missing GDS, a path with a tab or a line break,
    the report of an earlier job, no report, a deck that raised, KLayout ended before the
    job finished, a report that checked nothing)."""
    out: list[DrcResult | LasplitError | None] = [None] * len(jobs)
    runs = []
    for n, (gds, workdir, top) in enumerate(jobs):
        try:
            gds = _gds(gds)
        except LasplitError as exc:
            out[n] = exc
            continue
        workdir = Path(workdir).resolve()
        name = top or gds.stem
        report = workdir / f"klayout_drc_{name}.lyrdb"
        if re.search(r"[\t\n\r]", f"{gds}{report}"):
            out[n] = LasplitError(f"KLayout DRC: a tab or line break in {gds} or {report}")
            continue
        if any(r[2] == report for r in runs):
            out[n] = LasplitError(f"KLayout DRC: two jobs would write one report {report}")
            continue
        workdir.mkdir(parents=True, exist_ok=True)
        report.unlink(missing_ok=True)
        runs.append((n, gds, report, workdir / f"klayout_drc_{name}.log", name, top))
    if not runs:
        return out
    cwd = runs[0][3].parent
    with tempfile.TemporaryDirectory(prefix="lasplit-klayout-") as tmp:
        listing = Path(tmp) / "jobs"
        listing.write_text("".join(f"{g}\t{r}\t{t or ''}\n" for _, g, r, _, _, t in runs))
        args = ["klayout", "-b", "-r", str(EACH), "-rd", f"deck={tech.klayout_drc_deck()}",
                "-rd", f"jobs={listing}", *(a for s in DECK_SECTIONS for a in ("-rd", f"{s}=1")),
                "-rd", "thr=1"]
        proc = run_tool(args, cwd=cwd)
    parts = _job_parts(proc.stdout)
    for k, (n, gds, report, log, name, top) in enumerate(runs):
        text = parts.get(k, "")
        log.write_text(text if k in parts else proc.stdout)
        failed = re.search(r"^LASPLIT_KLAYOUT_FAILED \d+ (.*)$", text, re.M)
        if failed:
            out[n] = LasplitError(f"KLayout DRC of {name} failed on {gds}: {failed.group(1)} (see {log})")
        elif not re.search(rf"^LASPLIT_KLAYOUT_DONE {k}\s*$", text, re.M):
            out[n] = LasplitError(f"KLayout DRC exited {proc.returncode} before it finished {gds} (see {log})")
        elif not report.is_file():
            out[n] = LasplitError(f"KLayout DRC wrote no report {report} (see {log})")
        else:
            try:
                out[n] = _lyrdb(report, name, log, top)
            except LasplitError as exc:
                out[n] = exc
    return out


def _job_parts(stdout: str) -> dict[int, str]:
    """KLayout's output of klayout/drc_each.rb cut at its job lines: {job: its lines}."""
    parts: dict[int, list[str]] = {}
    job = None
    for line in stdout.splitlines(keepends=True):
        m = re.match(r"^LASPLIT_KLAYOUT_JOB (\d+)\s*$", line)
        if m:
            job = int(m.group(1))
        if job is not None:
            parts.setdefault(job, []).append(line)
    return {k: "".join(v) for k, v in parts.items()}


def _lyrdb(report: Path, name: str, log: Path | None = None, top: str | None = None) -> DrcResult:
    """The items of a KLayout report; refused when the deck did not check `top` in full."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise LasplitError(f"KLayout report {report} is not a report database: {exc}") from exc
    items_el = root.find("items")
    if items_el is None:
        raise LasplitError(f"KLayout report {report} has no <items>")
    checked = (root.findtext("top-cell") or "").strip()
    if top is not None and checked != top:
        raise LasplitError(f"KLayout report {report} is of cell '{checked}', not '{top}'")
    cats_el = root.find("categories")
    cats = {(c.findtext("name") or "").strip().strip("'")
            for c in ([] if cats_el is None else cats_el.iter("category"))}
    unrun = [s for s, rule in DECK_SECTIONS.items() if rule not in cats]
    if unrun:
        raise LasplitError(f"KLayout report {report} holds no rule of the deck's "
                           f"{', '.join(unrun)} section: the deck checked nothing there")
    items = []
    for it in items_el.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        vals = [v.text or "" for v in it.iter("value")]
        items.append((cat, vals[0] if vals else ""))
    return DrcResult("klayout", name, len(items), items, log)
