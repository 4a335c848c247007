"""The `lasplit` command: cells, build, signoff, sim, rules, lib, datasheet, energy.

Exit status: 0 all good; 1 a figure missed (`signoff`: a gate failed; `sim`: Y missed
its levels at some ramp, or the energy fit is not met; `rules`: the audit found
events); 2 bad input or a missing tool or kit, said in one line 'lasplit: error: ...'
naming the problem and the fix. Views are written whole or not at all. Long runs
(`lib`, `sim` over several corners) show their progress on stderr (lasplit.progress);
stdout keeps what scripts read.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.sim import pool
from lasplit.spec import corner, parse_ramps, spec

GRIDS = ("hd",)
EXIT = ("exit status: 0 all good, 1 a figure missed (see the subcommand), 2 bad input "
        "(one line 'lasplit: error: ...')")
KIT_HELP = (f"process kit: {tech.KIT_DEFAULT}, the only one lasplit knows; before or after "
            f"the subcommand (after wins) (default: $PDK, else {tech.KIT_DEFAULT})")


class _Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        kwargs.setdefault("formatter_class", argparse.RawDescriptionHelpFormatter)
        super().__init__(*args, **kwargs)
        # a value that starts with '-' and a digit ('--ramps -5n', '--load -3') is a
        # value, not an option, so our own checks say what is wrong with it (argparse
        # takes only plain negative numbers, e.g. -5, for values; Python 3.13 does this)
        self._negative_number_matcher = re.compile(r"^-\.?\d")

    def error(self, message):  # one line, exit 2, like every other refusal
        raise LasplitError(message)


def _femtofarads(text: str) -> float:
    """--load: a number of fF ('10'), its unit allowed ('10f', '10fF')."""
    num = re.sub(r"(?i)ff?$", "", text.strip())
    try:
        return float(num)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a capacitance: give fF like 10") from None


def _kit(p: argparse.ArgumentParser, default=None) -> None:
    # after the subcommand: SUPPRESS leaves the value given before it (or none) alone
    p.add_argument("--kit", default=default, metavar="KIT", help=KIT_HELP)


def _parser() -> argparse.ArgumentParser:
    p = _Parser(prog="lasplit", description=__doc__.split("\n\n")[0], epilog=EXIT)
    _kit(p)
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser, metavar="COMMAND")
    corners = ", ".join(spec()["corners"])

    def command(name: str, help: str, epilog: str = EXIT):
        c = sub.add_parser(name, help=help, description=help, epilog=epilog)
        _kit(c, argparse.SUPPRESS)
        return c

    command("cells", "the registered cells, one a line (the Makefile's list)")

    b = command("build", "layout (GDS), schematic (CDL) and LEF of cells")
    b.add_argument("cells", nargs="+", metavar="CELL", help="cells to build (lasplit cells lists them)")
    b.add_argument("--grid", default="hd", metavar="{hd}",
                   help="row template the cells are drawn on: hd, sky130_fd_sc_hd's 2.72 um "
                        "rows of 0.46 um sites, the only one (default: %(default)s)")
    b.add_argument("--out", default="build", type=Path, metavar="DIR",
                   help="folder for the GDS and CDL, DIR/CELL/CELL.gds (default: %(default)s)")
    b.add_argument("--lib", default="lib", type=Path, metavar="DIR",
                   help="folder for the LEF, DIR/CELL.lef (default: %(default)s)")

    s = command("signoff", "template, DRC (Magic, KLayout), LVS, LEF, pin access and XOR gates "
                           "of built cells",
                "exit status: 0 every gate passed, 1 a gate failed, 2 bad input")
    s.add_argument("cells", nargs="+", metavar="CELL", help="cells to sign off, built first "
                                                           "(lasplit build)")
    s.add_argument("--out", default="build", type=Path, metavar="DIR",
                   help="folder of the builds (lasplit build --out) where the gates run "
                        "(default: %(default)s)")
    s.add_argument("--lib", default="lib", type=Path, metavar="DIR",
                   help="folder of the LEF to check (default: %(default)s)")

    ramps = ",".join(f"{r:g}n" for r in spec()["waveform"]["ramps_ns"])
    m = command("sim", "SCRL bench on the extracted cell: levels, energy, fit",
                "exit status: 0 Y holds its levels at every ramp (and the fit, with 4 ramps "
                "or more, is met); 1 a ramp misses its levels or the fit is NOT MET (the "
                "table says which, in words; the waves are written all the same); 2 bad input")
    m.add_argument("cell", metavar="CELL", help="the cell to simulate (lasplit cells lists them)")
    m.add_argument("--corner", default="tt", metavar="CORNER[,CORNER]",
                   help=f"corner ({corners}), or a comma list run one after another "
                        "(default: %(default)s)")
    m.add_argument("--ramps", default=ramps, metavar="T[,T]",
                   help="ramp times T of the power-clocks, a comma list, each a number "
                        "with n (ns, also the unit of a bare number), u (us) or p (ps); "
                        "4 ramps or more add the energy fit (default: %(default)s)")
    m.add_argument("--load", type=_femtofarads, default=spec()["waveform"]["reference_load_ff"],
                   metavar="FF", help="load capacitance on Y in fF, on the cell and on its "
                                      "kit counterpart alike (default: %(default)g fF)")
    m.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted",
                   help="the cell's netlist: extracted from the layout (C, and R where "
                        "extresist works) or the hand schematic (default: %(default)s)")
    m.add_argument("--tag", default=None,
                   help="waves OUT/CELL_CORNER_TAG.raw/.json instead of OUT/CELL_CORNER.raw/"
                        ".json; letters, digits and _ (default: none)")
    m.add_argument("--out", default="waves", type=Path, metavar="DIR",
                   help="folder of the waves: the transients (.raw) and their sidecars "
                        "(.json) (default: %(default)s)")
    m.add_argument("--build", default="build", type=Path, metavar="DIR",
                   help="folder of the cells' builds (lasplit build --out) and the run "
                        "folders, built there when missing (default: %(default)s)")

    r = command("rules", "adiabatic audit of a transient: sparks, squelches, fights",
                "exit status: 0 no event, 1 events reported, 2 bad input")
    r.add_argument("raw", type=Path, metavar="RAW",
                   help="a transient of lasplit sim (DIR/CELL_CORNER.raw, its .json beside it)")
    r.add_argument("--json", type=Path, default=None, metavar="FILE",
                   help="also write the events as JSON to FILE (default: none)")

    lb = command("lib", "characterize and write the Liberty of corners, in one pool")
    lb.add_argument("--corner", action="append", default=None, metavar="CORNER[,CORNER]",
                    help=f"corner ({corners}), repeated or a comma list (default: tt)")
    lb.add_argument("--cells", nargs="*", default=None, metavar="CELL",
                    help="cells, at least one when given (default: every registered cell)")
    lb.add_argument("--out", default="lib", type=Path, metavar="DIR",
                    help="folder of the Liberty files and the Verilog models (default: %(default)s)")
    lb.add_argument("--build", default="build", type=Path, metavar="DIR",
                    help="folder of the cells' builds and the run folders (default: %(default)s)")
    lb.add_argument("--jobs", type=int, default=None, metavar="N",
                    help=f"ngspice runs at once on this machine, one core each "
                         f"(default: the cores this process may use, {pool.cores()} here)")
    lb.add_argument("--scheduler", default=None, metavar="ADDRESS",
                    help="a Dask distributed scheduler (tcp://HOST:8786) whose workers run "
                         "the pieces instead of a local pool; --jobs is then unused "
                         "(default: none, the local pool)")

    d = command("datasheet", "one page per cell (OUT/CELL.md) with its pictures CELL_layout.svg, "
                            "CELL_timing.svg, CELL_energy.svg, from the views, make sim's runs "
                            "and the committed device reports")
    d.add_argument("cells", nargs="+", metavar="CELL", help="cells (lasplit cells lists them)")
    d.add_argument("--waves", default="waves", type=Path, metavar="DIR",
                   help="folder of the tt energy sweep and the audit runs, made by make sim "
                        "(default: %(default)s)")
    d.add_argument("--lib", default="lib", type=Path, metavar="DIR",
                   help="folder of the LEF and Liberty (default: %(default)s)")
    d.add_argument("--out", default="datasheets", type=Path, metavar="DIR",
                   help="folder for the pages, DIR/CELL.md (default: %(default)s)")
    d.add_argument("--reports", default="reports", type=Path, metavar="DIR",
                   help="folder of the committed reports of what a device of a cell buys, "
                        "DIR/CELL_without_DEVICE.json, measured by the test run each names "
                        "(default: %(default)s)")
    from lasplit.views import power
    e = command("energy", power.HELP,
                "exit status: 0 the report written, 2 bad input (a netlist, Liberty or SPEF "
                "missing, a ramp outside the Liberty's index)")
    power.add_arguments(e)
    return p


def _cells(names):
    from lasplit.cells import get
    for n in names:
        get(n)
    return list(names)


# `lasplit sim`: its verdict in words and its exit status ------------------------------

LEVEL_NAMES = {"0": "0", "1": "1", "N": "neutral", "z": "released"}


def level_words(row: dict, boundaries: int | None = None) -> str:
    """A ramp's levels column: 'ok', or what missed in words, with the first miss (its
    boundary k, at t = k*T from the run's start, what Y read and what was due)."""
    if row["levels_ok"]:
        return "ok"
    n = row["n_level_errors"]
    of = f" of {boundaries}" if boundaries else ""
    words = f"Y misses its levels at {n}{of} read boundar{'y' if n == 1 else 'ies'} (spec [levels])"
    if row.get("level_errors"):
        e = row["level_errors"][0]
        words += (f", the first at t = {e['boundary']}T: {e['v']:.3g} V, want "
                  f"{LEVEL_NAMES.get(e['want'], e['want'])}")
    return words


