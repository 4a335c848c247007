"""Sign-off of a built cell: every gate once, one line each, a short report.

The hd template contract (rails and wells by role, nothing but template bands at
the edge); DRC (Magic drc(full) and the kit's KLayout deck) on the cell between
kit tap cells, in an abutment array with kit inv_1 on each side, and in a mixed
array where every registered cell abuts the others and their kit counterparts, both
ways (KLayout's deck on the three in one KLayout process, lasplit.signoff.drc.klayout_drc_each;
the mixed array once for every cell of one command);
LVS against the hand schematic, and of the row kit tap | cell | kit tap (which
rail is which, by what the taps tie it to; the schematic's port order, the cell being
an instance by position in the cell description's port order, its signal ports ports of the
row); the LEF against the GDS and the template (pins inside their shapes, rails on
their bands, SIZE holding the rest, every drawn shape under an OBS, equal to the LEF
regenerated from it); pin access (OpenROAD's detailed router reaches every input and
output pin from the LEF, lasplit.signoff.access); XOR against every kit cell.
"""
from __future__ import annotations

import hashlib
from pathlib import Path

from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.layout import conform, testbeds
from lasplit.signoff import access, drc, lvs, xor
from lasplit.signoff.extract import cell_gds
from lasplit.util import write_atomic
from lasplit.views import lef


def signoff(cell: str, build_dir: Path, lib_dir: Path = Path("lib"), checked: dict | None = None) -> bool:
    """Every gate of `cell` (built in build_dir, its LEF in lib_dir), a line each; True when
    all pass. checked: the DRC of testbeds already run by the same command, by their bytes
    and top cell, added to as this runs (the mixed array is one testbed for every cell:
    `lasplit signoff` of several cells checks it once; its logs are under the first
    cell's signoff folder)."""
    checked = {} if checked is None else checked
    build_dir = Path(build_dir)
    gds = cell_gds(cell, build_dir)
    lef_path = Path(lib_dir) / f"{cell}.lef"
    if not lef_path.is_file():
        raise LasplitError(f"LEF missing: {lef_path} (run lasplit build {cell} --lib {lib_dir})")
    work = build_dir / cell / "signoff"
    work.mkdir(parents=True, exist_ok=True)
    lines: list[str] = []
    ok = True

    def gate(name: str, passed: bool, detail: str) -> None:
        nonlocal ok
        ok &= passed
        lines.append(f"{cell}: {name:<22} {'PASS' if passed else 'FAIL'}  {detail}")
        print(lines[-1], flush=True)

    problems = conform.problems(gds, cell)
    gate("template", not problems, "; ".join(problems) or "hd template contract kept")
    ours = [(c, gds if c == cell else cell_gds(c, build_dir)) for c in names()]
    kits = list(dict.fromkeys(get(c).kit for c in names()))
    benches = (("taps", lambda out: testbeds.tap_sandwich(gds, cell, out)),
               ("array", lambda out: testbeds.array(gds, cell, out)),
               ("mixed", lambda out: testbeds.mixed(ours, kits, out)))
    made = {name: make(work / f"{name}.gds") for name, make in benches}
    key = {name: (hashlib.sha256(tb.read_bytes()).hexdigest(), top) for name, (tb, top) in made.items()}
    todo = [name for name in made if key[name] not in checked]
    klayout = drc.klayout_drc_each([(made[n][0], work / f"klayout_{n}", made[n][1]) for n in todo])
    for name, k in zip(todo, klayout):
        if isinstance(k, LasplitError):
            raise k
        tb, top = made[name]
        checked[key[name]] = {"magic": drc.magic_drc(tb, top, work / f"magic_{name}"), "klayout": k}
    for bench_name in made:
        m, k = checked[key[bench_name]]["magic"], checked[key[bench_name]]["klayout"]
        gate(f"drc magic {bench_name}", m.clean, f"{m.count} errors {sorted(m.rules())}")
        gate(f"drc klayout {bench_name}", k.clean, f"{k.count} errors {sorted(k.rules())}")
    r = lvs.lvs_cell(cell, build_dir)
    gate("lvs netgen", r.ok, "unique match" if r.ok else "; ".join(r.reasons))
    r = lvs.lvs_row(cell, build_dir)
    gate("lvs row", r.ok, "unique match between kit taps, the cell by position"
         if r.ok else "; ".join(r.reasons))
    try:
        problems = lef.check(lef_path, gds)
        if lef_path.read_text() != lef.text(gds, cell):
            problems.append(f"{lef_path} differs from the LEF regenerated from the GDS")
    except LasplitError as exc:           # a GDS the LEF cannot be made from
        problems = [str(exc)]
    gate("lef", not problems, "; ".join(problems)
         or "pins inside their shapes, rails on their bands, OBS cover the GDS; equal to the regenerated LEF")
    pa = access.pin_access(lef_path, cell, work / "access")
    gate("pin access", pa.ok, pa.summary())
    equal = xor.equal_kit_cells(gds, cell)
    gate("xor kit", not equal, ", ".join(f"{c} {o}" for c, o in equal) or "no kit cell equal")
    write_atomic(work / "signoff.txt", "\n".join(lines) + "\n")
    return ok
