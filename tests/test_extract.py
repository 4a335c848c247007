"""Extraction of every registered cell: the netlists that simulations and LVS read, from
Magic, checked as written; the kit counterparts' extractions beside them."""
from __future__ import annotations

import os
import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

import simcases as sc
from lasplit import tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.signoff import extract
from lasplit.sim import ngspice
from lasplit.sim.bench import read_subckt
from lasplit.spec import spec

pytestmark = pytest.mark.xdist_group("lvs")   # one xdist worker, its session fixtures

CELL = "scrl_inv_1"
DEV = spec()["devices"]
# The kit counterparts' mean propagation delay, A -> Y (the other inputs making Y depend
# on A), 10 fF, 50 ps edges, tt, as the test below measures (and prints) it: a window
# about the kit Liberty's figures (tt_025C_1v80), inv_1 62 / 90 ps fall / rise at 9.5 fF,
# 53 ps, nand2_1 83 / 104 ps at 9.1 fF, 53 ps. Wrong units of ad/as/pd/ps miss it by far.
KIT_TPD_PS = {tech.KIT_INV: (60, 100), "sky130_fd_sc_hd__nand2_1": (70, 120)}
# The kit latch (the latch's counterpart) D -> Q while transparent (GATE high), 10 fF, 50
# ps edges, tt, as test_latch_netlists_simulate measures (and prints) it: about the kit
# Liberty's figures (tt_025C_1v80) D -> Q 252 / 365 ps fall / rise at 9 fF, 53 ps.
KIT_LATCH_TPD_PS = {"sky130_fd_sc_hd__dlxtp_1": (250, 380)}
GATE_CELLS = sc.GATES                                                    # a function of the inputs
LATCH_CELLS = [c for c in sc.CELLS if get(c).family == "scrl_latch"]     # of its state (IQ)


def kit_latch(kit: str) -> tuple[str, str, str]:
    """(data input, enable, output) of a kit latch, from its group in the kit's tt Liberty
    (its latch group's data_in and enable; the output pin whose function is its state)."""
    from lasplit.signoff.block import kit_liberty
    text = kit_liberty("tt").read_text()
    start = text.index(f'cell ("{kit}")')
    group = text[start:text.find("\n    cell (", start + 1)]
    latch = re.search(r'latch\s*\(\s*"(\w+)"[^{]*\{([^}]*)\}', group)
    assert latch, f"{kit} holds no latch group"
    data = re.search(r'data_in\s*:\s*"(\w+)"', latch.group(2)).group(1)
    enable = re.search(r'enable\s*:\s*"(\w+)"', latch.group(2)).group(1)
    (out,) = [p for p, f in re.findall(r'pin \("(\w+)"\)\s*\{[^{}]*?direction\s*:\s*"output"\s*;[^{}]*?'
                                      r'function\s*:\s*"([^"]*)"', group) if f == latch.group(1)]
    return data, enable, out


@pytest.fixture(scope="session")
def build_dir(cell_build) -> Path:
    """The session's build folder; extract.cell_gds builds any cell missing from it."""
    return cell_build


@pytest.fixture
def extracted(build_dir, cell) -> Path:
    return extract.netlist(cell, "extracted", build_dir)


@pytest.fixture
def schematic_net(build_dir, cell) -> Path:
    return extract.netlist(cell, "schematic", build_dir)


@pytest.fixture
def kit_net(build_dir, cell) -> Path:
    return extract.kit_cell_netlist(get(cell).kit, build_dir)


def devices(path: Path) -> list[dict]:
    out = []
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            w = line.split()
            params = {k: float(v) for k, v in (p.split("=") for p in w if "=" in p)}
            out.append({"model": [x for x in w if "=" not in x][-1], **params})
    return out


def caps(path: Path) -> list[tuple[str, str, float]]:
    out = []
    for line in path.read_text().splitlines():
        if re.match(r"^C\S*\s", line):
            _, a, b, v = line.split()[:4]
            out.append((a, b, float(v.rstrip("f")) * 1e-15))
    return out