def levels_legend() -> str:
    """The line under the table that says what 'levels' means."""
    lv = spec()["levels"]
    return (f"levels: Y read at the end of each flat top against the SCRL cycle: a 0 or 1 "
            f"within {1 - lv['full_swing_min']:.0%} of vdd of its rail, neutral within "
            f"{lv['neutral_band']:.0%} of vdd of vdd/2 (spec [levels]); a row that misses "
            f"them is not a working cell's figure")


def sim_verdict(results: dict) -> tuple[int, list[str]]:
    """The exit status of one `lasplit sim` run (a family bench's simulate() results) and
    what missed, in words: 0 when Y holds its levels at every ramp, every gate that the
    bench watches turns on within the spec's event_v (a latch's rows carry turn_on_ok)
    and the fit (4 ramps or more) is met, 1 otherwise."""
    from lasplit.sim import energy
    missed = [f"{row['ramp_ns']:g} ns: {level_words(row)}"
              for row in results["ramps"] if not row["levels_ok"]]
    missed += [f"{row['ramp_ns']:g} ns: a gate turns on across "
               f"{max(row['turn_on_max_v'].values()) * 1e3:.3g} mV, more than the spec's event_v "
               f"{results['event_v'] * 1e3:g} mV"
               for row in results["ramps"] if row.get("turn_on_ok") is False]
    fit = results.get("fit")
    if fit and not fit["within"]:
        missed.append(f"fit: n = {fit['n']:.3f} is NOT MET (target {energy.TARGET:g} +- "
                      f"{energy.TOLERANCE:g}, spec [energy])")
    return (1 if missed else 0), missed


