"""The model library every deck loads (lasplit.sim.models): the kit's combined library,
one section a file, cut to the devices lasplit's decks instance. Its numbers are the
full library's to the digit, the device set is every deck's, it is made again when the
kit changes, written whole when workers start together, found with HOME empty, and a
deck naming a device it lacks fails."""
from __future__ import annotations

import hashlib
import json
import multiprocessing
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lasplit import tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.signoff import extract
from lasplit.sim import bench, models, ngspice, raw
from lasplit.spec import corner, corner_names

KIT_LIB = tech.models()
PROCESSES = sorted({corner(c)["process"] for c in corner_names()})
DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
# devices of the kit's models_fet.spice that no lasplit deck instances
UNUSED = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
          "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


def _statements(text: str) -> list[str]:
    """Non-comment lines of a SPICE text, stripped."""
    return [s for s in (x.strip() for x in text.splitlines()) if s and not s.startswith("*")]


def _subckts(text: str) -> set[str]:
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def _kit_section(process: str) -> list[str]:
    """The kit library's own lines of section `process` (its includes not expanded)."""
    lines = _statements(KIT_LIB.read_text())
    start = lines.index(f".lib {process}")
    return lines[start + 1:lines.index(f".endl {process}", start)]


def _is_subsequence(part: list[str], whole: list[str]) -> bool:
    it = iter(whole)
    return all(any(x == y for y in it) for x in part)


# The file: one section, the devices and what they use, the kit's settings ---------

@pytest.mark.parametrize("process", PROCESSES)
def test_one_section_cut_to_the_devices(process):
    path = models.library(process)
    text = path.read_text(encoding="latin-1")
    lines = _statements(text)
    libs = [x for x in lines if re.match(r"\.(lib|endl)\b", x, re.I)]
    assert libs == [f".lib {process}", f".endl {process}"], libs
    assert tech.cache_dir() == path.parent and "sky130" in path.name
    have = _subckts(text)
    assert {d.lower() for d in tech.MODEL_DEVICES} <= have
    assert not have & set(UNUSED), have & set(UNUSED)
    fets = (KIT_LIB.parent / "continuous" / "models_fet.spice").read_text(encoding="latin-1")
    assert set(UNUSED) <= _subckts(fets)
    # the section's own lines (its switches, then its includes) in the kit's order
    own = _kit_section(process)
    switches = [x for x in own if not x.lower().startswith(".include")]
    assert switches and any(x.startswith(".param MC_MM_SWITCH=") for x in switches)
    body = lines[lines.index(f".lib {process}") + 1:]
    assert body[:len(switches)] == switches
    # every parameter set and the global settings (.option scale) whole, in order
    incs = [x.split()[1].strip("\"'") for x in own if x.lower().startswith(".include")]
    kept = [i for i in incs if Path(i).name.startswith(("parameters_", "models_global"))]
    assert any(f"parameters_fet_{process}" in i for i in kept), incs
    for inc in kept:
        part = _statements((KIT_LIB.parent / inc).read_text(encoding="latin-1"))
        assert part and _is_subsequence(part, body), inc
    assert ".option scale=1.0u" in body
    # the kit files it was made from, named with the hash of what was read
    sources = dict(reversed(x[len(models.SOURCE):].split(" ", 1)) for x in text.splitlines()
                   if x.startswith(models.SOURCE))
    for f in (KIT_LIB, KIT_LIB.parent / "continuous" / "models_fet.spice"):
        assert sources[str(f)] == hashlib.sha256(f.read_bytes()).hexdigest()
    assert text.endswith(models.TAIL + "\n")


@pytest.mark.xdist_group("lvs")                  # test_extract's worker: its extractions
def test_the_device_set_is_every_decks(cell_build):
    """tech.MODEL_DEVICES is the union of the devices of every netlist a deck includes:
    each cell drawn and extracted, its kit counterpart as the kit SPICE and Magic write
    it; no device more (the set without any one of them misses a deck's)."""
    found: dict[str, set[str]] = {}
    for cell in names():
        kit = get(cell).kit
        for what, text in [
                (f"{cell} schematic", extract.netlist(cell, "schematic", cell_build).read_text()),
                (f"{cell} extracted", extract.netlist(cell, "extracted", cell_build).read_text()),
                (f"{kit} kit SPICE", extract.kit_subckt(kit)),
                (f"{kit} extracted", extract.kit_cell_netlist(kit, cell_build).read_text())]:
            for d in DEVICE.findall(text):
                found.setdefault(d, set()).add(what)
    assert set(found) == set(tech.MODEL_DEVICES), found


# Numbers: the cut library gives the full library's, to the digit -------------------

