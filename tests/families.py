"""The test modules that carry each cell family's cells beyond the layout side (which runs
on every registered cell): the bench, the extracted cell's behaviour, the rule audit, the
Liberty against an independent bench, the Verilog model, the datasheet. One table, read
by tests/test_cells.py (every registered cell's family has its modules) and by
scripts/benchmark.py (a family module's tests count as its cells' cost)."""
FAMILY_TESTS = {
    "scrl_gate": ("test_sim", "test_model", "test_rules", "test_optional", "test_energy",
                  "test_liberty", "test_verilog", "test_datasheet"),
    "scrl_latch": ("test_latch", "test_latch_liberty", "test_latch_sta", "test_latch_verilog",
                   "test_datasheet_latch"),
}
