"""The README's command blocks run as written, in a fresh clone.

Every fenced ```sh block of README.md is a command block. The test copies the files git
tracks (what a clone of this tree holds) into a folder with no ../shared beside it, an
empty HOME and a PATH without the project's venv, and runs every block there in the
README's order, in one bash session (so `. .venv/bin/activate` in one block holds for the
next), each line as written. A line's expected exit status is 0 unless its comment says
`exits N`; any other status fails the test, naming the block, the line and the last of
its output. The clone's `make setup` makes its own venv from pip's download cache of
this machine (PIP_CACHE_DIR).

Two lines are not run here, and are named as such: `make test` (this test runs inside it:
CI's own stage runs it as written) and `make` (the main job: every step of it is a command
of the blocks below, run here one by one); of those two, `make -n` must resolve.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import REPO

FENCE = re.compile(r"^```sh[^\n]*\n(.*?)^```\s*$", re.M | re.S)
EXITS = re.compile(r"\bexits (\d+)\b")
NOT_RUN = {"make": "the main job: its steps are the blocks' commands",
           "make test": "CI's stage (this test runs inside it)"}
TAIL = 40                      # lines of a failing command's output the message shows


@dataclass(frozen=True)
class Line:
    block: int                 # 1-based index of the block in the README
    text: str                  # the command as written (continuations joined)
    exits: int                 # the status the README says it ends with


def command_lines(readme: str) -> list[Line]:
    """Every command of every ```sh block, comment-only lines left out, a trailing
    comment kept for its `exits N`."""
    out = []
    for i, m in enumerate(FENCE.finditer(readme), 1):
        joined = re.sub(r"\s*\\\n\s*", " ", m.group(1))
        for raw in joined.splitlines():
            s = raw.strip()
            if not s or s.startswith("#"):
                continue
            cmd, _, comment = _split_comment(s)
            e = EXITS.search(comment)
            out.append(Line(i, cmd.strip(), int(e.group(1)) if e else 0))
    return out


def _split_comment(s: str) -> tuple[str, str, str]:
    """A command and its trailing comment: the first '#' outside quotes after white space."""
    quote = None
    for i, ch in enumerate(s):
        if quote:
            quote = None if ch == quote else quote
        elif ch in "'\"":
            quote = ch
        elif ch == "#" and (i == 0 or s[i - 1].isspace()):
            return s[:i], "#", s[i + 1:]
    return s, "", ""


def fresh_clone(dest: Path) -> Path:
    """The files git tracks in this tree, as a clone of it holds them (uncommitted edits
    included, so the test means the same before and after a commit)."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        src = REPO / f
        if src.is_file():
            (dest / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / f)
    return dest


def script(lines: list[Line], status: Path) -> str:
    """One bash session running each line as written, its status appended to `status`."""
    body = ["set +e"]
    for n, ln in enumerate(lines):
        if ln.text in NOT_RUN:
            body.append(f"make -n {ln.text[4:].strip()} >/dev/null; echo \"{n} $?\" >> {status}")
            continue
        body.append(f"echo '>>> {ln.text.replace(chr(39), '')}'")
        body.append(f"{ln.text}\necho \"{n} $?\" >> {status}")
    return "\n".join(body) + "\n"


def test_command_lines_parsed():
    text = ("```sh\nmake setup    # the venv\n# a comment\nlasplit sim a --ramps 2n \\\n"
            "   --corner tt   # exits 1: levels\n```\n\n    indented # not a block\n"
            "```text\nnot run\n```\n")
    assert command_lines(text) == [Line(1, "make setup", 0),
                                   Line(1, "lasplit sim a --ramps 2n --corner tt", 1)]
    assert _split_comment("echo 'a # b' # c") == ("echo 'a # b' ", "#", " c")


def test_readme_has_the_two_setup_commands():
    lines = [ln.text for ln in command_lines((REPO / "README.md").read_text())]
    assert set(NOT_RUN) <= set(lines), lines


@pytest.mark.xdist_group("readme")
def test_readme_blocks_run_as_written(tmp_path):
    lines = command_lines((REPO / "README.md").read_text())
    clone = fresh_clone(tmp_path / "lasplit")
    home = tmp_path / "home"
    home.mkdir()
    status = tmp_path / "status"
    env = {k: v for k, v in os.environ.items() if not k.startswith(("VIRTUAL_ENV", "PYTHON", "PYTEST"))}
    venv_bin = str(REPO / ".venv" / "bin")
    env["PATH"] = os.pathsep.join(p for p in env["PATH"].split(os.pathsep) if p != venv_bin)
    env.update(HOME=str(home), TMPDIR="/tmp")
    # pip's download cache of this machine (what CI's own `make setup` just filled): the
    # clone's venv is made afresh, its wheels are not fetched again
    env["PIP_CACHE_DIR"] = os.environ.get("PIP_CACHE_DIR") or str(Path.home() / ".cache" / "pip")
    env.pop("LASPLIT_SHARED", None)
    log = tmp_path / "readme.log"
    with log.open("w") as out:
        subprocess.run(["bash", "-c", script(lines, status)], cwd=clone, env=env,
                       stdout=out, stderr=subprocess.STDOUT, text=True)
    got = dict(map(int, s.split()) for s in status.read_text().splitlines()) if status.exists() else {}
    text = log.read_text()
    for n, ln in enumerate(lines):
        where = f"README block {ln.block}: `{ln.text}`"
        assert n in got, f"{where} did not run\n{text[-4000:]}"
        if ln.text in NOT_RUN:
            assert got[n] == 0, f"{where} ({NOT_RUN[ln.text]}): make -n failed"
            continue
        part = text.split(f">>> {ln.text.replace(chr(39), '')}", 1)[-1].split("\n>>> ", 1)[0]
        shown = "\n".join(part.splitlines()[-TAIL:])
        assert got[n] == ln.exits, f"{where} exited {got[n]}, the README says {ln.exits}\n{shown}"