def subckt_ports(path: Path, top: str) -> list[str]:
    line = next(l for l in path.read_text().splitlines() if l.startswith(f".subckt {top} "))
    return line.split()[2:]


# --- the extracted cell -----------------------------------------------------------

@sc.each_cell(cells=sc.CELLS)
def test_extracted_has_the_schematic_devices(extracted, schematic_net, cell):
    """As many devices of each model as the hand schematic (the nfets at W 0.36 as the
    kit's special_nfet), each at the spec's size, with areas and perimeters in um."""
    devs = devices(extracted)
    want = Counter(d["model"] for d in devices(schematic_net))
    assert set(want) == {tech.PFET, tech.NFET_SPECIAL}
    assert Counter(d["model"] for d in devs) == want, devs
    for d in devs:
        w = DEV["pfet_w_um"] if d["model"] == tech.PFET else DEV["nfet_w_um"]
        assert d["w"] == pytest.approx(w) and d["l"] == pytest.approx(DEV["l_um"])
        # Magic writes um under the models' .option scale=1u: areas in um2, perimeters in um
        for k in ("ad", "as"):
            assert 0 < d[k] < d["w"] * 1.0, d
        for k in ("pd", "ps"):
            assert 0 < d[k] < 2 * (d["w"] + 1.0), d


@sc.each_cell(cells=sc.CELLS)
def test_extracted_ports_in_schematic_order(extracted, schematic_net, cell):
    ports = list(get(cell).ports)
    assert subckt_ports(extracted, cell) == ports
    assert subckt_ports(schematic_net, cell) == ports


@sc.each_cell(cells=sc.CELLS)
def test_extracted_has_parasitic_capacitance_and_resistance(extracted, cell):
    head = extracted.read_text().splitlines()[0]
    assert "resistance (extresist" in head and "FAILED" not in head, head
    cs = caps(extracted)
    assert len(cs) > 10 and sum(c for *_, c in cs) > 1e-15
    coupled = {n for a, b, _ in cs for n in (a, b)}
    assert set(get(cell).ports) <= {n.split(".")[0] for n in coupled}
    assert any(re.match(r"^R\S*\s", l) for l in extracted.read_text().splitlines())


@sc.each_cell(cells=sc.CELLS)
def test_extracted_inner_nets_are_the_schematics(extracted, schematic_net, cell):
    """F's inner nets (YB; the NAND2's series node S) are there by what they connect,
    as in the schematic (the simulations' inner-net check reads them so)."""
    assert set(sc.inner_nets(cell, extracted)) == set(sc.inner_nets(cell, schematic_net))
    assert len(read_subckt(extracted, cell).fets) == len(read_subckt(schematic_net, cell).fets)


@sc.each_cell(cells=sc.CELLS)
def test_capacitance_is_that_of_the_c_extraction(build_dir, extracted, tmp_path, cell):
    """R+C keeps each net's capacitance as extracted (extresist's own C is not added)."""
    conly = extract.parasitic_netlist(extract.cell_gds(cell, build_dir), cell, tmp_path, resistance=False)

    def per_net(path):
        tot = defaultdict(float)
        for a, b, c in caps(path):
            for n in (a, b):
                tot[n.split(".")[0].rstrip("#")] += c
        return tot

    a, b = per_net(extracted), per_net(conly)
    assert a.keys() == b.keys()
    for net in a:
        assert a[net] == pytest.approx(b[net], rel=1e-9, abs=1e-21), net


@sc.each_cell(cells=sc.CELLS)
def test_resistance_failure_falls_back_to_c_only(build_dir, schematic_net, tmp_path, monkeypatch, cell):
    def broken(*_):
        raise LasplitError("extresist wrote no resistor")
    monkeypatch.setattr(extract, "_merge_rc", broken)
    net = extract.parasitic_netlist(extract.cell_gds(cell, build_dir), cell, tmp_path)
    text = net.read_text()
    assert "resistance FAILED (extresist wrote no resistor)" in text.splitlines()[0]
    assert not any(re.match(r"^R\S*\s", l) for l in text.splitlines())
    assert caps(net) and len(devices(net)) == len(devices(schematic_net))


