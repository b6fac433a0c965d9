import pytest

from wucml.char.arcs import Arc, ArcError, main, read_arcs, report, worst

LOG = """\
state AB 11
swing_v = 0.28
arc lower B fall side A:1 61.2 ps
arc lower B rise side A:1 83.8 ps
arc upper A rise side B:1 33.7 ps
arc upper A fall side B:1 30.7 ps
"""


def arcs(*rows):
    return [Arc(level, pin, edge, side, delay) for level, pin, edge, side, delay in rows]


def test_reads_every_arc_line():
    found = read_arcs(LOG.splitlines())
    assert found[1] == Arc("lower", "B", "rise", "A:1", 83.8)
    assert len(found) == 4


@pytest.mark.parametrize("first, second", [(("rise", 83.8), ("fall", 61.2)), (("fall", 61.2), ("rise", 83.8))])
def test_worst_edge_in_both_orders(first, second):
    rows = [("lower", "B", edge, "A:1", delay) for edge, delay in (first, second)]
    picked = worst(arcs(*rows, ("upper", "A", "rise", "B:1", 33.7), ("upper", "A", "fall", "B:1", 30.7)))
    assert picked["lower"].edge == "rise" and picked["lower"].delay_ps == 83.8
    assert picked["upper"].edge == "rise"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_side_state_in_both_orders(order):
    lines = ["arc upper A rise side B:1,C:0 40.0 ps", "arc upper A fall side B:1,C:0 41.0 ps",
             "arc upper A rise side B:1,C:1 44.5 ps", "arc upper A fall side B:1,C:1 39.0 ps"][::order]
    picked = worst(read_arcs(lines), levels=("upper",))
    assert (picked["upper"].side, picked["upper"].delay_ps) == ("B:1,C:1", 44.5)


def test_side_state_with_a_space_fails():
    with pytest.raises(ArcError, match="not an arc line"):
        read_arcs(["arc upper A rise side B:1 C:0 40.0 ps"])


def test_missing_edge_fails():
    lines = [line for line in LOG.splitlines() if "B rise" not in line]
    with pytest.raises(ArcError, match="lower-pair arc from B has no rise edge"):
        worst(read_arcs(lines))


def test_missing_level_fails():
    lines = [line for line in LOG.splitlines() if "upper" not in line]
    with pytest.raises(ArcError, match="no upper-pair arc"):
        worst(read_arcs(lines))


@pytest.mark.parametrize("line", [
    "arc lower B fall side A:1 ps",
    "arc lower B fall side A:1 nan ps",
    "arc lower B fall side A:1 -3.0 ps",
    "arc lower B sideways side A:1 61.2 ps",
    "arc lower B fall side A:1 61.2e ps",
])
def test_garbled_arc_line_fails(line):
    with pytest.raises(ArcError):
        read_arcs(LOG.splitlines() + [line])


def test_report_names_edge_side_and_figure():
    text = report(worst(read_arcs(LOG.splitlines())))
    assert "worst lower arc: B to the output rise, side A:1" in text
    assert "delay_lower_ps = 83.800" in text
    assert "delay_upper_ps = 33.700" in text


def test_main_reads_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "delay_upper_ps = 33.700" in capsys.readouterr().out


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main([]) == 2
