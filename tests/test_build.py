import dataclasses
import errno
import os
import shutil
import signal
import socket
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from wucml import build, cli, draw, kit, template
from wucml.cells import catalogue, lookup
from wucml.kit import new_layout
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


@pytest.mark.parametrize("unset", [None, ""])
def test_unset_pdk_root_reads_the_default(tmp_path, unset):
    result = run_cli("build", "cml_tap", "--out", str(tmp_path / "build"), env=kit_env(PDK_ROOT=unset))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build/gds/cml_tap.gds").is_file()


def test_default_without_the_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["build", "cml_buf", "--out", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert error == f"wucml build: PDK_ROOT is not set and its default {tmp_path}/nokit has no ihp-sg13g2\n"
    assert not (tmp_path / "build").exists()


def test_default_is_the_makefiles_and_the_readmes():
    assert f"PDK_ROOT ?= {kit.DEFAULT_ROOT}\n" in (ROOT / "Makefile").read_text()
    assert f"PDK_ROOT=${{PDK_ROOT:-{kit.DEFAULT_ROOT}}}\n" in (ROOT / ".ci/run").read_text()
    readme = " ".join((ROOT / "README.md").read_text().split())
    assert f"the Makefile, `wucml` and the Python package all read the kit under `{kit.DEFAULT_ROOT}`" in readme


def test_pdk_root_without_the_kit_fails(tmp_path):
    result = run_cli("build", "cml_buf", "--out", str(tmp_path / "build"),
                     env=kit_env(PDK_ROOT=str(tmp_path)))
    assert result.returncode == 2
    assert "has no ihp-sg13g2" in result.stderr
    assert not (tmp_path / "build").exists()


# FILE-SYSTEM FAILURES
# Under root, chmod does not stop writes. These tests put a file in the way on the real file
# system, and stand in for a read-only one by raising its error.
def test_out_naming_a_file_fails_in_one_line(tmp_path):
    (tmp_path / "afile").write_text("")
    result = run_cli("build", "cml_tap", "--out", str(tmp_path / "afile"), env=kit_env())
    assert result.returncode == 1
    assert result.stderr == f"wucml build: {tmp_path}/afile is a file, not a folder\n"


def test_out_under_a_file_fails_in_one_line(tmp_path):
    (tmp_path / "afile").write_text("")
    result = run_cli("build", "cml_tap", "--out", str(tmp_path / "afile/build"), env=kit_env())
    assert result.returncode == 1
    assert result.stderr == f"wucml build: {tmp_path}/afile/build: a folder on this path is a file\n"


def test_read_only_out_fails_in_one_line(tmp_path, capsys, monkeypatch):
    def refuse(prefix, dir):
        raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(Path(dir) / f"{prefix}x"))

    monkeypatch.setattr(tempfile, "mkdtemp", refuse)
    assert cli.main(["build", "cml_tap", "--out", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err == f"wucml build: {tmp_path}/build: Read-only file system\n"
    assert list((tmp_path / "build").iterdir()) == []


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
    assert "SIZE 9.12 BY 11.76" in lef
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


# VIEWS PUT IN PLACE TOGETHER
def snapshot(out):
    return {str(path.relative_to(out)): path.read_bytes() if path.is_file() else "folder"
            for path in sorted(out.rglob("*"))}


@pytest.fixture
def old_views(tmp_path):
    """A built cml_buf whose files hold marks, so that no new file can pass for an old one."""
    out = tmp_path / "build"
    build.build("cml_buf", out, untimed=True)
    for path in out.rglob("*.*"):
        path.write_text(f"old {path.name}\n")
    return out, snapshot(out)


def raising(error):
    def fault():
        raise error
    return fault


def faults_at(monkeypatch, path, *faults):
    """The n-th os.replace onto path calls faults[n] first; returns out as each fault found it."""
    real, found = os.replace, []

    def replace(source, target):
        if Path(target) == path and len(found) < len(faults):
            found.append(snapshot(path.parents[1]))
            faults[len(found) - 1]()
        return real(source, target)

    monkeypatch.setattr(os, "replace", replace)
    return found


@pytest.mark.parametrize("error", [OSError(errno.EROFS, os.strerror(errno.EROFS)), KeyboardInterrupt()])
def test_third_view_failing_leaves_every_view_as_before(old_views, monkeypatch, error):
    out, before = old_views
    found = faults_at(monkeypatch, out / "lef/cml_buf.lef", raising(error))
    with pytest.raises(type(error)):
        build.build("cml_buf", out, untimed=True)
    assert found[0]["cdl/cml_buf.cdl"].startswith(b"* ")
    assert found[0]["gds/cml_buf.gds"] != before["gds/cml_buf.gds"]
    assert snapshot(out) == before


def test_last_view_failing_on_a_first_build_leaves_no_view(tmp_path, monkeypatch):
    out = tmp_path / "build"
    faults_at(monkeypatch, out / "verilog/cml_buf.v", raising(OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))))
    with pytest.raises(OSError, match=f"No space left on device: '{out}/verilog/cml_buf.v'"):
        build.build("cml_buf", out, untimed=True)
    assert snapshot(out) == {}