@sc.each_cell(cells=sc.CELLS)
def test_extracted_netlist_is_cached_until_the_gds_changes(build_dir, extracted, cell):
    stamp = extracted.stat().st_mtime_ns
    assert extract.netlist(cell, "extracted", build_dir) == extracted
    assert extracted.stat().st_mtime_ns == stamp
    gds = extract.cell_gds(cell, build_dir)
    older = gds.stat().st_mtime_ns - 10**9          # as if the GDS were rebuilt since
    os.utime(extracted, ns=(older, older))
    again = extract.netlist(cell, "extracted", build_dir)
    assert again.stat().st_mtime_ns > older
    assert devices(again) == devices(extracted)


# --- every netlist simulates: one ngspice session --------------------------------

@sc.each_cell(cells=GATE_CELLS)
def test_netlists_simulate(extracted, schematic_net, kit_net, tmp_path, cell):
    """Extracted and schematic cell hold FUNCTION of every input state (DC split rails, P
    on), and the extracted kit counterpart switches 10 fF from its first input at the
    speed its kit Liberty states (units of ad/as/pd/ps)."""
    mod = get(cell)
    f = mod.function()
    sch = tmp_path / "sch.spice"      # the schematic under another name, beside the extracted
    sch.write_text(schematic_net.read_text().replace(f".subckt {cell} ", f".subckt {cell}_sch "))
    fixed = {"P": "hi", "P_B": "0", "PHI": "hi", "PHI_B": "0"}
    fixed = {mod.port(r): fixed[p] for r, p in (("pass", "P"), ("pass_b", "P_B"),
                                                 ("rail_hi", "PHI"), ("rail_lo", "PHI_B"))}
    fixed.update({mod.port("power"): "hi", mod.port("nwell"): "hi", mod.port("ground"): "0",
                  mod.port("pwell"): "0"})
    lines, meas = [], []
    for k, state in enumerate(f.states()):
        for tag, sub in (("e", cell), ("s", f"{cell}_sch")):
            nets = {**fixed, **{p: "hi" if b else "0" for p, b in zip(mod.inputs, state)},
                    mod.output: f"y{tag}{k}"}
            lines.append(f"X{tag}{k} {' '.join(nets[p] for p in mod.ports)} {sub}")
            meas.append(f"meas tran y{tag}{k} find v(y{tag}{k}) at=2n")
    # the kit cell: its first input pulses, the others hold the state that makes Y depend on it
    kit = mod.kit
    other = sc.sensitized_items(cell, mod.inputs[0], 2)[0]
    rises = f(other[:0] + (1,) + other[1:]) == 1          # Y rises with the input
    kmap = {"VGND": "0", "VNB": "0", "VPB": "hi", "VPWR": "hi", "Y": "yk", mod.inputs[0]: "a",
            **{p: "hi" if b else "0" for p, b in zip(mod.inputs[1:], other[1:])}}
    lines.append(f"Xk {' '.join(kmap[p] for p in extract.kit_ports(kit))} {kit}")
    up, dn = ("rise", "fall") if rises else ("fall", "rise")
    deck = ngspice.header("tt", [extracted, sch, kit_net]) + "\n".join([
        "Vhi hi 0 1.8", *lines, "Ck yk 0 10f", "Va a 0 PULSE(0 1.8 100p 50p 50p 1n 2n)",
        ".tran 1p 2.2n", ".control", "run", *meas,
        f"meas tran tpa trig v(a) val=0.9 rise=1 targ v(yk) val=0.9 {up}=1",
        f"meas tran tpb trig v(a) val=0.9 fall=1 targ v(yk) val=0.9 {dn}=1",
        "quit", ".endc", ".end", ""])
    m = ngspice.run(deck, tmp_path / "sim", "netlists").measures
    vdd = 1.8
    for k, state in enumerate(f.states()):
        for tag in "es":
            v = m[f"y{tag}{k}"]
            if f(state):
                assert v > spec()["levels"]["high_min"] * vdd, (state, tag, m)
            else:
                assert v < spec()["levels"]["low_max"] * vdd, (state, tag, m)
    tpd = (m["tpa"] + m["tpb"]) / 2
    lo, hi = KIT_TPD_PS[kit]
    print(f"{kit}: {mod.inputs[0]} -> Y {m['tpa'] * 1e12:.1f} / {m['tpb'] * 1e12:.1f} ps")
    assert lo * 1e-12 < tpd < hi * 1e-12, tpd


