import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wucml import build, draw, template
from wucml.cells import catalogue, lookup
from wucml.stick import StickError, parse

ROOT = Path(__file__).resolve().parents[1]


def run_cli(*args, env=None, cwd=None):
    return subprocess.run([sys.executable, "-m", "wucml.cli", *args], capture_output=True,
                          text=True, env=env, cwd=cwd)


def kit_env(**changes):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PYTHONPATH"] = str(ROOT)
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


# BAD INPUT
@pytest.mark.parametrize("args, words", [
    (("build", "cml_nothing"), "unknown cell 'cml_nothing'"),
    (("build", "cml_buf", "--kit", "nokit"), "unknown kit 'nokit'"),
    (("sticks", "cml_nothing", "--show"), "unknown cell 'cml_nothing'"),
])
def test_bad_input_fails_in_one_line_and_writes_nothing(tmp_path, args, words):
    result = run_cli(*args, "--out", str(tmp_path / "build"), env=kit_env()) if args[0] == "build" \
        else run_cli(*args, env=kit_env(), cwd=tmp_path)
    assert result.returncode == 2
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "build").exists()


def test_missing_pdk_root_fails(tmp_path):
    result = run_cli("build", "cml_buf", "--out", str(tmp_path / "build"), env=kit_env(PDK_ROOT=None))
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "build").exists()


def test_pdk_root_without_the_kit_fails(tmp_path):
    result = run_cli("build", "cml_buf", "--out", str(tmp_path / "build"),
                     env=kit_env(PDK_ROOT=str(tmp_path)))
    assert result.returncode == 2
    assert "has no ihp-sg13g2" in result.stderr
    assert not (tmp_path / "build").exists()


# VIEWS
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    out = tmp_path_factory.mktemp("build")
    digest = build.build("cml_buf", out, lib=ROOT / "lib")
    return out, digest


def test_build_writes_every_view(built):
    out, digest = built
    for path in ("cdl/cml_buf.cdl", "gds/cml_buf.gds", "lef/cml_buf.lef", "lef/wucml_site.lef",
                 "verilog/cml_buf.v", "gds/cml_buf.digest"):
        assert (out / path).is_file(), path
    assert (out / "gds/cml_buf.digest").read_text().strip() == digest
    lef = (out / "lef/cml_buf.lef").read_text()
    assert "SIZE 8.64 BY 11.76" in lef
    for pin in ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"):
        assert f"PIN {pin}\n" in lef
    assert ".SUBCKT cml_buf" in (out / "cdl/cml_buf.cdl").read_text()
    assert "specify" in (out / "verilog/cml_buf.v").read_text()


# SPECIFY AND THE SHAPES IT WAS MEASURED ON
def test_build_from_a_clean_clone_writes_specify(tmp_path):
    """Run as a user would, in a copy holding the project's files and no build folder."""
    clone = tmp_path / "clone"
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "--cached", "--others", "--exclude-standard"],
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        if (ROOT / name).is_file():
            (clone / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / name, clone / name)
    assert not (clone / "build").exists()
    result = run_cli("build", "cml_and2", env=kit_env(PYTHONPATH=str(clone)), cwd=clone)
    assert result.returncode == 0, result.stderr
    verilog = (clone / "build/verilog/cml_and2.v").read_text()
    assert "specify" in verilog and "(B => Y) = (" in verilog


def test_changed_shape_stops_the_build_and_writes_nothing(tmp_path):
    moved = dataclasses.replace(template.tpl, gate_pad=0.34)
    with pytest.raises(build.BuildError, match="run `make views`"):
        build.build("cml_buf", tmp_path / "build", moved, lib=ROOT / "lib")
    assert not (tmp_path / "build" / "verilog").exists()
    assert not (tmp_path / "build" / "gds").exists()


