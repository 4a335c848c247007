#!/usr/bin/env python3
"""Time by gate from pytest's JUnit report (sum of setup + call + teardown per module).

Reported for CI's log; never asserted. Usage: test_times.py build/ci/junit.xml
"""
import sys
import xml.etree.ElementTree as ET
from collections import defaultdict

GATES = {
    "test_drc": "1 DRC", "test_lvs": "2 LVS", "test_extract": "2 LVS (extraction)",
    "test_sim": "3 extracted simulation", "test_model": "3 extracted simulation (model)",
    "test_rules": "4 rule audit", "test_energy": "5 energy", "test_liberty": "6 Liberty",
    "test_lef": "7 LEF", "test_xor": "8 XOR", "test_block": "9 block",
    "test_datasheet": "datasheet", "test_layout": "layout template", "test_cli": "command line",
    "test_spec": "spec", "test_pool": "6 Liberty (pool)", "test_cells": "cells (registry, functions)",
    "test_stick": "layout stick rows", "test_access": "7 pin access",
    "test_optional": "4 split network (static path, floating, the hold pfet cut by a patch)",
    "test_patches": "deliberate test bugs (the patch applier)",
}

times, counts = defaultdict(float), defaultdict(int)
for case in ET.parse(sys.argv[1]).getroot().iter("testcase"):
    module = case.get("classname", "").split(".")[-1]
    gate = GATES.get(module, module)
    times[gate] += float(case.get("time", 0))
    counts[gate] += 1
print("=== test time by gate (summed over workers)")
for gate in sorted(times):
    print(f"  {gate:<32} {times[gate]:7.1f} s  {counts[gate]:4d} tests")