@sc.each_cell(cells=LATCH_CELLS)
def test_latch_netlists_simulate(extracted, schematic_net, kit_net, tmp_path, cell):
    """Extracted and schematic latch pass each data input's level to Y while its gate is
    on (nfet gate at vdd, pfet gate at 0) and the other gate off, the other data input at
    the other level, both levels (DC); and the extracted kit latch, transparent (its enable
    high), switches 10 fF from its data input at the speed its kit Liberty states (units
    of ad/as/pd/ps)."""
    mod = get(cell)
    sch = tmp_path / "sch.spice"      # the schematic under another name, beside the extracted
    sch.write_text(schematic_net.read_text().replace(f".subckt {cell} ", f".subckt {cell}_sch "))
    supplies = {mod.port("power"): "hi", mod.port("nwell"): "hi", mod.port("ground"): "0",
                mod.port("pwell"): "0"}
    sides = {"fwd": ("fwd_data", "fwd_gate", "fwd_gate_b"), "rev": ("rev_data", "rev_gate", "rev_gate_b")}
    lines, meas, want = [], [], {}
    for side, (data, gate, gate_b) in sides.items():
        other = next(v for k, v in sides.items() if k != side)
        for bit in (0, 1):
            for tag, sub in (("e", cell), ("s", f"{cell}_sch")):
                name = f"y{tag}{side}{bit}"
                nets = {**supplies, mod.port(data): "hi" if bit else "0", mod.port(gate): "hi",
                        mod.port(gate_b): "0", mod.port(other[0]): "0" if bit else "hi",
                        mod.port(other[1]): "0", mod.port(other[2]): "hi", mod.output: name}
                lines.append(f"X{name} {' '.join(nets[p] for p in mod.ports)} {sub}")
                meas.append(f"meas tran {name} find v({name}) at=2n")
                want[name] = bit
    kit = mod.kit
    data, enable, out = kit_latch(kit)
    kmap = {"VGND": "0", "VNB": "0", "VPB": "hi", "VPWR": "hi", data: "a", enable: "hi", out: "yk"}
    lines.append(f"Xk {' '.join(kmap[p] for p in extract.kit_ports(kit))} {kit}")
    deck = ngspice.header("tt", [extracted, sch, kit_net]) + "\n".join([
        "Vhi hi 0 1.8", *lines, "Ck yk 0 10f", "Va a 0 PULSE(0 1.8 100p 50p 50p 1n 2n)",
        ".tran 1p 2.2n", ".control", "run", *meas,
        "meas tran tpa trig v(a) val=0.9 rise=1 targ v(yk) val=0.9 rise=1",
        "meas tran tpb trig v(a) val=0.9 fall=1 targ v(yk) val=0.9 fall=1",
        "quit", ".endc", ".end", ""])
    m = ngspice.run(deck, tmp_path / "sim", "netlists").measures
    vdd = 1.8
    for name, bit in want.items():
        if bit:
            assert m[name] > spec()["levels"]["high_min"] * vdd, (name, m)
        else:
            assert m[name] < spec()["levels"]["low_max"] * vdd, (name, m)
    tpd = (m["tpa"] + m["tpb"]) / 2
    lo, hi = KIT_LATCH_TPD_PS[kit]
    print(f"{kit}: {data} -> {out} ({enable} high) {m['tpa'] * 1e12:.1f} / {m['tpb'] * 1e12:.1f} ps")
    assert lo * 1e-12 < tpd < hi * 1e-12, tpd