def _bench(build_dir: Path, out: Path, process_corner: str):
    res = bench.simulate("scrl_inv_1", process_corner, [2.0], out, build_dir=build_dir, cycles=3)
    stem = bench.stem_of("scrl_inv_1", process_corner)
    side = json.loads((out / f"{stem}.json").read_text())
    return res, side, raw.read_plots(out / f"{stem}.raw")


@pytest.mark.parametrize("corner_name", corner_names())
def test_cut_library_gives_the_full_librarys_numbers(cell_build, tmp_path, monkeypatch,
                                                     corner_name):
    """One bench session (scrl_inv_1's pair, extracted, and the kit inv_1 beside it, one
    2 ns ramp, every source's energy measure, Y at every boundary, the Vth table's
    operating points) with the cut file and with the kit's whole library: every
    figure, measure and waveform sample identical."""
    process = corner(corner_name)["process"]
    assert f".lib {models.library(process)} {process}\n" in ngspice.header(corner_name)
    cut = _bench(cell_build, tmp_path / "cut", corner_name)
    loaded = []

    def whole_kit(proc, devices=tech.MODEL_DEVICES):
        loaded.append(proc)
        return KIT_LIB
    monkeypatch.setattr(models, "library", whole_kit)
    full = _bench(cell_build, tmp_path / "full", corner_name)
    assert loaded == [process]
    for res in (cut[0], full[0]):
        res.pop("ngspice_s")
    for side in (cut[1], full[1]):
        side["results"].pop("ngspice_s")
    assert cut[0] == full[0]
    assert cut[1] == full[1]
    assert len(cut[2]) == len(full[2]) == 1
    a, b = cut[2][0], full[2][0]
    assert set(a) == set(b) and len(a["time"]) > 100
    for vec in a:
        assert np.array_equal(a[vec], b[vec]), vec


# A device the file lacks fails ------------------------------------------------------

W_UM = {tech.NFET_SPECIAL: tech.DEV["nfet_w_um"], tech.PFET: tech.DEV["pfet_w_um"],
        tech.NFET: 0.65, tech.PFET_HVT: 1.0}          # the cells' sizes, the hd cells'


def _one_fet(device: str, corner_name: str = "tt", line: str | None = None) -> str:
    """One FET on, its drain current from vdd as idd (a pfet from vdd to ground, gate low)."""
    w = W_UM.get(device, 0.42)
    inst = line or (f"x1 0 0 d d {device} w={w} l=0.15" if "pfet" in device
                    else f"x1 d d 0 0 {device} w={w} l=0.15")
    return ngspice.header(corner_name) + "\n".join([
        "vdd d 0 1.8", inst, ".control", "op", "let idd = -i(vdd)",
        "print idd", "quit", ".endc", ".end", ""])


@pytest.mark.parametrize("device", tech.MODEL_DEVICES)
def test_each_device_of_the_set_runs(tmp_path, device):
    """Just inside: a FET of every device of the set runs on the cut file."""
    m = ngspice.run(_one_fet(device), tmp_path, "fet").measures
    assert m["idd"] > 1e-5


@pytest.mark.parametrize("line,says", [
    ("x1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
     "unknown subckt: x1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt"),
    ("m1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt__model w=0.42 l=0.15",
     "could not find a valid modelname"),
    ("x1 d d 0 0 sky130_fd_pr__nfet_01v8x w=0.42 l=0.15",
     "unknown subckt: x1 d d 0 0 sky130_fd_pr__nfet_01v8x"),
])
def test_a_device_the_file_lacks_fails(tmp_path, line, says):
    """Just past: a kit device cut from the file (as a subckt, as a model) and a
    garbled name: the run is refused, ngspice's log saying why."""
    with pytest.raises(LasplitError, match="aborted: Error"):
        ngspice.run(_one_fet("", line=line), tmp_path, "fet")
    assert says in (tmp_path / "fet.log").read_text()


def test_the_cut_device_is_in_the_kit(tmp_path, monkeypatch):
    """The refusal above is the cut's: the same deck on the kit's whole library runs."""
    monkeypatch.setattr(models, "library", lambda proc, devices=tech.MODEL_DEVICES: KIT_LIB)
    m = ngspice.run(_one_fet("sky130_fd_pr__nfet_01v8_lvt"), tmp_path, "fet").measures
    assert m["idd"] > 0


