import re

import pytest

import stick_cases
from wucml import stick
from wucml.cells import bias, buf
from wucml.netlist import devices, resistors

# Each needs drawn positions that the sticks do not hold. draw.py refuses the first two; the rest
# reach a layout that signoff's drc fails on Metal1 spacing, or on Activ spacing for the three near
# cases of the 90b7c42 cells (their strips end apart only with the shortest gates).
KNOWN_MISSES = [
    "bad_pair_strip_near_series",
    "bad_two_nets_one_track",
    "bad_drain_bus_across_pair_band",
    "bad_load_strip_shifted",
    "bad_pair_strip_near_side",
    "bad_pair_strip_shifted_a_finger_left",
    "bad_pair_strip_shifted_left",
    "bad_and2_shift_bn_near_tails",
    "bad_bias_replica_near_input",
    "bad_bias_source_near_rload",
    "bad_and2_load_moved_24",
    "bad_and2_tails_t_and_s_swapped",
    "bad_bias_decap_moved_26",
    "bad_bias_mirror_moved_26",
    "bad_bias_rload_moved_29",
    "bad_bias_sink_moved_30",
    "bad_bias_sink_moved_44",
    "bad_buf_pair_moved_22",
    "bad_buf_pair_moved_30",
    "bad_buf_pair_moved_38",
    "bad_buf_pair_moved_46",
    "bad_buf_y_bus_on_c1b",
]


@pytest.fixture(scope="module")
def report():
    return stick_cases.run()


# OUR CASES

def test_cases_are_readable(report):
    assert report.errors == []


def test_good_cases_pass(report):
    assert [outcome.name for outcome in report.good] == [
        "good_and2", "good_bias", "good_buf", "good_divider", "good_inverter", "good_jumper_three_heads",
        "good_pin_left_of_its_partner",
    ]
    assert report.good_failures == []


def test_misses_are_the_known_ones(report):
    assert sorted(report.misses) == sorted(KNOWN_MISSES)


def test_report_prints_hit_rate(capsys, report):
    assert stick_cases.main([]) == 0
    out = capsys.readouterr().out
    caught, faulty = len(report.caught), len(report.faulty)
    assert faulty == len(KNOWN_MISSES) + caught
    assert f"hit rate: {caught} of {faulty} faulty cases caught" in out
    assert "misses: " + ", ".join(sorted(KNOWN_MISSES)) in out
    for name in KNOWN_MISSES:
        assert re.search(rf"^MISSED  {name}: ", out, re.MULTILINE)


# show() leaves out a resistor's lift, so the places are compared apart
def placed(text):
    return [(r.name, r.x, r.bottom, r.top, r.base, r.lift) for r in stick.parse(text).resistors]


def test_buffer_case_is_the_buffer():
    case = stick_cases.read_case(stick_cases.CASES / "good_buf.stick")
    module = buf.cml_buf()
    assert stick.show(stick.parse(case.text)) == stick.show(stick.parse(buf.STICKS))
    assert placed(case.text) == placed(buf.STICKS)
    assert case.devices == [tuple(device) for device in devices(module)]
    assert case.resistors == resistors(module)


def test_bias_case_is_the_bias():
    case = stick_cases.read_case(stick_cases.CASES / "good_bias.stick")
    module = bias.cml_bias()
    assert stick.show(stick.parse(case.text)) == stick.show(stick.parse(bias.STICKS))
    assert placed(case.text) == placed(bias.STICKS)
    assert case.devices == [tuple(device) for device in devices(module)]
    assert case.resistors == resistors(module)


def test_resistor_lines_are_read():
    case = stick_cases.read_case(stick_cases.CASES / "good_divider.stick")
    assert [(r.name, r.p, r.n, r.b, r.w_um, r.l_um) for r in case.resistors] == [
        ("upper", "Y", "M", "VSS", 0.5, 2.0),
        ("middle", "M", "N", "VSS", 0.5, 2.0),
        ("lower", "N", "VSS", "VSS", 0.5, 2.0),
    ]


# REPORT ON A CASE DIRECTORY OF ITS OWN

GOOD = "cell one\nsites 4\nstrip pull nmos band=pair x=0.5\n  Y A VSS\nbus A gate\nbus Y c2a\n"


def write(directory, name, text):
    (directory / name).write_text(text)


def test_caught_and_missed(tmp_path, capsys):
    write(tmp_path, "good_one.stick", GOOD)
    write(tmp_path, "bad_caught.stick", "# expect: net Y has no bus\n" + GOOD.replace("bus Y c2a\n", ""))
    write(tmp_path, "bad_wrong_words.stick", "# expect: no such words\n" + GOOD.replace("bus Y c2a\n", ""))
    write(tmp_path, "bad_clean.stick", "# expect: anything\n" + GOOD)
    assert stick_cases.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "caught  bad_caught: bad_caught: net Y has no bus" in out
    assert 'MISSED  bad_wrong_words: wrong message: bad_wrong_words: net Y has no bus (lacks "no such words")' in out
    assert "MISSED  bad_clean: passed parse" in out
    assert "hit rate: 1 of 3 faulty cases caught" in out
    assert "misses: bad_clean, bad_wrong_words" in out