def test_stop_during_the_restore_waits_until_it_ends(old_views, monkeypatch):
    out, before = old_views
    faults_at(monkeypatch, out / "lef/cml_buf.lef", raising(OSError(errno.EROFS, os.strerror(errno.EROFS))),
              lambda: os.kill(os.getpid(), signal.SIGINT))
    with pytest.raises(KeyboardInterrupt):
        build.build("cml_buf", out, untimed=True)
    assert snapshot(out) == before


def test_sigterm_puts_the_old_views_back(old_views, monkeypatch):
    out, before = old_views
    faults_at(monkeypatch, out / "lef/cml_buf.lef", lambda: os.kill(os.getpid(), signal.SIGTERM))
    previous = signal.getsignal(signal.SIGTERM)
    with pytest.raises(SystemExit) as stopped:
        cli.main(["build", "cml_buf", "--out", str(out), "--untimed"])
    assert stopped.value.code == 128 + signal.SIGTERM
    assert snapshot(out) == before and signal.getsignal(signal.SIGTERM) == previous


def test_read_only_view_folder_fails_in_one_line(old_views, monkeypatch, capsys):
    out, before = old_views
    faults_at(monkeypatch, out / "gds/cml_buf.digest", raising(OSError(errno.EROFS, os.strerror(errno.EROFS))))
    assert cli.main(["build", "cml_buf", "--out", str(out), "--untimed"]) == 1
    assert capsys.readouterr().err == f"wucml build: {out}/gds/cml_buf.digest: Read-only file system\n"
    assert snapshot(out) == before


def test_build_names_the_folder_it_wrote(tmp_path):
    result = run_cli("build", "cml_tap", "--out", "views", env=kit_env(), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"cdl, gds, lef and verilog views in {(tmp_path / 'views').resolve()}"

def test_build_removes_only_the_scratch_of_ended_builds(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    host = socket.gethostname()
    kept = [f".build-{host}-{os.getpid()}-running", f".build-{host}-{os.getppid()}-parent",
            f".build-otherhost-{ended.pid}-elsewhere", f".build-{host}-pid-garbled", "notes"]
    for name in kept + [f".build-{host}-{ended.pid}-ended"]:
        (tmp_path / name).mkdir()
    build.build("cml_tap", tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(kept + list(build.VIEWS))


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


def draw_with(text, devices=None, resistors=()):
    from wucml.cells.buf import cml_buf
    from wucml.netlist import devices as read_devices, resistors as read_resistors
    layout = new_layout()
    if devices is None:
        module = cml_buf()
        devices, resistors = read_devices(module), read_resistors(module)
    return draw.draw_logic(layout, parse(text), devices, resistors=resistors)


@pytest.mark.parametrize("replace", [
    {"band=tail x=0.50": "band=tail x=0.49"},
    # the series strip's Activ ends 8.62 um from the left of the 9.12 um cell at x = 7.30
    {"band=pair x=6.66": "band=pair x=7.31"},
])
def test_activ_just_inside_the_keepout_fails(replace):
    with pytest.raises(StickError, match="within 0.5 um of the cell's (left|right) side"):
        draw_with(buf_sticks(**replace))


@pytest.mark.parametrize("replace", [{"band=tail x=0.50": "band=tail x=0.50"},
                                     {"band=pair x=6.66": "band=pair x=7.30"}])
def test_activ_at_the_keepout_passes(replace):
    draw_with(buf_sticks(**replace))


# The sticks take every gate as the shortest; the tail's eight 0.5 um gates end its Activ
# 7.34 um right of its start, which only the drawing knows.
@pytest.mark.parametrize("x, good", [(1.28, True), (1.29, False)])
def test_long_gates_against_the_keepout(x, good):
    text = buf_sticks(**{"band=tail x=0.50": f"band=tail x={x:.2f}"})
    if good:
        draw_with(text)
    else:
        with pytest.raises(draw.DrawError, match="strip tail: its Activ spans x = 1.29 to 8.63 um, within 0.5 um "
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
    import stick_cases
    read = stick_cases.read_case(stick_cases.CASES / f"{case}.stick")
    with pytest.raises(draw.DrawError, match=error):
        draw_with(read.text, read.devices, read.resistors)
