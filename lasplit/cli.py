"""The `lasplit` command: cells, build, signoff, sim, rules, lib, datasheet.

Every problem the user can fix ends in one line, 'lasplit: error: ...', and exit 2;
a rule audit that finds events exits 1. Views are written whole or not at all.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.sim import pool
from lasplit.spec import corner, parse_ramps, spec

GRIDS = ("hd",)


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2, like every other refusal
        raise LasplitError(message)


def _parser() -> argparse.ArgumentParser:
    p = _Parser(prog="lasplit", description=__doc__.splitlines()[0])
    p.add_argument("--kit", default=None, help="process kit (sky130A only)")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)

    c = sub.add_parser("cells", help="the registered cells, one a line (the Makefile's list)")
    c.add_argument("--optional", metavar="CELL", default=None,
                   help="list the optional devices of CELL's schematic instead")

    b = sub.add_parser("build", help="layout (GDS), schematic (CDL) and LEF of cells")
    b.add_argument("cells", nargs="+")
    b.add_argument("--grid", default="hd")
    b.add_argument("--out", default="build", type=Path, help="folder for GDS and CDL")
    b.add_argument("--lib", default="lib", type=Path, help="folder for the LEF")

    s = sub.add_parser("signoff", help="template, DRC (Magic, KLayout), LVS, LEF, pin access and XOR "
                                                "gates of built cells")
    s.add_argument("cells", nargs="+")
    s.add_argument("--out", default="build", type=Path)
    s.add_argument("--lib", default="lib", type=Path, help="folder of the LEF to check")

    m = sub.add_parser("sim", help="SCRL bench on the extracted cell: levels, energy, fit")
    m.add_argument("cell")
    m.add_argument("--corner", default="tt", help="corner, or a comma list run one after another")
    m.add_argument("--ramps", default=",".join(f"{r:g}n" for r in spec()["waveform"]["ramps_ns"]))
    m.add_argument("--load", type=float, default=spec()["waveform"]["reference_load_ff"], help="fF")
    m.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted")
    m.add_argument("--without", default=None, metavar="DEVICE",
                   help="leave out an optional device of the cell's schematic (e.g. XMPH of "
                        "scrl_nand2_1): what it buys")
    m.add_argument("--tag", default=None, help="waves OUT/CELL_CORNER_TAG.raw/.json instead of "
                                               "OUT/CELL_CORNER.raw/.json")
    m.add_argument("--out", default="waves", type=Path)
    m.add_argument("--build", default="build", type=Path)

    r = sub.add_parser("rules", help="adiabatic audit of a transient: sparks, squelches, fights")
    r.add_argument("raw", type=Path)
    r.add_argument("--json", type=Path, default=None, help="also write the events as JSON")

    lb = sub.add_parser("lib", help="characterize and write the Liberty of corners, in one pool")
    lb.add_argument("--corner", action="append", default=None,
                    help=f"corner ({', '.join(spec()['corners'])}), repeated or a comma list "
                         "(default: tt)")
    lb.add_argument("--cells", nargs="*", default=None, help="cells (default: every cell)")
    lb.add_argument("--out", default="lib", type=Path,
                    help="folder of the Liberty files and the Verilog models (default: lib)")
    lb.add_argument("--build", default="build", type=Path,
                    help="folder of the cells' builds and the run folders (default: build)")
    lb.add_argument("--jobs", type=int, default=None,
                    help=f"ngspice runs at once on this machine, one core each "
                         f"(default: the cores this process may use, {pool.cores()} here)")
    lb.add_argument("--scheduler", default=None, metavar="ADDRESS",
                    help="a Dask distributed scheduler (tcp://HOST:8786) whose workers run "
                         "the pieces instead of a local pool; --jobs is then unused "
                         "(default: none, the local pool)")

    d = sub.add_parser("datasheet", help="one page of figures per cell, from the views and the energy sweep")
    d.add_argument("cells", nargs="+")
    d.add_argument("--waves", default="waves", type=Path, help="folder of the tt energy sweep")
    d.add_argument("--lib", default="lib", type=Path, help="folder of the LEF and Liberty")
    d.add_argument("--out", default="datasheets", type=Path)
    return p


def _cells(names):
    from lasplit.cells import get
    for n in names:
        get(n)
    return list(names)


def run(argv: list[str]) -> int:
    args = _parser().parse_args(argv)
    tech.kit(args.kit)
    if args.cmd == "cells":
        from lasplit.cells import get, names
        listed = list(get(args.optional).optional) if args.optional else names()
        if listed:
            print("\n".join(listed))
        return 0
    if args.cmd == "build":
        if args.grid not in GRIDS:
            raise LasplitError(f"unknown grid '{args.grid}': lasplit cells are drawn on {', '.join(GRIDS)}")
        from lasplit.layout.build import build
        for c in _cells(args.cells):
            for kind, path in build(c, args.out, args.lib).items():
                print(f"{c}: {kind} {path}")
        return 0
    if args.cmd == "signoff":
        from lasplit.signoff.run import signoff
        ok = True
        for c in _cells(args.cells):
            ok &= signoff(c, args.out, args.lib)
        return 0 if ok else 1
    if args.cmd == "sim":
        _cells([args.cell])
        corners = [c.strip() for c in args.corner.split(",")]
        for c in corners:
            corner(c)
        ramps = parse_ramps(args.ramps)
        if args.tag is not None and not args.tag.replace("_", "").isalnum():
            raise LasplitError(f"--tag '{args.tag}': letters, digits and _ only")
        from lasplit.sim.bench import sim
        for c in corners:
            sim(args.cell, c, ramps, args.out, load_ff=args.load, netlist=args.netlist,
                build_dir=args.build, drop=args.without, tag=args.tag)
        return 0
    if args.cmd == "rules":
        from lasplit.sim.rules import main as rules_main
        return rules_main(args.raw, args.json)
    if args.cmd == "lib":
        given = [c.strip() for a in args.corner or ["tt"] for c in a.split(",")]
        corners = list(dict.fromkeys(given))          # in the order given, once each
        for c in corners:
            corner(c)
        from lasplit.cells import names
        cells = _cells(args.cells or names())
        from lasplit.views.liberty import write_corners
        with pool.executor(args.jobs, args.scheduler) as ex:
            paths, data = write_corners(corners, cells, args.out, args.build, ex)
        for d in data:
            print(f"time {d.cell} {d.corner}: {d.runs} runs, {d.seconds:.1f} s wall, "
                  f"{d.cpu_seconds:.1f} s CPU")
        for path in paths:
            print(f"{'liberty' if path.suffix == '.lib' else 'verilog'} {path}")
        return 0
    if args.cmd == "datasheet":
        from lasplit.views.datasheet import write
        for c in _cells(args.cells):
            print(f"datasheet {write(c, args.waves, args.lib, args.out)}")
        return 0
    raise LasplitError(f"unknown command {args.cmd}")


def main(argv: list[str] | None = None) -> int:
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except LasplitError as exc:
        print(f"lasplit: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("lasplit: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    raise SystemExit(main())