def test_netlist_lines_are_checked(tmp_path):
    netlist = "# device: pull nmos Y A VSS VSS 1.0 0.13 2\n"
    write(tmp_path, "bad_fingers.stick", "# expect: 1 finger(s) in the sticks, 2 in the netlist\n" + netlist + GOOD)
    report = stick_cases.run(tmp_path)
    assert report.caught == ["bad_fingers"]


DIVIDER = """cell divider
sites 12
strip pull nmos band=pair x=0.50
  Y A VSS
resistor upper x=2.00 bottom=VSS top=Y
bus A gate
bus Y c2a
"""
PULL = "# device: pull nmos Y A VSS VSS 1.0 0.13 1\n"
UPPER = "# resistor: upper rppd Y VSS VSS 0.5 2.0\n"


def test_resistor_lines_are_checked(tmp_path):
    write(tmp_path, "good_divider.stick", PULL + UPPER + DIVIDER)
    write(tmp_path, "bad_body.stick", "# expect: resistor upper has its body on VDD, not VSS\n" + PULL
          + UPPER.replace("VSS VSS", "VSS VDD") + DIVIDER)
    report = stick_cases.run(tmp_path)
    assert report.good_failures == [] and report.caught == ["bad_body"]


# device and resistor lines are one netlist, so either alone leaves the other side empty
def test_device_lines_alone_leave_no_resistors(tmp_path):
    write(tmp_path, "bad_devices_only.stick", "# expect: resistor upper is in the sticks, not in the netlist\n"
          + PULL + DIVIDER)
    write(tmp_path, "bad_resistors_only.stick", "# expect: 1 finger(s) in the sticks, 0 in the netlist\n"
          + UPPER + DIVIDER)
    assert stick_cases.run(tmp_path).caught == ["bad_devices_only", "bad_resistors_only"]


def test_every_expect_line_must_match(tmp_path):
    text = "# expect: net Y has no bus\n# expect: second words\n" + GOOD.replace("bus Y c2a\n", "")
    write(tmp_path, "bad_two.stick", text)
    assert stick_cases.run(tmp_path).misses == ["bad_two"]


@pytest.mark.parametrize("name, text, error", [
    ("bad_no_expect.stick", GOOD.replace("bus Y c2a\n", ""), "must begin with an '# expect:' line"),
    ("bad_late_expect.stick", "cell one\n# expect: no cell line\n", "must begin with an '# expect:' line"),
    ("bad_empty_expect.stick", "# expect:\ncell one\n", "expect line without words"),
    ("bad_device.stick", "# expect: x\n# device: pull nmos Y A VSS\n", "needs name kind d g s b w l ng"),
    ("bad_device_size.stick", "# expect: x\n# device: pull nmos Y A VSS VSS 1u 0.13 2\n", "w and l must be numbers"),
    ("bad_resistor.stick", "# expect: x\n# resistor: upper rppd Y VSS VSS 0.5\n", "needs name kind p n b w l, got 6"),
    ("bad_resistor_long.stick", "# expect: x\n# resistor: upper rppd Y VSS VSS 0.5 2 1\n",
     "needs name kind p n b w l, got 8"),
    ("bad_resistor_size.stick", "# expect: x\n# resistor: upper rppd Y VSS VSS 0.5 2u\n",
     "resistor w and l must be numbers"),
    ("good_expect.stick", "# expect: x\n" + GOOD, "a good case carries an expect line"),
    ("other.stick", GOOD, "must begin with good_ or bad_"),
])
def test_garbled_case_fails_the_run(tmp_path, capsys, name, text, error):
    write(tmp_path, name, text)
    assert stick_cases.main([str(tmp_path)]) == 1
    assert error in capsys.readouterr().out


def test_unreadable_case_fails_the_run(tmp_path, capsys):
    (tmp_path / "bad_bytes.stick").write_bytes(b"# expect: x\n\xff\xfe\n")
    assert stick_cases.main([str(tmp_path)]) == 1
    assert "ERROR   bad_bytes.stick: unreadable" in capsys.readouterr().out


def test_failing_good_case_fails_the_run(tmp_path, capsys):
    write(tmp_path, "good_broken.stick", GOOD.replace("bus Y c2a\n", ""))
    write(tmp_path, "good_mismatch.stick", "# device: pull nmos Y A VSS VSS 1.0 0.13 2\n" + GOOD)
    assert stick_cases.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAILED  good_broken: StickError: good_broken: net Y has no bus" in out
    assert "FAILED  good_mismatch: nmos gate A between VSS/Y: 1 finger(s) in the sticks, 2 in the netlist" in out


def test_empty_directory_fails_the_run(tmp_path, capsys):
    assert stick_cases.main([str(tmp_path)]) == 1
    assert "no .stick cases" in capsys.readouterr().out
