import stat
from pathlib import Path

import pytest

from wucml.char import pex
from wucml.char.pex import PexError, prepare, subcircuit

FIXTURE = (Path(__file__).parent / "cases" / "pex" / "kpex_tiny_buf.spice").read_text()
CDL = (Path(__file__).parent / "cases" / "pex" / "tiny_buf.cdl").read_text()
ORDER = "A A_N Y Y_N VBN VBP VDD VSS".split()


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# PORT ORDER

def test_fixture_is_in_another_order():
    ports, _ = subcircuit(FIXTURE, "tiny_buf", "fixture")
    assert ports[:-1] != ORDER and sorted(ports[:-1]) == sorted(ORDER)


def test_ports_follow_the_cdl_by_name():
    text = prepare(FIXTURE, CDL, "tiny_buf")
    assert lines(text)[0] == ".subckt tiny_buf " + " ".join(ORDER)
    # the nets inside keep their names, so each port binds to the net of the same name
    assert "X1 Y_N A \\$3 VSS sg13_lv_nmos" in text
    assert "X2 Y A_N \\$3 VSS sg13_lv_nmos" in text
    assert "X3 \\$3 VBN VSS VSS sg13_lv_nmos" in text


def test_reorder_does_not_depend_on_the_kpex_order():
    swapped = FIXTURE.replace(".SUBCKT tiny_buf VSS VBN Y_N Y A A_N VDD VBP sub!",
                              ".SUBCKT tiny_buf sub! VBP VDD A_N A Y Y_N VBN VSS")
    assert prepare(swapped, CDL, "tiny_buf") == prepare(FIXTURE, CDL, "tiny_buf")


def test_missing_port_fails():
    text = FIXTURE.replace(" VDD VBP sub!", " VDD sub!")
    with pytest.raises(PexError, match="lacks the CDL port.* VBP"):
        prepare(text, CDL, "tiny_buf")


def test_extra_port_fails():
    text = FIXTURE.replace(" VDD VBP sub!", " VDD VBP sub! SPARE")
    with pytest.raises(PexError, match="SPARE that the CDL lacks"):
        prepare(text, CDL, "tiny_buf")


def test_port_named_twice_fails():
    text = FIXTURE.replace(" VDD VBP sub!", " VDD VBP VBP sub!")
    with pytest.raises(PexError, match="names a port twice"):
        prepare(text, CDL, "tiny_buf")


# TIES AND DEVICES

def test_substrate_and_well_are_tied():
    text = prepare(FIXTURE, CDL, "tiny_buf")
    assert "sub!" not in text and "\\$9" not in text
    assert "X5 Y_N VBP VDD VDD sg13_lv_pmos" in text
    assert "Cext_2 VDD Y 0.112991f" in text
    assert "Cext_3 \\$3 VSS 0.574284f" in text


def test_caps_that_become_one_node_are_dropped():
    text = prepare(FIXTURE, CDL, "tiny_buf")
    assert "Cext_1 " not in text and "Cext_6 " not in text
    assert sum(line.startswith("Cext") for line in lines(text)) == 7


def test_every_mos_is_marked_as_drawn():
    text = prepare(FIXTURE, CDL, "tiny_buf")
    devices = [line for line in lines(text) if line.startswith("X")]
    assert len(devices) == 6
    assert all(line.endswith("pre_layout=0") for line in devices)
    assert all("$" not in line.split()[0] for line in devices)


def test_continuations_are_joined():
    text = prepare(FIXTURE, CDL, "tiny_buf")
    assert "as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0" in text


def test_missing_finger_fails():
    text = FIXTURE.replace("X$4 VSS VBN", "* X$4 VSS VBN").replace("+ ps=2.38e-06 pd=4.68e-06\nX$5", "X$5")
    with pytest.raises(PexError, match="kpex found .*sg13_lv_nmos': 3.* the CDL holds .*sg13_lv_nmos': 4"):
        prepare(text, CDL, "tiny_buf")


