#!/usr/bin/env python3
"""Print UNMET.md's rows; exit 1 with --refuse when it holds any (make release)."""
import sys
from pathlib import Path

text = (Path(__file__).resolve().parent.parent / "UNMET.md").read_text()
table = [ln for ln in text.splitlines() if ln.startswith("|")]
rows = table[2:]  # below the header and its separator
print(f"UNMET.md: {len(rows)} figure(s) not yet met")
for row in rows:
    print("  " + row)
if "--refuse" in sys.argv and rows:
    print("release refused: UNMET.md holds rows")
    sys.exit(1)
