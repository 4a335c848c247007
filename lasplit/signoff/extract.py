"""Magic extraction: LVS netlists, parasitic netlists, and simulation netlists of cells.

Magic exits 0 when it extracts nothing (a missing cell is created empty, and
`extract do local` makes ext2spice -p write nothing): every run here deletes the
old output first, checks that the script reached its end, and reads the netlist
it wrote.
"""
from __future__ import annotations

import contextlib
import fcntl
import re
import time
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.util import run_tool, write_atomic

TCL = Path(__file__).resolve().parent / "tcl"
KINDS = ("schematic", "extracted")


def _magic(script: str, gds: Path, top: str, workdir: Path, out: Path, **vars) -> str:
    """Run tcl/`script` in Magic (batch, kit rc file) with its variables; return the log."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise LasplitError(f"extraction: GDS missing: {gds}")
    workdir = Path(workdir).resolve()
    extdir = workdir / "ext"
    extdir.mkdir(parents=True, exist_ok=True)
    for old in [*extdir.glob("*.ext"), out, workdir / f"{top}.nodes", workdir / f"{top}.sim"]:
        old.unlink(missing_ok=True)
    values = {"gds": gds, "top": top, "extdir": extdir, "out": out, **vars}
    head = "".join(f"set {k} {{{v}}}\n" for k, v in values.items())
    name = script.removesuffix(".tcl")
    write_atomic(workdir / f"{name}.run.tcl", head + f"source {{{TCL / script}}}\n")
    proc = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()),
                     f"{name}.run.tcl"], cwd=workdir, log=workdir / f"{name}.log", stdin="")
    log = proc.stdout
    err = re.search(r"LASPLIT-ERROR: (.*)", log)
    if err:
        raise LasplitError(f"extraction of {top}: {err.group(1)}")
    if "LASPLIT-DONE" not in log or proc.returncode != 0:
        raise LasplitError(f"extraction of {top} from {gds.name} did not finish "
                           f"(exit {proc.returncode}; see {workdir / (name + '.log')})")
    if not out.is_file() or not re.search(rf"^\.subckt\s+{re.escape(top)}\b", out.read_text(), re.M):
        raise LasplitError(f"extraction of {top}: Magic wrote no netlist for it ({out})")
    return log


def lvs_netlist(gds: str | Path, top: str, workdir: str | Path) -> Path:
    """Extract `top` from `gds` for LVS (devices and connectivity, hierarchy kept)."""
    workdir = Path(workdir).resolve()
    out = workdir / f"{top}.lvs.spice"
    _magic("extract_lvs.tcl", gds, top, workdir, out)
    return out


_CAP = re.compile(r"^C\S*\s")


def canonical_caps(text: str) -> str:
    """The capacitors in one order, named C0.. in it (Magic writes them from its table
    starting anywhere, run to run; ngspice's sums follow the deck's order, so the
    energies moved in their 4th digit from one extraction to the next)."""
    lines = text.splitlines()
    at = [i for i, l in enumerate(lines) if _CAP.match(l)]
    caps = sorted(sorted(lines[i].split()[1:3]) + lines[i].split()[3:] for i in at)
    for n, (i, w) in enumerate(zip(at, caps)):
        lines[i] = " ".join([f"C{n}", *w])
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def parasitic_netlist(gds: str | Path, top: str, workdir: str | Path,
                      resistance: bool = True) -> Path:
    """Extract `top` flat with substrate and coupling capacitance (cthresh 0), and R.

    Capacitors always come from the capacitance extraction. With `resistance`,
    devices and resistors come from extresist, and the capacitors are put on the
    net names the resistor networks keep: extresist's own node capacitance is
    each net's coupling capacitance lumped to ground again (Magic 8.3 adds it on
    top of the coupling capacitors), so it is not used. If the resistance run
    fails, the netlist is capacitance only and its first lines say why.
    """
    workdir = Path(workdir).resolve()
    out = workdir / f"{top}.pex.spice"
    t0 = time.monotonic()
    _magic("extract_pex.tcl", gds, top, workdir, out, resistance=0)
    ctext = out.read_text()
    note = "* lasplit: Magic extraction, capacitance (substrate and coupling, cthresh 0)"
    text = ctext
    if resistance:
        rout = workdir / f"{top}.pex_r.spice"
        try:
            _magic("extract_pex.tcl", gds, top, workdir, rout, resistance=1)
            text = _merge_rc(rout.read_text(), ctext, workdir / "ext" / f"{top}.res.ext")
            note += " and resistance (extresist tolerance 10, rthresh 0; C on the net names)"
        except LasplitError as exc:
            note += f"; resistance FAILED ({exc}): capacitance only"
    else:
        note += "; no resistance"
    note += f"\n* lasplit: extracted in {time.monotonic() - t0:.2f} s from {Path(gds).resolve()}\n"
    return write_atomic(out, note + canonical_caps(text))


def _merge_rc(rtext: str, ctext: str, res_ext: Path) -> str:
    """The extresist netlist with its capacitors replaced by those of the C-only netlist.

    A net keeps its name when extresist leaves a subnode under it; a net it
    killed (an unlabelled inner net, say) takes its capacitors on the subnode
    that extresist gives the most capacitance (most of its geometry).
    """
    rlines = [l for l in _lines(rtext) if not re.match(r"^C\S*\s", l)]
    if not any(re.match(r"^R\S*\s", l) for l in rlines):
        raise LasplitError("extresist wrote no resistor")
    nodes = set()
    for l in rlines:
        w = l.split()
        if w and w[0][0] in "XxRr":
            nodes.update(x for x in w[1:] if "=" not in x)
        elif w and w[0].lower() == ".subckt":
            nodes.update(w[2:])
    ndev = [sum(1 for l in _lines(t) if l.startswith("X")) for t in (rtext, ctext)]
    if ndev[0] != ndev[1]:
        raise LasplitError(f"extresist netlist has {ndev[0]} devices, the C netlist {ndev[1]}")
    weight: dict[str, float] = {}
    if res_ext.is_file():
        for m in re.finditer(r'^rnode\s+"([^"]+)"\s+\S+\s+(\S+)', res_ext.read_text(), re.M):
            weight[m.group(1)] = weight.get(m.group(1), 0.0) + float(m.group(2))
    rename = {}
    caps = [l for l in _lines(ctext) if re.match(r"^C\S*\s", l)]
    for net in sorted({n for l in caps for n in l.split()[1:3]} - nodes):
        stem = net.rstrip("#!") + "."
        subs = sorted((n for n in nodes if n.startswith(stem)), key=lambda n: (-weight.get(n, 0.0), n))
        if not subs:
            raise LasplitError(f"extresist left no node of net {net}")
        rename[net] = subs[0]
    out = []
    for l in caps:
        w = l.split()
        w[1], w[2] = rename.get(w[1], w[1]), rename.get(w[2], w[2])
        out.append(" ".join(w))
    end = max(i for i, l in enumerate(rlines) if l.lower().startswith(".ends"))
    return "\n".join(rlines[:end] + out + rlines[end:]) + "\n"


# --- netlists for simulation -------------------------------------------------

def _lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def with_ports(text: str, top: str, ports: list[str], what: str) -> str:
    """`text` with the .subckt line of `top` listing exactly `ports`, in that order."""
    lines = _lines(text)
    pat = re.compile(rf"^\.subckt\s+{re.escape(top)}(\s|$)", re.I)
    idx = [i for i, l in enumerate(lines) if pat.match(l)]
    if len(idx) != 1:
        raise LasplitError(f"{what}: expected one .subckt {top}, found {len(idx)}")
    words = lines[idx[0]].split()
    have = [w for w in words[2:] if "=" not in w]
    params = [w for w in words[2:] if "=" in w]
    missing, extra = sorted(set(ports) - set(have)), sorted(set(have) - set(ports))
    if missing or extra:
        raise LasplitError(f"{what}: ports of {top} differ from the schematic's "
                           f"(missing {missing or 'none'}, extra {extra or 'none'})")
    lines[idx[0]] = " ".join([words[0], top, *ports, *params])
    return "\n".join(lines) + "\n"


@contextlib.contextmanager
def _locked(folder: Path):
    """Hold folder/.lock: runs that share a build folder (two `lasplit sim`, the corners of
    `lasplit lib`, test workers) extract once, the others wait and read the result."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def cell_gds(cell: str, build_dir: str | Path) -> Path:
    """build_dir/CELL/CELL.gds, built with lasplit.layout.build when it is missing."""
    from lasplit.cells import get
    get(cell)
    build_dir = Path(build_dir).resolve()
    gds = build_dir / cell / f"{cell}.gds"
    if not gds.is_file():
        from lasplit.layout.build import build
        views = build(cell, build_dir, build_dir / "lib")
        gds = Path(views["gds"]).resolve()
        if not gds.is_file():
            raise LasplitError(f"build of {cell} wrote no GDS ({gds})")
    return gds


