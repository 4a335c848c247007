"""The kit's model library cut to what lasplit's decks use: one file per process corner.

library(process) is a file holding one `.lib PROCESS` ... `.endl PROCESS` section: the
kit combined library's section of that name (tech.models()) with every .include expanded
in place, in the kit's order, less comment lines and less every .subckt and .model that
nothing kept names, starting from tech.MODEL_DEVICES (a .subckt or .model is kept when
its name, a model's without its bin suffix `.N`, is a word of a kept statement). Every
other statement is kept as the kit writes it: the section's switches (MC_MM_SWITCH,
MC_PR_SWITCH, corner_factor, ...), every parameter set, `.option scale`. ngspice reads
a .lib file whole, every section with its includes, before it keeps the one asked
for: one section a file is what makes the file quick to load.

The file is derived at run time and never committed. It lives in tech.cache_dir(),
named by the process and a key of the kit library's path, the devices and FORMAT; its
first lines list every kit file it was made from with the sha256 of what was read, and
it is made again when one of them differs or is gone, or when the file lacks its last
line. A process hashes each kit file once while the file's size, mtime, ctime and inode
stay as they were (packaged kits often carry fixed times: a hash, not a time, says
whether a file changed). The file is written whole (a temp file, then a rename), so
sessions and workers that start together read an old file or a new one, never part of
one.

A deck that instances a device the file lacks fails in ngspice (an unknown subckt or
model), which ngspice.check refuses. A deck made in one process may run in another, on
another machine (a Dask worker): ensure(deck), called by ngspice.run, makes the file
there when it is missing.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.util import write_atomic

FORMAT = 1
HEAD = "* lasplit model library"
SOURCE = "* source "
END_SOURCES = "* end of sources"
TAIL = "* end of lasplit model library"

_INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.I)
_LIB = re.compile(r"^\s*\.lib\b", re.I)
_ENDL = re.compile(r"^\s*\.endl\b", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_MODEL = re.compile(r"^\s*\.model\s+(\S+)", re.I)
_WORD = re.compile(r"[\w.#$]+")
_BIN = re.compile(r"\.\d+$")
_MAX_DEPTH = 20
_CUT_LIB = re.compile(r"^\s*\.lib\s+(\S*/sky130_([^/\s]+)\.[0-9a-f]{16}\.lib\.spice)\s",
                      re.I | re.M)


def library(process: str, devices: tuple[str, ...] = tech.MODEL_DEVICES) -> Path:
    """The model file of section `process` of the kit's combined library, cut to `devices`
    and what they use; made (again) when missing, stale or incomplete (see the module).

    LasplitError when the kit lacks the library, the section, a file it includes, or
    one of `devices`."""
    kit_lib = tech.models().absolute()
    key = hashlib.sha256("\n".join([str(FORMAT), str(kit_lib), process, *devices])
                         .encode()).hexdigest()[:16]
    path = tech.cache_dir() / f"sky130_{process}.{key}.lib.spice"
    if not _current(path):
        write_atomic(path, _text(kit_lib, process, devices).encode("latin-1"))
    return path


def ensure(deck: str) -> None:
    """Make each cut file that `deck` loads (a `.lib` line naming a file of library())
    where it is missing here; LasplitError when this machine's file for its section has
    another path (its LASPLIT_CACHE or TMPDIR differs from where the deck was made)."""
    for m in _CUT_LIB.finditer(deck):
        path, process = Path(m.group(1)), m.group(2)
        if path.is_file():
            continue
        here = library(process)
        if here != path:
            raise LasplitError(f"the deck loads the model file {path}, which is not on this "
                               f"machine; here it is {here}: give every worker the same "
                               "LASPLIT_CACHE (or TMPDIR)")


_SEEN: dict[tuple, str] = {}      # (path, size, mtime, ctime, inode) -> sha256, this process


def _digest(path: Path) -> str:
    """sha256 of kit file `path`, hashed once per process while its size, mtime, ctime
    and inode stay as they were."""
    st = path.stat()
    key = (str(path), st.st_size, st.st_mtime_ns, st.st_ctime_ns, st.st_ino)
    if key not in _SEEN:
        _SEEN[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _SEEN[key]


def _current(path: Path) -> bool:
    """Whether `path` is a whole file whose kit sources are all as listed in it."""
    try:
        with open(path, "rb") as f:
            head = []
            for raw in f:
                line = raw.decode("latin-1").rstrip("\n")
                if line == END_SOURCES:
                    break
                head.append(line)
            else:
                return False
            f.seek(0, os.SEEK_END)
            size = f.tell()
            f.seek(max(0, size - len(TAIL) - 2))
            if f.read().decode("latin-1").rstrip("\n").splitlines()[-1:] != [TAIL]:
                return False
    except OSError:
        return False
    if not head or head[0] != f"{HEAD} format {FORMAT}":
        return False
    sources = [line[len(SOURCE):].split(" ", 1) for line in head if line.startswith(SOURCE)]
    if not sources or any(len(s) != 2 for s in sources):
        return False
    try:
        return all(_digest(Path(name)) == digest for digest, name in sources)
    except OSError:
        return False


def _read(path: Path, sources: list[str]) -> list[str]:
    """The lines of kit file `path`; 'sha256 path' of the bytes read added to `sources`."""
    try:
        data = path.read_bytes()
    except OSError as e:
        raise LasplitError(f"kit model file {path}: {e.strerror}") from None
    sources.append(f"{hashlib.sha256(data).hexdigest()} {path}")
    return data.decode("latin-1").splitlines()


def _expand(path: Path, lines: list[str], sources: list[str], depth: int) -> list[str]:
    """`lines` of file `path` with every .include replaced by the file's lines, in place."""
    if depth > _MAX_DEPTH:
        raise LasplitError(f"kit model file {path}: includes nested deeper than {_MAX_DEPTH}")
    out: list[str] = []
    for line in lines:
        m = _INCLUDE.match(line)
        if m:
            name = next(g for g in m.groups() if g)
            inc = path.parent / name          # as ngspice opens it: beside the includer
            if not inc.is_file():
                raise LasplitError(f"kit model file {inc} (included by {path}) is missing")
            out += _expand(inc, _read(inc, sources), sources, depth + 1)
        elif _LIB.match(line) or _ENDL.match(line):
            raise LasplitError(f"kit model file {path}: a .lib or .endl inside a section "
                               f"({line.strip()}) is not read by lasplit.sim.models")
        else:
            out.append(line)
    return out