def _sim(args) -> int:
    _cells([args.cell])
    corners = list(dict.fromkeys(c.strip() for c in args.corner.split(",")))
    for c in corners:
        corner(c)
    ramps = parse_ramps(args.ramps)
    if not 0 < args.load < float("inf"):
        raise LasplitError(f"--load {args.load:g}: a positive capacitance in fF, like 10")
    if args.tag is not None and not args.tag.replace("_", "").isalnum():
        raise LasplitError(f"--tag '{args.tag}': letters, digits and _ only")
    from lasplit.cells import get
    from lasplit.progress import Progress
    sim = get(args.cell).module("bench").sim
    missed: list[str] = []
    # one corner: its own lines say what runs; several: a progress over the corners
    # (lazy: a run that fails at once ends in its one error line)
    with Progress(f"sim {args.cell} {','.join(corners)}", total=len(corners), unit="corner",
                  lazy=True) as prog:
        def say(line: str) -> None:
            prog.write(line, to=sys.stdout)
        for c in corners:
            r = sim(args.cell, c, ramps, args.out, load_ff=args.load, netlist=args.netlist,
                    build_dir=args.build, tag=args.tag, say=say)
            missed += [f"{c} {m}" for m in sim_verdict(r)[1]]
            if len(corners) > 1:
                prog.step(c)
    if missed:
        say(f"missed ({len(missed)}, exit status 1): " + "; ".join(missed))
        return 1
    return 0


