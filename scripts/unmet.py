#!/usr/bin/env python3
"""Print UNMET.md's rows; exit 1 with --refuse when it holds any (make release).

Usage: unmet.py [--refuse] [PATH]   (PATH defaults to the repository's UNMET.md)
"""
import sys
from pathlib import Path

args = [a for a in sys.argv[1:] if a != "--refuse"]
path = Path(args[0]) if args else Path(__file__).resolve().parent.parent / "UNMET.md"
table = [ln for ln in path.read_text().splitlines() if ln.startswith("|")]
if len(table) < 2 or not set(table[1].replace("|", "").strip()) <= set("-: "):
    print(f"{path}: no table with a header and its separator row")
    sys.exit(2)
rows = table[2:]  # below the header and its separator
print(f"UNMET.md: {len(rows)} figure(s) not yet met")
for row in rows:
    print("  " + row)
if "--refuse" in sys.argv and rows:
    print("release refused: UNMET.md holds rows")
    sys.exit(1)
