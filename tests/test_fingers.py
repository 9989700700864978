import pytest

from conftest import CASES
from ilitra import fingers


def merged():
    return fingers.merge((CASES / "fingers.spice").read_text().split("\n"))


def device(lines, gate):
    found = [line.split() for line in lines if line.startswith("Xfinger") and line.split()[2] == gate]
    assert len(found) == 1
    words = found[0]
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_on_one_gate_become_one_device():
    terminals, values = device(merged(), "g")
    assert terminals == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert values["ng"] == "2"
    assert float(values["w"]) == pytest.approx(4e-6)
    # X1 is written with b as its drain: its areas are swapped onto the a side
    assert float(values["ad"]) == pytest.approx(0.76e-12)
    assert float(values["as"]) == pytest.approx(0.8e-12)
    assert float(values["pd"]) == pytest.approx(4.76e-6)
    assert values["pre_layout"] == "0"


def test_other_gate_and_resistor_stay_apart():
    lines = merged()
    terminals, values = device(lines, "h")
    assert values["ng"] == "1" and float(values["w"]) == pytest.approx(3e-6)
    assert any(line.startswith("X3 a b vss rppd") for line in lines)


def test_parallel_wiring_is_summed_in_either_order():
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in merged() if line.startswith("Cwire")}
    assert capacitors == pytest.approx({("a", "vss"): 4e-15, ("a", "b"): 1e-15})


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos w=2u l 0.13u"])
    with pytest.raises(ValueError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos w=2q l=0.13u"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        fingers.main([str(empty), str(tmp_path / "out.spice")])