def test_extra_device_model_fails():
    text = FIXTURE.replace("Cext_1 ", "X$7 Y VDD VSS rppd w=5e-07 l=2e-06 ps=0 b=0 m=1\nCext_1 ")
    with pytest.raises(PexError, match="rppd"):
        prepare(text, CDL, "tiny_buf")


def test_well_without_vdd_port_fails():
    text = FIXTURE.replace(" VDD VBP sub!", " VBP sub!").replace(" VDD ", " PWR ")
    with pytest.raises(PexError, match="no VDD port to tie its NWell to"):
        prepare(text, CDL.replace(" VDD VSS\n", " VSS\n", 1), "tiny_buf")


# GARBLED NETLISTS

@pytest.mark.parametrize("text, message", [
    ("", "0 subcircuits named tiny_buf"),
    ("* nothing here\n.end\n", "0 subcircuits named tiny_buf"),
    (FIXTURE + FIXTURE, "2 subcircuits named tiny_buf"),
    (FIXTURE.replace(".ENDS tiny_buf", ""), "has no .ends"),
    (FIXTURE.replace("Cext_9 Y Y_N 0.0960947f", "Cext_9 Y_N 0.0960947f"), "short C line"),
    (FIXTURE.replace("Cext_9 Y Y_N 0.0960947f", "L1 Y Y_N 1n"), "unexpected line"),
    (FIXTURE.replace("X$6 Y VBP", "X$5 Y VBP"), "two elements named X5"),
    ("+ A B\n" + FIXTURE, "continuation line opens"),
])
def test_garbled_kpex_netlist_fails(text, message):
    with pytest.raises(PexError, match=message):
        prepare(text, CDL, "tiny_buf")


def test_unreadable_fingers_fail():
    with pytest.raises(PexError, match="unreadable m or ng"):
        prepare(FIXTURE, CDL.replace("ng='2'", "ng='two'"), "tiny_buf")


# KLAYOUT-PEX CALL

def test_command_asks_for_the_kit_and_one_thread(tmp_path):
    command = pex.kpex_command(tmp_path / "c.gds", "cml_buf", tmp_path)
    joined = " ".join(command)
    assert "--pdk ihp_sg13g2 --2.5D --mode CC --threads 1" in joined
    assert f"--out-netlist {tmp_path / 'cml_buf.kpex.spice'}" in joined


def fake_kpex(tmp_path, body):
    script = tmp_path / "kpex"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_missing_kpex_fails(tmp_path):
    with pytest.raises(PexError, match="no klayout-pex"):
        pex.extract("tiny_buf", tmp_path / "c.gds", tmp_path / "c.cdl", tmp_path / "run", kpex=tmp_path / "absent")


def test_failing_kpex_fails(tmp_path):
    kpex = fake_kpex(tmp_path, "exit 3")
    with pytest.raises(PexError, match="klayout-pex failed on tiny_buf .exit 3."):
        pex.extract("tiny_buf", tmp_path / "c.gds", tmp_path / "c.cdl", tmp_path / "run", kpex=kpex)


def test_kpex_without_netlist_fails(tmp_path):
    kpex = fake_kpex(tmp_path, "exit 0")
    with pytest.raises(PexError, match="klayout-pex failed on tiny_buf .exit 0."):
        pex.extract("tiny_buf", tmp_path / "c.gds", tmp_path / "c.cdl", tmp_path / "run", kpex=kpex)


def test_extract_writes_the_reordered_netlist(tmp_path):
    (tmp_path / "c.cdl").write_text(CDL)
    (tmp_path / "raw.spice").write_text(FIXTURE)
    # the stand-in copies the fixture to the path after --out-netlist
    kpex = fake_kpex(tmp_path, f'while [ "$1" != "--out-netlist" ]; do shift; done; cp {tmp_path / "raw.spice"} "$2"')
    netlist = pex.extract("tiny_buf", tmp_path / "c.gds", tmp_path / "c.cdl", tmp_path / "run", kpex=kpex)
    assert netlist == (tmp_path / "run" / "tiny_buf.spice").resolve()
    assert netlist.read_text() == prepare(FIXTURE, CDL, "tiny_buf")
