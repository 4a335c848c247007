# SHA-256 of the views of the cells that were built before the cell families
# (lasplit.cells.family) came in: the GDS and the LEF as `lasplit build CELL --grid hd`
# writes them, and the hand schematic. Written at commit 36c1d68, before the machinery
# changed; tests/test_digests.py builds each cell again and holds the bytes equal. A
# deliberate change to one of these views changes its line here in the same commit.

[scrl_inv_1]
gds = "8695fd6f25bed41520b44ed76c90c261db9ac6b3a3c2577d266b413884ac565d"
lef = "f6959232e5bda25161de3573d52c03358867242097e5f669f736de6b5438e99d"
cdl = "6546885287c262fdc304e20756ba2b650319c56820c2893092c227b2cfd33bbf"

[scrl_nand2_1]
gds = "3350feb0768290ff9e3dca1ac59392c03ccc2de0cc0ae4cf0c36c6798ad25855"
lef = "ef3bd639906840925ebb9adbf445099bdb3f99deea71cd29dbed547581c37dcd"
cdl = "3173a95eb9cb95f13c1b717ed149e751469a09468b55a391d4093f26d73cbe29"
