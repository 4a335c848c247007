"""Extraction: the netlists that simulations and LVS read, from Magic, checked as written."""
from __future__ import annotations

import os
import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from lasplit import tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.signoff import extract
from lasplit.sim import ngspice
from lasplit.spec import spec

pytestmark = pytest.mark.xdist_group("lvs")   # one xdist worker, its session fixtures

CELL = "scrl_inv_1"
KIT_INV = tech.KIT_INV
DEV = spec()["devices"]


@pytest.fixture(scope="session")
def build_dir(cell_build) -> Path:
    return cell_build


@pytest.fixture(scope="session")
def extracted(build_dir) -> Path:
    return extract.netlist(CELL, "extracted", build_dir)


@pytest.fixture(scope="session")
def schematic_net(build_dir) -> Path:
    return extract.netlist(CELL, "schematic", build_dir)


@pytest.fixture(scope="session")
def kit_net(build_dir) -> Path:
    return extract.kit_cell_netlist(KIT_INV, build_dir)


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

def test_extracted_has_the_four_devices(extracted):
    devs = devices(extracted)
    assert len(devs) == 4, devs
    kinds = Counter(d["model"] for d in devs)
    assert kinds == {tech.PFET: 2, tech.NFET_SPECIAL: 2}
    for d in devs:
        w = DEV["pfet_w_um"] if d["model"] == tech.PFET else DEV["nfet_w_um"]
        assert d["w"] == pytest.approx(w) and d["l"] == pytest.approx(DEV["l_um"])
        # Magic writes um under the models' .option scale=1u: areas in um2, perimeters in um
        for k in ("ad", "as"):
            assert 0 < d[k] < d["w"] * 1.0, d
        for k in ("pd", "ps"):
            assert 0 < d[k] < 2 * (d["w"] + 1.0), d


def test_extracted_ports_in_schematic_order(extracted, schematic_net):
    ports = list(get(CELL).PORTS)
    assert subckt_ports(extracted, CELL) == ports
    assert subckt_ports(schematic_net, CELL) == ports


def test_extracted_has_parasitic_capacitance_and_resistance(extracted):
    head = extracted.read_text().splitlines()[0]
    assert "resistance (extresist" in head and "FAILED" not in head, head
    cs = caps(extracted)
    assert len(cs) > 10 and sum(c for *_, c in cs) > 1e-15
    coupled = {n for a, b, _ in cs for n in (a, b)}
    assert set(get(CELL).PORTS) <= {n.split(".")[0] for n in coupled}
    assert any(re.match(r"^R\S*\s", l) for l in extracted.read_text().splitlines())


def test_capacitance_is_that_of_the_c_extraction(build_dir, extracted, tmp_path):
    """R+C keeps each net's capacitance as extracted (extresist's own C is not added)."""
    conly = extract.parasitic_netlist(extract.cell_gds(CELL, build_dir), CELL, tmp_path, resistance=False)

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


def test_resistance_failure_falls_back_to_c_only(build_dir, tmp_path, monkeypatch):
    def broken(*_):
        raise LasplitError("extresist wrote no resistor")
    monkeypatch.setattr(extract, "_merge_rc", broken)
    net = extract.parasitic_netlist(extract.cell_gds(CELL, build_dir), CELL, tmp_path)
    text = net.read_text()
    assert "resistance FAILED (extresist wrote no resistor)" in text.splitlines()[0]
    assert not any(re.match(r"^R\S*\s", l) for l in text.splitlines())
    assert caps(net) and len(devices(net)) == 4


def test_extracted_netlist_is_cached_until_the_gds_changes(build_dir, extracted):
    stamp = extracted.stat().st_mtime_ns
    assert extract.netlist(CELL, "extracted", build_dir) == extracted
    assert extracted.stat().st_mtime_ns == stamp
    gds = extract.cell_gds(CELL, build_dir)
    older = gds.stat().st_mtime_ns - 10**9          # as if the GDS were rebuilt since
    os.utime(extracted, ns=(older, older))
    again = extract.netlist(CELL, "extracted", build_dir)
    assert again.stat().st_mtime_ns > older
    assert devices(again) == devices(extracted)


# --- every netlist simulates: one ngspice session --------------------------------

def test_netlists_simulate(extracted, schematic_net, kit_net, tmp_path):
    """Extracted and schematic scrl_inv_1 hold their outputs (DC split rails), and the
    extracted kit inv_1 switches 10 fF at the notes' speed (units of ad/as/pd/ps)."""
    sch = tmp_path / "sch.spice"      # the schematic under another name, beside the extracted
    sch.write_text(schematic_net.read_text().replace(f".subckt {CELL} ", f".subckt {CELL}_sch "))
    deck = ngspice.header("tt", [extracted, sch, kit_net]) + f"""
Vhi hi 0 1.8
* ports: A P P_B PHI PHI_B VGND VNB VPB VPWR Y; P on, PHI high, PHI_B low
X0 0 hi 0 hi 0 0 0 hi hi ye0 {CELL}
X1 hi hi 0 hi 0 0 0 hi hi ye1 {CELL}
X2 0 hi 0 hi 0 0 0 hi hi ys0 {CELL}_sch
X3 hi hi 0 hi 0 0 0 hi hi ys1 {CELL}_sch
Xk a 0 0 hi hi yk {KIT_INV}
Ck yk 0 10f
Va a 0 PULSE(0 1.8 100p 50p 50p 1n 2n)
.tran 1p 2.2n
.control
run
meas tran ye0 find v(ye0) at=2n
meas tran ye1 find v(ye1) at=2n
meas tran ys0 find v(ys0) at=2n
meas tran ys1 find v(ys1) at=2n
meas tran tphl trig v(a) val=0.9 rise=1 targ v(yk) val=0.9 fall=1
meas tran tplh trig v(a) val=0.9 fall=1 targ v(yk) val=0.9 rise=1
quit
.endc
.end
"""
    m = ngspice.run(deck, tmp_path / "sim", "netlists").measures
    vdd = 1.8
    for k in ("ye0", "ys0"):
        assert m[k] > spec()["levels"]["high_min"] * vdd, m
    for k in ("ye1", "ys1"):
        assert m[k] < spec()["levels"]["low_max"] * vdd, m
    tpd = (m["tphl"] + m["tplh"]) / 2
    assert 60e-12 < tpd < 100e-12, tpd      # notes: 79 ps (combined models, tt)


# --- the kit reference ---------------------------------------------------------------

def test_kit_cell_ports_as_in_kit_spice(kit_net):
    assert subckt_ports(kit_net, KIT_INV) == extract.kit_ports(KIT_INV) == \
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(devices(kit_net)) == 2 and caps(kit_net)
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