def test_untimed_build_writes_no_specify(tmp_path):
    moved = dataclasses.replace(template.tpl, gate_pad=0.34)
    build.build("cml_buf", tmp_path, moved, lib=ROOT / "lib", untimed=True)
    verilog = (tmp_path / "verilog/cml_buf.v").read_text()
    assert "endspecify" not in verilog and "Untimed" in verilog and "assign Y = A;" in verilog


def test_cell_with_no_logic_needs_no_characterisation(tmp_path):
    build.build("cml_tap", tmp_path, lib=tmp_path / "nowhere")
    assert "specify" not in (tmp_path / "verilog/cml_tap.v").read_text()


def test_digest_repeats_and_follows_a_moved_shape(built):
    out, digest = built
    spec, module, layout, cell = build.render("cml_buf")
    assert draw.shape_digest(layout, cell) == digest

    moved = dataclasses.replace(template.tpl, gate_pad=0.34)
    spec, module, layout, cell = build.render("cml_buf", moved)
    assert draw.shape_digest(layout, cell) != digest


def test_every_cell_fits_its_sites():
    for name, spec in catalogue().items():
        _, _, layout, cell = build.render(name)
        box = cell.dbbox()
        assert box.left >= -1e-9 and box.right <= template.tpl.width(spec.sites) + 1e-9, name


# TEMPLATE
def test_template_note_is_current():
    assert (ROOT / "doc/template.md").read_text() == template.markdown()


def test_template_note_lists_every_track_once():
    rows = [line.split(" | ")[0].lstrip("| ") for line in template.markdown().splitlines()
            if line.startswith("| ") and line.count("|") == 4 and not line.startswith("| track")]
    tracks = ["vbn", "gate", "vbp"] + template.tpl.channel_tracks
    assert sorted(row for row in rows if row in tracks) == sorted(tracks)
    for track in tracks:
        template.tpl.track_y(track)


def test_height_is_whole_tracks():
    t = template.tpl
    assert abs(t.height / t.row_pitch - round(t.height / t.row_pitch)) < 1e-9


def test_unknown_track_and_band_fail():
    with pytest.raises(ValueError, match="unknown track"):
        template.tpl.track_y("c9z")
    with pytest.raises(ValueError, match="unknown band"):
        template.tpl.band("middle", 1.0)


@pytest.mark.parametrize("finger", [0.0, 2.01])
def test_finger_just_past_the_band_fails(finger):
    with pytest.raises(ValueError, match="finger width"):
        template.tpl.band("pair", finger)


def test_finger_at_the_band_limit_passes():
    assert template.tpl.band("pair", 2.0) == (4.95, 6.95, "above")


# DRAWING LIMITS
def buf_sticks(**replace):
    from wucml.cells import buf
    source = buf.STICKS
    for old, new in replace.items():
        assert old in source
        source = source.replace(old, new)
    return source


def draw_with(text, devices=None):
    from wucml.cells.buf import cml_buf
    from wucml.netlist import devices as read_devices
    layout = draw.new_layout()
    return draw.draw_logic(layout, parse(text), devices or read_devices(cml_buf()))


@pytest.mark.parametrize("replace", [
    {"band=tail x=0.50": "band=tail x=0.49"},
    # the series strip's Activ ends 8.14 um from the left of the 8.64 um cell at x = 6.82
    {"band=pair x=6.66": "band=pair x=6.83"},
])
def test_activ_just_inside_the_keepout_fails(replace):
    with pytest.raises(StickError, match="within 0.5 um of the cell's (left|right) side"):
        draw_with(buf_sticks(**replace))


@pytest.mark.parametrize("replace", [{"band=tail x=0.50": "band=tail x=0.50"},
                                     {"band=pair x=6.66": "band=pair x=6.82"}])
def test_activ_at_the_keepout_passes(replace):
    draw_with(buf_sticks(**replace))


