from pathlib import Path

import pytest

from test_benches import marked_lines, read_values, run_deck

DECK = Path(__file__).resolve().parents[1] / "benches" / "and2.sp"
BEGIN = "* GLITCH WITH A LOW"
END = "* END GLITCH WITH A LOW"
HOLD_NS = 0.1
LOW = -0.33                 # Y - Y_N with A low, before the edge


def glitch_lines(text):
    return marked_lines(text, BEGIN, END, "and2")


def chain(edge, bumps):
    """Y at Y - Y_N and Y_N at 0 V, with each bump (time in ns, peak in V) a 40 ps triangle."""
    points = [(0.0, LOW)]
    for at, peak in sorted(bumps):
        points += [(at - 0.02, LOW), (at, peak), (at + 0.02, LOW)]
    points.append((0.8, LOW))
    pwl = " ".join(f"{time:.3f}n {value:.4f}" for time, value in points)
    return [f"vy_{edge} y_g{edge} 0 pwl({pwl})", f"vyn_{edge} y_n_g{edge} 0 0"]


def synthetic_deck(rise, fall):
    lines = ["synthetic AND2 outputs for the glitch measure",
             f".param hold={HOLD_NS}n", ".csparam hold={hold}", ".tran 1p 0.8n"]
    for edge, bumps in (("rise", rise), ("fall", fall)):
        if bumps is not None:
            lines += chain(edge, bumps)
    lines += [".control", "set num_threads=1", "run", "let before = hold - 20p"]
    lines += glitch_lines(DECK.read_text())
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(rise, fall, folder):
    return run_deck(synthetic_deck(rise, fall), folder)


def values(output, name):
    return [float(value) for value in read_values(output, name)]


def test_one_bump_each(tmp_path):
    code, output = measure([(0.3, -0.15)], [(0.25, -0.30)], tmp_path)
    assert code == 0, output[-2000:]
    assert values(output, "glitch_v") == pytest.approx([0.18, 0.03], abs=1e-4)
    assert values(output, "glitch_margin_v") == pytest.approx([0.15, 0.30], abs=1e-4)


@pytest.mark.parametrize("bumps", [[(0.2, -0.20), (0.5, -0.12)], [(0.2, -0.12), (0.5, -0.20)]])
def test_nearest_of_two_bumps_in_either_order(bumps, tmp_path):
    code, output = measure(bumps, [(0.3, -0.30)], tmp_path)
    assert code == 0, output[-2000:]
    assert values(output, "glitch_margin_v")[0] == pytest.approx(0.12, abs=1e-4)


def test_bump_before_the_edge_is_not_counted(tmp_path):
    code, output = measure([(0.05, -0.05), (0.3, -0.20)], [(0.3, -0.30)], tmp_path)
    assert code == 0, output[-2000:]
    assert values(output, "glitch_margin_v")[0] == pytest.approx(0.20, abs=1e-4)


# A measure that fails must print no figure, never the value left by the chain before.
def test_missing_chain_fails(tmp_path):
    code, output = measure([(0.3, -0.15)], None, tmp_path)
    assert "failed" in output
    assert read_values(output, "glitch_margin_v") == ["0.15", ""]


def test_glitch_lines_need_markers():
    with pytest.raises(ValueError, match="GLITCH"):
        glitch_lines(DECK.read_text().replace(END, "* end"))
