"""layout/reduce.py: fingers merged with their areas on the right side, dummies dropped, the rest kept."""

import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("reduce", pathlib.Path(__file__).parents[1] / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

NETLIST = """* core, extracted by Magic
.subckt core A B AVDD AVSS
X0 D G S AVSS sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=10u l=1u pre_layout=0
X1 S G D AVSS sg13_hv_nmos ad=2p pd=5u as=1p ps=3u w=10u l=1u pre_layout=0
X2 D G S AVSS sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=10u l=2u pre_layout=0
X3 AVDD AVDD AVDD AVDD sg13_hv_pmos ad=1p pd=3u as=1p ps=3u w=10u l=1u pre_layout=0
X4 A B AVSS rppd l=35u w=0.5u
Cw0 D AVSS 1.5e-15
.ends""".splitlines()


def test_fingers_merge_with_areas_on_their_own_side_and_dummies_go():
    out, (read, written, dropped) = reduce.reduce(NETLIST)
    assert (read, written, dropped) == (4, 2, 1)
    merged = [line for line in out if line.startswith("X0 ")][0].split()
    params = dict(item.split("=") for item in merged[6:])
    assert merged[1:4] == ["D", "G", "S"]
    assert float(params["w"]) == pytest.approx(20e-6) and params["ng"] == "2"
    # drain D: 1p from X0's drain and 1p from X1's source; source S: 2p + 2p
    assert float(params["ad"]) == pytest.approx(2e-12) and float(params["as"]) == pytest.approx(4e-12)
    assert float(params["pd"]) == pytest.approx(6e-6) and float(params["ps"]) == pytest.approx(10e-6)
    # another length stays apart; resistors, capacitors and the subcircuit lines are kept as they were
    assert any(line.startswith("X2 ") for line in out)
    assert "X4 A B AVSS rppd l=35u w=0.5u" in out and "Cw0 D AVSS 1.5e-15" in out and out[-1] == ".ends"


def test_a_transistor_without_its_size_stops_it(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 D G S AVSS sg13_hv_nmos l=1u\n")
    assert reduce.main(["reduce.py", str(bad), str(tmp_path / "out.spice")]) == 1


def test_no_transistor_stops_it(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("Cw0 D AVSS 1.5e-15\n")
    assert reduce.main(["reduce.py", str(empty), str(tmp_path / "out.spice")]) == 1