def netlist(cell: str, kind: str, build_dir: str | Path) -> Path:
    """A SPICE file of `cell` ready to .include in ngspice, ports in schematic order.

    kind "schematic": the hand CDL; kind "extracted": the layout extracted with
    parasitics (cached in build_dir/CELL/extract/, redone when the GDS is newer).
    """
    from lasplit.cells import get, schematic
    mod = get(cell)
    if kind not in KINDS:
        raise LasplitError(f"unknown netlist kind '{kind}': use {' or '.join(KINDS)}")
    build_dir = Path(build_dir).resolve()
    if kind == "schematic":
        src = schematic(cell)
        out = build_dir / cell / "netlist" / f"{cell}.schematic.spice"
        text = f"* {cell} from the hand schematic {src}\n" + src.read_text()
        return write_atomic(out, with_ports(text, cell, list(mod.ports), f"schematic {src}"))
    work = build_dir / cell / "extract"
    with _locked(work):
        gds = cell_gds(cell, build_dir)
        out = work / f"{cell}.spice"
        if out.is_file() and out.stat().st_mtime >= gds.stat().st_mtime:
            return out
        pex = parasitic_netlist(gds, cell, work)
        return write_atomic(out, with_ports(pex.read_text(), cell, list(mod.ports), f"extracted {pex}"))