# --- the kit reference ---------------------------------------------------------------

@sc.each_cell(cells=sc.CELLS)
def test_kit_cell_ports_as_in_kit_spice(kit_net, cell):
    """The kit counterpart: its ports as the kit SPICE orders them, the cell's inputs and
    Y among them (a kit latch's data input, enable and output); its devices as the kit
    SPICE has them; capacitance, no resistance."""
    mod = get(cell)
    kit = mod.kit
    ports = extract.kit_ports(kit)
    if mod.function().stateful:       # a kit latch: its data input and enable, its output Q
        data, enable, out = kit_latch(kit)
        assert subckt_ports(kit_net, kit) == ports == sorted([data, enable]) + ["VGND", "VNB", "VPB", "VPWR", out]
    else:
        assert subckt_ports(kit_net, kit) == ports == sorted(mod.inputs) + ["VGND", "VNB", "VPB", "VPWR", "Y"]
    kit_devs = [l for l in extract.kit_subckt(kit).splitlines() if l.startswith("X")]
    assert len(devices(kit_net)) == len(kit_devs) and caps(kit_net)
    assert "no resistance" in kit_net.read_text().splitlines()[0]


# --- bad input -----------------------------------------------------------------------

def test_unknown_kind_is_refused(build_dir):
    with pytest.raises(LasplitError, match="unknown netlist kind 'layout'"):
        extract.netlist(CELL, "layout", build_dir)


def test_unknown_cell_is_refused(build_dir):
    with pytest.raises(LasplitError, match="unknown cell"):
        extract.netlist("scrl_nope_1", "schematic", build_dir)


def test_unknown_kit_cell_is_refused(tmp_path):
    with pytest.raises(LasplitError, match="not found in the kit SPICE"):
        extract.kit_cell_netlist("sky130_fd_sc_hd__nope_1", tmp_path)


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(LasplitError, match="GDS missing"):
        extract.lvs_netlist(tmp_path / "none.gds", CELL, tmp_path)


def test_missing_top_cell_is_refused(build_dir, tmp_path):
    """Magic would make an empty cell of that name and extract nothing, silently."""
    with pytest.raises(LasplitError, match="cell scrl_nope not found"):
        extract.lvs_netlist(extract.cell_gds(CELL, build_dir), "scrl_nope", tmp_path)


def test_port_mismatch_is_refused():
    text = ".subckt c A Y VGND\nX0 Y A VGND VGND m w=1 l=1\n.ends\n"
    assert extract.with_ports(text, "c", ["VGND", "A", "Y"], "t").splitlines()[0] == ".subckt c VGND A Y"
    with pytest.raises(LasplitError, match=r"missing \['VPWR'\]"):
        extract.with_ports(text, "c", ["A", "Y", "VGND", "VPWR"], "t")


def test_capacitors_in_one_order():
    """Magic writes the same capacitors starting anywhere in its table: the netlist the
    benches read is the same text whichever order they came in (energies summed in deck
    order moved in their 4th digit)."""
    from lasplit.signoff.extract import canonical_caps
    head, tail = "* x\n.subckt c a y\nM0 y a 0 0 nfet\n", ".ends\n"
    caps = ["C5 y 0 1.2f", "C9 a y 0.3f", "C2 0 a 0.7f"]
    one = canonical_caps(head + "\n".join(caps) + "\n" + tail)
    two = canonical_caps(head + "\n".join(caps[1:] + caps[:1]) + "\n" + tail)
    assert one == two
    assert "C0 0 a 0.7f" in one and "M0 y a 0 0 nfet" in one and one.endswith(".ends\n")
    assert canonical_caps(head + "C1 y 0 2f\n" + tail) != canonical_caps(head + "C1 y 0 3f\n" + tail)
