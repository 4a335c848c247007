"""Deliberate test bugs as patch files, applied to a copy, never to the product.

A planted fault is a unified diff under tests/patches/ (FOLDER/NAME.patch). Its first
lines, before the diff's `---` line, are comments that say it is a deliberate test bug
and what it breaks: the first line starts with "# Deliberate test bug:" (or, for the
case just inside a limit that must still pass, "# Deliberate test edit:"). apply() reads
a source file and writes a patched copy; the source is never written.

The applier is strict: one file a patch, every hunk's old lines (context and removed)
must stand in the source exactly at the hunk's line, the counts in its @@ line must
match its body, and the hunks must come in order without overlap. Anything else is a
PatchError naming the patch, the hunk and the line: a test whose patch no longer
applies fails, it never runs on an unpatched copy.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

PATCHES = Path(__file__).resolve().parent / "patches"
HEADER = re.compile(r"^# Deliberate test (bug|edit): \S")
_HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


class PatchError(Exception):
    """A patch that is not a whole unified diff of one file, or does not apply."""


@dataclass(frozen=True)
class Hunk:
    old_start: int           # 1-based line of the source where the old lines start
    old: list[str]           # context and removed lines, as they stand in the source
    new: list[str]           # context and added lines, as they stand in the copy


def path(name: str) -> Path:
    """tests/patches/NAME (NAME with its folder and .patch), refused when missing."""
    p = PATCHES / name
    if not p.is_file():
        raise PatchError(f"{p}: no such patch")
    return p


def header(patch: str | Path) -> list[str]:
    """The comment lines before the diff; the first must say it is a deliberate test bug."""
    text = Path(patch).read_text()
    lines = text.splitlines()
    head = []
    for ln in lines:
        if ln.startswith("--- "):
            break
        head.append(ln)
    if not head or not HEADER.match(head[0]) or not all(h.startswith("#") for h in head):
        raise PatchError(f"{patch}: its first lines must be comments, the first "
                         "'# Deliberate test bug: ...' (or '# Deliberate test edit: ...')")
    return head


def hunks(patch: str | Path) -> list[Hunk]:
    """The hunks of a one-file unified diff (after its header), each checked against the
    counts of its @@ line."""
    header(patch)
    lines = Path(patch).read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("--- "))
    if k + 1 >= len(lines) or not lines[k + 1].startswith("+++ "):
        raise PatchError(f"{patch}: '---' at line {k + 1} is not followed by '+++'")
    out: list[Hunk] = []
    i = k + 2
    while i < len(lines):
        if not any(ln.strip() for ln in lines[i:]):
            break                             # blank lines at the end of the file
        m = _HUNK.match(lines[i])
        if not m:
            raise PatchError(f"{patch}: line {i + 1} is no hunk header: {lines[i][:60]!r}")
        start = int(m.group(1))
        n_old = 1 if m.group(2) is None else int(m.group(2))
        n_new = 1 if m.group(4) is None else int(m.group(4))
        old, new = [], []
        i += 1
        while i < len(lines) and (len(old) < n_old or len(new) < n_new):
            ln = lines[i]
            tag, body = ln[:1], ln[1:]
            if ln == "":                      # an empty context line whose blank was trimmed
                tag, body = " ", ""
            if tag == " ":
                old.append(body)
                new.append(body)
            elif tag == "-":
                old.append(body)
            elif tag == "+":
                new.append(body)
            elif ln.startswith("\\"):
                pass                          # "\ No newline at end of file"
            else:
                raise PatchError(f"{patch}: line {i + 1} of a hunk is none of ' ', '-', '+'")
            i += 1
        if (len(old), len(new)) != (n_old, n_new):
            raise PatchError(f"{patch}: hunk at line {start} holds {len(old)} old and {len(new)} "
                             f"new lines, its header says {n_old} and {n_new}")
        if n_old == 0:
            start += 1                        # "-N,0": the lines go after line N
        out.append(Hunk(start, old, new))
    if not out:
        raise PatchError(f"{patch}: no hunk")
    return out


def apply(patch: str | Path, source: str | Path, dest: str | Path) -> Path:
    """Write to `dest` a copy of `source` with the patch applied; `source` is left as it
    was. Every hunk must match at its line (PatchError names the first that does not)."""
    patch, source, dest = Path(patch), Path(source), Path(dest)
    if source.resolve() == dest.resolve():
        raise PatchError(f"{patch}: would write over its source {source}: patch a copy")
    text = source.read_text()
    lines = text.splitlines()
    out: list[str] = []
    pos = 0                                   # lines of the source already taken
    for n, h in enumerate(hunks(patch), 1):
        at = h.old_start - 1
        if at < pos:
            raise PatchError(f"{patch}: hunk {n} (line {h.old_start}) overlaps the one before")
        got = lines[at:at + len(h.old)]
        if got != h.old:
            bad = next((j for j, (a, b) in enumerate(zip(got, h.old)) if a != b), len(got))
            found = got[bad] if bad < len(got) else "(end of file)"
            raise PatchError(f"{patch}: hunk {n} does not apply to {source} at line {at + bad + 1}: "
                             f"wants {h.old[bad][:70]!r}, finds {found[:70]!r}")
        out += lines[pos:at] + h.new
        pos = at + len(h.old)
    out += lines[pos:]
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(out) + ("\n" if text.endswith("\n") or not text else ""))
    return dest