def _lib(args) -> int:
    given = [c.strip() for a in args.corner or ["tt"] for c in a.split(",")]
    corners = list(dict.fromkeys(given))          # in the order given, once each
    for c in corners:
        corner(c)
    from lasplit.cells import names
    if args.cells is not None and not args.cells:
        raise LasplitError("--cells needs at least one cell (lasplit cells lists them)")
    cells = _cells(args.cells or names())
    from lasplit.progress import Progress
    from lasplit.cells import get
    from lasplit.views.liberty import write_corners
    total = len(corners) * sum(len(get(c).module("characterize").piece_names(c)) for c in cells)
    # the header when the pool starts (after the extraction), a line as each ngspice
    # run finishes, the last when the Liberty is written
    with Progress(f"lib {','.join(corners)}", total=total, unit="ngspice run", lazy=True) as prog, \
            pool.executor(args.jobs, args.scheduler) as ex, pool.reporting(ex, prog) as rex:
        paths, data = write_corners(corners, cells, args.out, args.build, rex)
    for d in data:
        print(f"time {d.cell} {d.corner}: {d.runs} runs, {d.seconds:.1f} s wall, "
              f"{d.cpu_seconds:.1f} s CPU", flush=True)
    for path in paths:
        print(f"{'liberty' if path.suffix == '.lib' else 'verilog'} {path}", flush=True)
    return 0


def run(argv: list[str]) -> int:
    args = _parser().parse_args(argv)
    tech.kit(args.kit)
    if args.cmd == "cells":
        from lasplit.cells import names
        print("\n".join(names()))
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
        checked: dict = {}                       # testbeds' DRC, shared by the cells' sign-offs
        for c in _cells(args.cells):
            ok &= signoff(c, args.out, args.lib, checked)
        return 0 if ok else 1
    if args.cmd == "sim":
        return _sim(args)
    if args.cmd == "rules":
        from lasplit.sim.rules import main as rules_main
        return rules_main(args.raw, args.json)
    if args.cmd == "lib":
        return _lib(args)
    if args.cmd == "datasheet":
        from lasplit.cells import get
        for c in _cells(args.cells):
            write = get(c).module("datasheet").write
            print(f"datasheet {write(c, args.waves, args.lib, args.out, args.reports)}")
        return 0
    if args.cmd == "energy":
        from lasplit.views import power
        return power.run(args)
    raise LasplitError(f"unknown command {args.cmd}")


def main(argv: list[str] | None = None) -> int:
    try:   # a line as soon as it is printed, also into a pipe (make, CI, tee)
        sys.stdout.reconfigure(line_buffering=True)
    except (AttributeError, ValueError):
        pass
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