def test_the_set_less_one_device_fails_a_deck(cell_build, tmp_path, monkeypatch):
    """A file cut without the kit cells' pfet: the kit inv_1 deck fails, naming it; with
    the whole set it runs."""
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "cache"))
    net = extract.kit_cell_netlist(tech.KIT_INV, cell_build)
    deck = lambda: ngspice.header("tt", [net]) + "\n".join([   # noqa: E731
        f"xk a 0 0 vdd vdd y {tech.KIT_INV}", "vdd vdd 0 1.8", "va a 0 0", ".control", "op",
        "let vy = v(y)", "print vy", "quit", ".endc", ".end", ""])
    assert ngspice.run(deck(), tmp_path / "all", "inv").measures["vy"] > 1.7
    less = tuple(d for d in tech.MODEL_DEVICES if d != tech.PFET_HVT)
    cut = models.library
    monkeypatch.setattr(models, "library", lambda proc, devices=tech.MODEL_DEVICES: cut(proc, less))
    with pytest.raises(LasplitError, match=f"unknown subckt.*{tech.PFET_HVT}"):
        ngspice.run(deck(), tmp_path / "less", "inv")


def test_a_worker_makes_the_file_it_lacks(tmp_path, monkeypatch):
    """A deck made in one place runs where its cut file is missing (a Dask worker of
    another machine): ngspice.run makes it there, at the path the deck names; where that
    machine's path differs, the run is refused, naming both."""
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "client"))
    deck = _one_fet(tech.NFET)
    path = models.library("tt")
    assert f".lib {path} tt\n" in deck
    path.unlink()
    assert ngspice.run(deck, tmp_path / "worker", "fet").measures["idd"] > 1e-5
    assert path.is_file()
    path.unlink()
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "elsewhere"))
    here = re.escape(str(tmp_path / "elsewhere"))
    with pytest.raises(LasplitError, match=rf"loads the model file {re.escape(str(path))}, "
                                           rf"which is not on this machine; here it is {here}/"):
        ngspice.run(deck, tmp_path / "other", "fet")


# Made again when the kit changes; refusals of a broken kit ----------------------------

@pytest.fixture
def mirror(tmp_path, monkeypatch) -> Path:
    """A PDK root under tmp_path: the kit's combined library and its parameters for the
    tt FETs copied (free to edit), everything else linked to the kit; a cache of its own."""
    root = tmp_path / "pdk"
    comb = root / tech.KIT_DEFAULT / "libs.tech" / "combined"
    (comb / "continuous").mkdir(parents=True)
    (root / tech.KIT_DEFAULT / "libs.ref").symlink_to(KIT_LIB.parents[2] / "libs.ref")
    for p in KIT_LIB.parent.iterdir():
        if p.name not in ("continuous", KIT_LIB.name):
            (comb / p.name).symlink_to(p)
    for p in (KIT_LIB.parent / "continuous").iterdir():
        if p.name != "parameters_fet_tt.spice":
            (comb / "continuous" / p.name).symlink_to(p)
    for rel in (KIT_LIB.name, "continuous/parameters_fet_tt.spice"):
        (comb / rel).write_bytes((KIT_LIB.parent / rel).read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "cache"))
    assert tech.models() == comb / KIT_LIB.name
    return comb


def _made(path: Path) -> tuple:
    st = path.stat()
    return st.st_ino, st.st_mtime_ns


