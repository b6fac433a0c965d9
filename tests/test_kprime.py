import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wucml import sizing

DECK = Path(__file__).resolve().parents[1] / "benches" / "kprime.sp"
KIT = "ihp-sg13g2"
TOLERANCE = 0.10
CORNERS = {"tt": (sizing.tt, "mos_tt", 25), "ss": (sizing.ss, "mos_ss", 125)}
DEVICES = [("nmos", 0.13), ("nmos", 0.5), ("pmos", 0.13), ("pmos", 0.5)]


def figure_names(polarity, length):
    stem = f"{polarity}_{round(length * 1000)}"
    return f"{stem}_kprime", f"{stem}_vth"


# The deck is written for tt, so other corners swap its library section and temperature.
def corner_deck(text, corner):
    _, section, temperature = CORNERS[corner]
    lines = text.splitlines()
    for old, new in ((".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {section}"),
                     (".temp 25", f".temp {temperature}")):
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise ValueError(f"kprime deck must hold the line '{old}' exactly once, "
                             f"found {len(found)}")
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


def read_figures(output, names):
    figures = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"kprime bench printed {len(values)} lines of {name}, "
                             f"expected one")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ValueError(f"kprime bench printed {name} = {values[0]}, not a number")
    return figures


def run_deck(corner, folder, kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kprime bench cannot find the kit")
    spiceinit = Path(root) / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"kit {kit} not found under PDK_ROOT={root} (no {spiceinit})")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH, so the kprime bench cannot run")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "kprime.sp").write_text(corner_deck(DECK.read_text(), corner))
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "kprime.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on the kprime bench at {corner} "
                           f"(exit {result.returncode}): {result.stderr.strip()[-500:]}")
    names = [name for device in DEVICES for name in figure_names(*device)]
    return read_figures(result.stdout + result.stderr, names)


def deviation(model, fit):
    return abs(model - fit) / abs(fit)


# SECOND SIMULATION

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_constants_match_fresh_fit(corner, tmp_path):
    try:
        figures = run_deck(corner, tmp_path)
    except (RuntimeError, ValueError) as error:
        pytest.fail(str(error), pytrace=False)

    process = CORNERS[corner][0]
    misses = []
    for polarity, length in DEVICES:
        constants = process.device(polarity, length)
        kprime, vth = figure_names(polarity, length)
        for name, model in ((kprime, constants.kprime), (vth, constants.vth)):
            if deviation(model, figures[name]) > TOLERANCE:
                misses.append(f"{name}: sizing.py {model:.4g}, fit {figures[name]:.4g}")
    assert not misses, f"{corner}: " + "; ".join(misses)


# HARNESS

def test_deviation_at_and_past_tolerance():
    assert deviation(110.0, 100.0) <= TOLERANCE
    assert deviation(90.0, 100.0) <= TOLERANCE
    assert deviation(110.1, 100.0) > TOLERANCE
    assert deviation(89.9, 100.0) > TOLERANCE


def test_corner_deck_swaps_section_and_temperature():
    text = corner_deck(DECK.read_text(), "ss")
    assert ".lib cornerMOSlv.lib mos_ss" in text.splitlines()
    assert ".temp 125" in text.splitlines()
    assert "mos_tt" not in text
    assert corner_deck(DECK.read_text(), "tt") == DECK.read_text().rstrip("\n") + "\n"


def test_deck_starts_with_title():
    first = DECK.read_text().splitlines()[0]
    assert first.strip() and first[0] not in "*.+"


def test_corner_deck_missing_line():
    with pytest.raises(ValueError, match="mos_tt' exactly once, found 0"):
        corner_deck("title\n.temp 25\n.end\n", "ss")
    with pytest.raises(ValueError, match="exactly once, found 2"):
        corner_deck("title\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n.temp 25\n", "ss")


def test_read_figures():
    output = "nmos_130_kprime     =  5.83389e-05\nnmos_130_vth =  3.50412e-01\nStack = 0 bytes.\n"
    figures = read_figures(output, ["nmos_130_kprime", "nmos_130_vth"])
    assert figures == {"nmos_130_kprime": 5.83389e-05, "nmos_130_vth": 0.350412}


def test_read_figures_missing():
    with pytest.raises(ValueError, match="0 lines of nmos_130_vth"):
        read_figures("nmos_130_kprime = 5.8e-05\n", ["nmos_130_kprime", "nmos_130_vth"])


def test_read_figures_garbled():
    with pytest.raises(ValueError, match="nmos_130_vth = failed, not a number"):
        read_figures("nmos_130_vth = failed\n", ["nmos_130_vth"])


def test_missing_ngspice(monkeypatch, tmp_path):
    spiceinit = tmp_path / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        run_deck("tt", tmp_path / "run")


def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        run_deck("tt", tmp_path / "run")


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="kit nokit not found"):
        run_deck("tt", tmp_path / "run", kit="nokit")
