import pytest

from ilitra import command


def test_extracted_core_replaces_the_schematic_core(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* kit\n")
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    netlist.write_text(".subckt ring n1 n2 n3 vb vtail vss\n.ends ring\n")
    schematic = command.circuit()
    assert schematic.count(".subckt ilitra_core") == 1
    assert "xring n1 n2 n3" in schematic

    netlist.write_text(".subckt ilitra_core ref0_p n1\nC1 n1 0 1f\n.ends ilitra_core\n")
    extracted = command.circuit()
    assert "xring n1 n2 n3" not in extracted
    assert ".subckt ilitra " in extracted


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(OSError):
        command.circuit()