def test_made_again_when_the_kit_changes(mirror, tmp_path):
    first = models.library("tt")
    assert first.parent == tmp_path / "cache"
    text = first.read_text(encoding="latin-1")
    assert str(mirror / "continuous" / "parameters_fet_tt.spice") in text
    made = _made(first)
    idd = ngspice.run(_one_fet(tech.NFET), tmp_path / "run0", "fet").measures["idd"]
    assert models.library("tt") == first and _made(first) == made         # current: kept
    params = mirror / "continuous" / "parameters_fet_tt.spice"
    st = params.stat()
    os.utime(params, ns=(st.st_atime_ns, st.st_mtime_ns + 10**9))          # touched only
    assert models.library("tt") == first and _made(first) == made
    # one digit of the nfet's threshold shift, same size, the old mtime back: made again
    old_line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}"
    new_line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.1+corner_factor*0.0}"
    old = params.read_text(encoding="latin-1")
    assert old.count(old_line) == 1 and old_line in _statements(text)
    params.write_text(old.replace(old_line, new_line), encoding="latin-1")
    os.utime(params, ns=(st.st_atime_ns, st.st_mtime_ns))
    assert params.stat().st_size == st.st_size and params.stat().st_mtime_ns == st.st_mtime_ns
    again = models.library("tt")
    assert again == first and _made(again) != made
    now = _statements(again.read_text(encoding="latin-1"))
    assert new_line in now and old_line not in now
    shifted = ngspice.run(_one_fet(tech.NFET), tmp_path / "run1", "fet").measures["idd"]
    assert 0 < shifted < 0.9 * idd
    # the section's switch changed in the library itself
    lib = mirror / KIT_LIB.name
    lib.write_text(lib.read_text().replace(".lib tt\n.param MC_MM_SWITCH=0",
                                           ".lib tt\n.param MC_MM_SWITCH=1"))
    switched = models.library("tt").read_text(encoding="latin-1")
    assert ".lib tt\n.param MC_MM_SWITCH=1\n" in switched
    # a cut file (its last line gone) is made again whole
    first.write_text(switched[:len(switched) // 2], encoding="latin-1")
    assert models.library("tt").read_text(encoding="latin-1") == switched


def test_a_broken_kit_is_refused(mirror):
    link = mirror / "corners"                      # holds tt.spice and the files it includes
    target = os.readlink(link)
    link.unlink()
    with pytest.raises(LasplitError,
                       match=r"corners/tt\.spice \(included by .*sky130\.lib\.spice\) is missing"):
        models.library("tt")
    link.symlink_to(target)
    assert models.library("tt").is_file()
    with pytest.raises(LasplitError, match="0 sections '.lib xx'"):
        models.library("xx")
    with pytest.raises(LasplitError, match="no .subckt or .model sky130_fd_pr__nfet_01v8x"):
        models.library("tt", (*tech.MODEL_DEVICES, "sky130_fd_pr__nfet_01v8x"))
    lib = mirror / KIT_LIB.name
    lib.write_text(lib.read_text().replace(".endl tt\n", "", 1))
    with pytest.raises(LasplitError, match="section tt has no '.endl tt'"):
        models.library("tt")


# Whole when workers start together; HOME empty; the cache folder ------------------------

def _worker(barrier, queue):
    barrier.wait()
    p = models.library("tt")
    data = p.read_bytes()
    whole = data.endswith(f"{models.TAIL}\n".encode())
    queue.put((str(p), hashlib.sha256(data).hexdigest(), whole))


def test_workers_starting_together_read_one_whole_file(tmp_path, monkeypatch):
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "cache"))
    ctx = multiprocessing.get_context("fork")
    n = 6
    barrier, queue = ctx.Barrier(n), ctx.Queue()
    procs = [ctx.Process(target=_worker, args=(barrier, queue)) for _ in range(n)]
    for p in procs:
        p.start()
    got = [queue.get(timeout=600) for _ in range(n)]
    for p in procs:
        p.join()
        assert p.exitcode == 0
    assert len(set(got)) == 1 and got[0][2], got
    assert [f.name for f in (tmp_path / "cache").iterdir()] == [Path(got[0][0]).name]


def test_an_empty_home(tmp_path):
    """HOME empty, as in CI: the file goes to the system temp folder and a run works."""
    env = {k: v for k, v in os.environ.items() if k != "LASPLIT_CACHE"}
    env.update(HOME="", TMPDIR=str(tmp_path))
    code = ("from lasplit.sim import ngspice\n"
            "deck = ngspice.header('tt') + 'vdd d 0 1.8\\nvg g 0 1.8\\n"
            f"x1 d g 0 0 {tech.NFET} w=0.42 l=0.15\\n.control\\nop\\nlet idd = -i(vdd)\\n"
            "print idd\\nquit\\n.endc\\n.end\\n'\n"
            f"print(ngspice.run(deck, {str(tmp_path / 'run')!r}, 'fet').measures['idd'])\n"
            "print(deck.splitlines()[1])\n")
    proc = subprocess.run([sys.executable, "-c", code], env=env, text=True, capture_output=True)
    assert proc.returncode == 0, proc.stderr
    idd, lib = proc.stdout.splitlines()
    assert float(idd) > 0
    assert lib.startswith(f".lib {tmp_path / f'lasplit-{os.getuid()}'}/sky130_tt.")


def test_the_cache_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "new" / "cache"))
    made = tech.cache_dir()
    assert made == tmp_path / "new" / "cache" and (made.stat().st_mode & 0o777) == 0o700
    (tmp_path / "link").symlink_to(made)
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "link"))
    with pytest.raises(LasplitError, match="not a folder of its own"):
        tech.cache_dir()
    (tmp_path / "file").write_text("")
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "file"))
    with pytest.raises(LasplitError, match="cannot be made"):
        tech.cache_dir()
    monkeypatch.setenv("LASPLIT_CACHE", str(tmp_path / "a space"))
    with pytest.raises(LasplitError, match="whitespace"):
        tech.cache_dir()
    monkeypatch.setenv("LASPLIT_CACHE", str(made))
    uid = os.getuid()
    monkeypatch.setattr(os, "getuid", lambda: uid + 1)
    with pytest.raises(LasplitError, match="belongs to another user"):
        tech.cache_dir()
