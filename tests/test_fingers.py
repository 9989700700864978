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


def test_devices_take_their_schematic_names():
    names = fingers.device_names(CASES / "fingers_schematic.spice", "top")
    lines = fingers.merge((CASES / "fingers.spice").read_text().split("\n"), names)
    assert any(line.startswith("Xxone_xm1 a g b vss sg13_lv_nmos") for line in lines)
    # the schematic's h is xone's own net, so the extracted h matches nothing and keeps its finger name
    assert any(line.startswith("Xfinger") and line.split()[2] == "h" for line in lines)


def test_flat_nets_follow_the_hierarchy():
    flat = {device[0]: device[1:5] for device in fingers.transistors(CASES / "fingers_schematic.spice", "top")}
    assert flat == {"xone_xm1": ("a", "g", "b", "vss"), "xone_xm2": ("a", "xone_h", "b", "vss")}


def test_devices_that_two_instances_share_stay_unnamed():
    names = fingers.device_names(CASES / "fingers_schematic.spice", "twice")
    lines = fingers.merge((CASES / "fingers.spice").read_text().split("\n"), names)
    assert not any(line.startswith("Xxone") or line.startswith("Xxtwo") for line in lines)


def test_missing_schematic_top_fails():
    with pytest.raises(ValueError):
        fingers.device_names(CASES / "fingers_schematic.spice", "nocell")


def test_floating_bodies_go_to_ground():
    lines = [".subckt cell a b vss", "X3 a b vss rppd l=10u w=0.5u b=0", "Cw0 body a 2f", "Cw1 body vss 1f",
             "Cw2 a vss 1f", "Cw3 body other 3f", "Cw4 other b 1e-15", "Rfloat0 body 0 1e15", ".ends cell"]
    merged = fingers.merge(lines)
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in merged if line.startswith("Cwire")}
    assert capacitors == pytest.approx({("a", "vss"): 3e-15, ("other", "vss"): 3e-15, ("b", "other"): 1e-15})
    assert not any("body" in line or line.startswith("Rfloat") for line in merged)


def test_a_real_resistor_to_ground_stays():
    lines = ["Rload a 0 1e3", "Cw0 a b 1f"]
    assert "Rload a 0 1e3" in fingers.merge(lines)
