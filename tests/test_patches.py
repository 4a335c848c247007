"""The deliberate test bugs (tests/patches) and the applier that plants them in a copy.

Every patch file says, in its first lines, that it is a deliberate test bug (or the edit
just inside a limit) and what it breaks, and is a whole one-file unified diff. The
applier (tests/patches.py) writes a patched copy and leaves its source as it was; a hunk
that does not stand at its line, counts that disagree with the hunk, a patch with no
hunk or no header, and a patch aimed at its own source are each refused.
"""
from __future__ import annotations

import pytest

import patches
from patches import PatchError

SOURCE = "".join(f"line {k}\n" for k in range(1, 11))
HEAD = "# Deliberate test bug: line 5 says five (a case of this test).\n# Applied to a copy.\n"
GOOD = HEAD + """--- a/s.txt
+++ b/s.txt
@@ -4,3 +4,3 @@
 line 4
-line 5
+five
 line 6
"""


def _files(tmp_path, patch_text: str):
    src, patch = tmp_path / "s.txt", tmp_path / "p.patch"
    src.write_text(SOURCE)
    patch.write_text(patch_text)
    return src, patch


def test_every_patch_says_it_is_a_test_bug():
    found = sorted(patches.PATCHES.rglob("*.patch"))
    assert found, f"no patch under {patches.PATCHES}"
    for p in found:
        head = patches.header(p)
        assert len(head) >= 2 and "never to the product" in " ".join(head), p
        assert patches.hunks(p), p
    assert not [p for p in patches.PATCHES.rglob("*") if p.is_file() and p.suffix != ".patch"]


def test_applies_to_a_copy(tmp_path):
    """Just inside: the hunk at its line. The copy changes, the source does not."""
    src, patch = _files(tmp_path, GOOD)
    out = patches.apply(patch, src, tmp_path / "copy" / "s.txt")
    assert out.read_text() == SOURCE.replace("line 5\n", "five\n")
    assert src.read_text() == SOURCE


@pytest.mark.parametrize("case,words", [
    ("context garbled", "does not apply"),           # a hunk that does not match
    ("removed line garbled", "does not apply"),
    ("one line off", "does not apply"),               # the hunk's lines, a line from its place
    ("past the end", "end of file"),
    ("count too high", "header says"),
    ("no hunk", "no hunk"),
    ("no header", "Deliberate test bug"),
    ("header not a test bug", "Deliberate test bug"),
    ("no +++", "followed by"),
    ("not a hunk", "no hunk header"),
])
def test_garbled_patch_is_refused(tmp_path, case, words):
    text = {
        "context garbled": GOOD.replace(" line 4", " line 44"),
        "removed line garbled": GOOD.replace("-line 5", "-line 55"),
        "one line off": GOOD.replace("@@ -4,3 +4,3 @@", "@@ -5,3 +5,3 @@"),
        "past the end": HEAD + "--- a/s.txt\n+++ b/s.txt\n@@ -10,2 +10,2 @@\n line 10\n-line 11\n+eleven\n",
        "count too high": GOOD.replace("@@ -4,3 +4,3 @@", "@@ -4,4 +4,4 @@"),
        "no hunk": HEAD + "--- a/s.txt\n+++ b/s.txt\n",
        "no header": GOOD[len(HEAD):],
        "header not a test bug": "# line 5 says five\n" + GOOD[len(HEAD):],
        "no +++": GOOD.replace("+++ b/s.txt\n", ""),
        "not a hunk": GOOD + "garbage\n",
    }[case]
    src, patch = _files(tmp_path, text)
    with pytest.raises(PatchError, match=words):
        patches.apply(patch, src, tmp_path / "copy.txt")
    assert not (tmp_path / "copy.txt").exists() and src.read_text() == SOURCE


def test_two_hunks_in_order_and_no_overlap(tmp_path):
    two = HEAD + "--- a/s.txt\n+++ b/s.txt\n@@ -2 +2 @@\n-line 2\n+two\n@@ -9 +9 @@\n-line 9\n+nine\n"
    src, patch = _files(tmp_path, two)
    assert patches.apply(patch, src, tmp_path / "c.txt").read_text() == \
        SOURCE.replace("line 2\n", "two\n").replace("line 9\n", "nine\n")
    swapped = HEAD + "--- a/s.txt\n+++ b/s.txt\n@@ -9 +9 @@\n-line 9\n+nine\n@@ -2 +2 @@\n-line 2\n+two\n"
    patch.write_text(swapped)
    with pytest.raises(PatchError, match="overlaps"):
        patches.apply(patch, src, tmp_path / "d.txt")


def test_never_writes_its_source(tmp_path):
    src, patch = _files(tmp_path, GOOD)
    with pytest.raises(PatchError, match="patch a copy"):
        patches.apply(patch, src, src)
    assert src.read_text() == SOURCE


def test_a_missing_patch_is_named(tmp_path):
    with pytest.raises(PatchError, match="no such patch"):
        patches.path("stimulus/none.patch")
