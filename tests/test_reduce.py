"""layout/reduce.py: parallel fingers joined, with known sums, on tests/cases/reduce_fingers.spice."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "reduce_fingers.spice"
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def run(tmp_path, ports="vdd vss a y", text=None):
    source = tmp_path / "in.spice"
    source.write_text(CASE.read_text() if text is None else text)
    out = tmp_path / "out.spice"
    reduce.main(str(source), str(out), "core", ports)
    return out.read_text()


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("xm"):
            params = dict(word.split("=") for word in words[6:])
            found.append((words[1:6], {key: float(value) for key, value in params.items()}))
    return found


def test_two_fingers_either_way_round_are_one_instance(tmp_path):
    pmos = [d for d in devices(run(tmp_path)) if d[0][4] == "sg13_hv_pmos"]
    assert len(pmos) == 1
    (drain, gate, source, bulk, _), params = pmos[0]
    assert (drain, gate, source, bulk) == ("y", "a", "n_n1_", "vdd")
    assert params["ng"] == 2
    assert params["w"] == pytest.approx(10e-6)
    assert params["l"] == pytest.approx(0.5e-6)
    # um2 on y: 1.0 as X0's drain and 4.0 as X1's source; on n1: 2.0 and 3.0
    assert params["ad"] == pytest.approx(5.0e-12)
    assert params["as"] == pytest.approx(5.0e-12)
    assert params["pd"] == pytest.approx(14e-6)
    assert params["ps"] == pytest.approx(14e-6)
    assert params["pre_layout"] == 0


def test_unequal_junctions_keep_their_nets(tmp_path):
    text = CASE.read_text().replace("X1 n1# a y vdd sg13_hv_pmos ad=3.0p pd=8u as=4.0p ps=10u",
                                    "X1 n1# a y vdd sg13_hv_pmos ad=7.0p pd=8u as=0.5p ps=10u")
    (drain, _, source, _, _), params = [d for d in devices(run(tmp_path, text=text))
                                        if d[0][4] == "sg13_hv_pmos"][0]
    assert (drain, source) == ("y", "n_n1_")
    assert params["ad"] == pytest.approx(1.5e-12)   # 1.0 + 0.5 um2 on y
    assert params["as"] == pytest.approx(9.0e-12)   # 2.0 + 7.0 um2 on n1


def test_other_gate_and_dummies(tmp_path):
    nmos = [d for d in devices(run(tmp_path)) if d[0][4] == "sg13_hv_nmos"]
    assert len(nmos) == 2
    (switch, dummy) = sorted(nmos, key=lambda d: d[0][0] == "vss")
    assert switch[0][:4] == ["y", "n_n1_", "vss", "vss"] and switch[1]["ng"] == 1
    assert dummy[1]["ng"] == 2 and dummy[1]["w"] == pytest.approx(4e-6)
    # 2.0 + 2.0 + 1.0 + 1.0 um2 of junction on vss, half on each side
    assert dummy[1]["ad"] == pytest.approx(3.0e-12) and dummy[1]["as"] == pytest.approx(3.0e-12)


def test_ports_in_the_order_given_and_inner_nets_renamed(tmp_path):
    netlist = run(tmp_path)
    assert ".subckt core vdd vss a y" in netlist
    assert "C0 n_n1_ vss 2.5f" in netlist
    assert "C1 y n_xr_R1 0.3f" in netlist
    assert "X5 n_n1_ vdd cap_cmim l=10u w=10u" in netlist
    assert "X6 n_xr_R1 vss vss rppd l=20u w=0.5u" in netlist
    assert "#" not in netlist


def test_missing_port_fails(tmp_path):
    with pytest.raises(ValueError, match="ports differ"):
        run(tmp_path, ports="vdd vss a")


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        run(tmp_path, text=CASE.read_text().replace("w=2u l=0.6u\nX3", "w=2x l=0.6u\nX3"))
    with pytest.raises(ValueError, match="no complete .subckt"):
        run(tmp_path, text=CASE.read_text().replace(".ends", ""))
    with pytest.raises(ValueError, match="has no as"):
        run(tmp_path, text=CASE.read_text().replace("as=1.5p ", ""))
    with pytest.raises(FileNotFoundError):
        reduce.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "core", "a")