def _section(kit_lib: Path, process: str, sources: list[str]) -> list[str]:
    """Section `process` of the kit library, its includes expanded."""
    lines = _read(kit_lib, sources)
    start = re.compile(rf"^\s*\.lib\s+{re.escape(process)}\s*$", re.I)
    end = re.compile(rf"^\s*\.endl\s+{re.escape(process)}\s*$", re.I)
    begin = [i for i, line in enumerate(lines) if start.match(line)]
    if len(begin) != 1:
        raise LasplitError(f"kit model library {kit_lib}: {len(begin)} sections "
                           f"'.lib {process}' (one expected)")
    stop = next((i for i in range(begin[0] + 1, len(lines)) if end.match(lines[i])), None)
    if stop is None:
        raise LasplitError(f"kit model library {kit_lib}: section {process} has no "
                           f"'.endl {process}'")
    return _expand(kit_lib, lines[begin[0] + 1:stop], sources, 1)


def _statements(lines: list[str], where: str) -> list[tuple[str, str | None, list[str]]]:
    """(kind, name, lines) of each top-level statement: kind 'subckt' (to its .ends, any
    nested ones inside), 'model' or 'other'; continuation lines join the statement above
    them; comment and blank lines are dropped."""
    out: list[tuple[str, str | None, list[str]]] = []
    depth = 0
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if depth:
            out[-1][2].append(line)
            depth += 1 if _SUBCKT.match(s) else -1 if _ENDS.match(s) else 0
            continue
        if s.startswith("+"):
            if not out:
                raise LasplitError(f"kit model library {where}: a continuation line opens "
                                   f"the section ({s[:60]})")
            out[-1][2].append(line)
            continue
        if m := _SUBCKT.match(s):
            out.append(("subckt", m.group(1).lower(), [line]))
            depth = 1
        elif m := _MODEL.match(s):
            out.append(("model", _BIN.sub("", m.group(1).lower()), [line]))
        elif _ENDS.match(s):
            raise LasplitError(f"kit model library {where}: .ends without .subckt ({s[:60]})")
        else:
            out.append(("other", None, [line]))
    if depth:
        raise LasplitError(f"kit model library {where}: a .subckt without its .ends")
    return out


def _words(text: str) -> set[str]:
    return {w.lower() for w in _WORD.findall(text)}


def _cut(stmts, devices: tuple[str, ...], where: str) -> list[str]:
    """The lines of the statements kept (see the module), in their order."""
    named: dict[str, list[int]] = {}
    for i, (kind, name, _) in enumerate(stmts):
        if name:
            named.setdefault(name, []).append(i)
    missing = [d for d in devices if d.lower() not in named]
    if missing:
        raise LasplitError(f"kit model library {where}: no .subckt or .model "
                           f"{', '.join(missing)}")
    keep = {i for i, (kind, _, _) in enumerate(stmts) if kind == "other"}
    todo = [d.lower() for d in devices]
    for i in keep:
        todo += [w for w in _words("\n".join(stmts[i][2])) if w in named]
    seen: set[str] = set()
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        for i in named[name]:
            keep.add(i)
            todo += [w for w in _words("\n".join(stmts[i][2])) if w in named and w not in seen]
    return [line for i in sorted(keep) for line in stmts[i][2]]


def _text(kit_lib: Path, process: str, devices: tuple[str, ...]) -> str:
    sources: list[str] = []
    where = f"{kit_lib} section {process}"
    body = _cut(_statements(_section(kit_lib, process, sources), where), devices, where)
    unique = list(dict.fromkeys(sources))
    return "\n".join([f"{HEAD} format {FORMAT}",
                      f"* section {process} of {kit_lib}, its includes expanded, cut to "
                      f"the devices {' '.join(devices)} and what they use",
                      *[SOURCE + s for s in unique], END_SOURCES,
                      f".lib {process}", *body, f".endl {process}", TAIL, ""])