def kit_ports(name: str) -> list[str]:
    """Ports of a kit cell in the order of the kit SPICE."""
    for line in _lines(tech.ref_file("spice", "spice").read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise LasplitError(f"kit cell '{name}' not found in the kit SPICE")


def kit_subckt(name: str) -> str:
    """The .subckt ... .ends text of a kit cell, from the kit SPICE."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*",
                  tech.ref_file("spice", "spice").read_text(), re.M | re.S | re.I)
    if not m:
        raise LasplitError(f"kit cell '{name}' not found in the kit SPICE")
    return m.group(0) + "\n"


def kit_cell_netlist(name: str, build_dir: str | Path) -> Path:
    """The kit cell extracted with capacitance from the kit GDS, ports as in the kit SPICE."""
    import gdstk
    ports = kit_ports(name)
    work = Path(build_dir).resolve() / "kit" / name
    out = work / f"{name}.spice"
    src = tech.ref_file("gds", "gds")
    with _locked(work):
        if out.is_file() and out.stat().st_mtime >= src.stat().st_mtime:
            return out
        lib = gdstk.read_gds(str(src))
        cells = {c.name: c for c in lib.cells}
        if name not in cells:
            raise LasplitError(f"kit cell '{name}' not found in {src}")
        one = gdstk.Library(name=lib.name, unit=lib.unit, precision=lib.precision)
        one.add(cells[name], *cells[name].dependencies(True))
        gds = work / f"{name}.gds"
        one.write_gds(str(gds))
        pex = parasitic_netlist(gds, name, work, resistance=False)
        return write_atomic(out, with_ports(pex.read_text(), name, ports, f"extracted kit {name}"))