# The sticks take every gate as the shortest; the tail's eight 0.5 um gates end its Activ
# 7.34 um right of its start, which only the drawing knows.
@pytest.mark.parametrize("x, good", [(0.80, True), (0.81, False)])
def test_long_gates_against_the_keepout(x, good):
    text = buf_sticks(**{"band=tail x=0.50": f"band=tail x={x:.2f}"})
    if good:
        draw_with(text)
    else:
        with pytest.raises(draw.DrawError, match="strip tail: its Activ spans x = 0.81 to 8.15 um, within 0.5 um "
                                                 "of the cell's side"):
            draw_with(text)


def test_pair_pins_apart_fail():
    with pytest.raises(StickError, match="adjacent tracks"):
        parse(buf_sticks(**{"pin A_N 7": "pin A_N 8"}))


def test_split_gate_fails():
    text = """
cell split
sites 10
strip pair nmos band=pair x=1.0
  T A Y_N B T A Y_N
bus T c1a
bus A gate
bus B c2a
bus Y_N c2b
"""
    devices = [("a", "nmos", "Y_N", "A", "T", "VSS", 4.0, 0.13, 2),
               ("b", "nmos", "T", "B", "Y_N", "VSS", 2.0, 0.13, 1)]
    with pytest.raises(StickError, match="gate A split by another gate"):
        draw_with(text, devices)


def test_unequal_fingers_in_one_strip_fail():
    text = """
cell unequal
sites 10
strip pair nmos band=pair x=1.0
  Y_N A T A_N Y
bus T c1a
bus A gate
bus A_N gate
bus Y c2a
bus Y_N c2b
"""
    devices = [("a", "nmos", "Y_N", "A", "T", "VSS", 2.0, 0.13, 1),
               ("an", "nmos", "Y", "A_N", "T", "VSS", 1.0, 0.13, 1)]
    with pytest.raises(draw.DrawError, match="unequal width"):
        draw_with(text, devices)


TWO_TAILS = """
cell two_tails
sites 12
strip first nmos band=tail x=0.50
  VSS VBN TT VBN VSS
strip second nmos band=tail x={x:.2f}
  VSS VBN TS VBN VSS
bus VBN vbn
bus TT c1a
bus TS c1b
"""
TAILS = [("first", "nmos", "TT", "VBN", "VSS", "VSS", 4.0, 0.5, 2),
         ("second", "nmos", "TS", "VBN", "VSS", "VSS", 4.0, 0.5, 2)]


# Two 0.5 um gates end the first strip at 2.56 um; the sticks, taking 0.13 um gates, see 1.82 um.
@pytest.mark.parametrize("x, good", [(2.57, True), (2.56, False), (1.83, False)])
@pytest.mark.parametrize("second_first", [False, True])
def test_strips_with_long_gates_overlap(x, good, second_first):
    text = TWO_TAILS.format(x=x)
    if second_first:
        second = f"strip second nmos band=tail x={x:.2f}\n  VSS VBN TS VBN VSS\n"
        text = text.replace(second, "").replace("strip first", second + "strip first")
    if good:
        draw_with(text, TAILS)
        return
    spans = [f"x = {x} to {round(x + 2.06, 3)}", "0.5 to 2.56"] if second_first else ["x = 0.5 to 2.56", f"{x} to"]
    names = "second and first" if second_first else "first and second"
    with pytest.raises(draw.DrawError, match=f"strips {names} overlap in the tail band, at {spans[0]} and {spans[1]}"):
        draw_with(text, TAILS)


# stick cases that pass the sticks and that the drawing refuses
@pytest.mark.parametrize("case, error", [
    ("bad_two_nets_one_track", "buses T and Y_N meet on Metal2"),
    ("bad_pair_strip_near_series", "buses A and A_N meet on Metal2"),
])
def test_buses_that_meet_fail(case, error):
    text = (ROOT / f"tests/cases/sticks/{case}.stick").read_text()
    with pytest.raises(draw.DrawError, match=error):
        draw_with(text)
