import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wucml.demo.floorplan import FloorplanError, plan, write_def
from wucml.demo.flow import LAYER_MAP, TECH_LEF, DemoError, write_cdl, write_verilog
from wucml.demo.pins import pin_list
from wucml.demo.table import CML_DEMO1, Block, Instance, TableError, chain
from wucml.demo.tile import (TAP, Placed, TilingError, fill_cells, latchup_worst, longest_run, sites_of,
                             tie_inset, tile, tile_row)
from wucml.template import tpl

ROOT = Path(__file__).resolve().parents[1]
BUFFER_SITES, TAP_SITES = sites_of("cml_buf"), sites_of(TAP)

# 82 sites between two taps put their middle 19.95 um from both ties; LU.a itself lies off the site grid
ON_GRID = dataclasses.replace(tpl, latchup=19.95)


def run_of(sites):
    """The template whose LU.a allows exactly `sites` between two taps."""
    return dataclasses.replace(tpl, latchup=round(sites * tpl.site_width / 2 + tie_inset(), 3))


def row_of(*stretches):
    """Taps around stretches of cml_buf closed by cml_fill_1, lengths in sites."""
    cells = [("tap_0", TAP, TAP_SITES)]
    for number, length in enumerate(stretches, 1):
        cells += [(f"buf_{number}_{index}", "cml_buf", BUFFER_SITES) for index in range(1, length // BUFFER_SITES + 1)]
        cells += [(f"fill_{number}_{index}", "cml_fill_1", 1) for index in range(length % BUFFER_SITES)]
        cells.append((f"tap_{number}", TAP, TAP_SITES))
    placed, sites = [], 0
    for name, cell, width in cells:
        placed.append(Placed(name, cell, 0, sites, width, "N"))
        sites += width
    return placed


# LATCH-UP
@pytest.mark.parametrize("stretches, named", [((82, 40), "buf_1_3"), ((40, 82), "buf_2_3")])
def test_cell_at_the_latchup_limit_passes_and_one_site_further_does_not(stretches, named):
    assert longest_run() == longest_run(ON_GRID) == 82
    worst, cell = latchup_worst(row_of(*stretches), ON_GRID)
    assert (worst, cell) == (ON_GRID.latchup, named) and worst <= tpl.latchup

    worst, cell = latchup_worst(row_of(*(length + 1 if length == 82 else length for length in stretches)))
    assert (worst, cell) == (20.19, named) and worst > tpl.latchup


def test_row_without_a_tap_fails():
    bare = [Placed("buf1", "cml_buf", 1, 0, BUFFER_SITES, "FS")]
    with pytest.raises(TilingError, match="row 1 has no tap"):
        latchup_worst(row_of(40) + bare)


# TILING
def test_run_at_the_limit_needs_no_extra_tap():
    buffers = chain("buf", "cml_buf", 4, "A", "Y")
    at, past = run_of(4 * BUFFER_SITES), run_of(4 * BUFFER_SITES - 1)
    assert (longest_run(at), longest_run(past)) == (4 * BUFFER_SITES, 4 * BUFFER_SITES - 1)

    items = tile_row(buffers, 4 * BUFFER_SITES + 2 * TAP_SITES, at)
    assert [cell for _, cell in items] == [TAP] + ["cml_buf"] * 4 + [TAP]

    assert tile_row(buffers, 4 * BUFFER_SITES + 2 * TAP_SITES, past) is None
    items = tile_row(buffers, 4 * BUFFER_SITES + 3 * TAP_SITES, past)
    assert [cell for _, cell in items] == [TAP] + ["cml_buf"] * 3 + [TAP, "cml_buf", TAP]


def test_cell_wider_than_the_run_fails():
    narrow = run_of(sites_of("cml_bias") - 1)
    with pytest.raises(TilingError, match=r"bias \(cml_bias, 70 sites\) is wider than the 69 sites"):
        tile_row([Instance("bias", "cml_bias")], 200, narrow)


def test_fills_add_up():
    assert fill_cells(13) == ["cml_fill_8", "cml_fill_4", "cml_fill_1"]
    assert all(sum(sites_of(cell) for cell in fill_cells(sites)) == sites for sites in range(40))


def test_demo1_rows_are_tiled():
    placed, total = tile(CML_DEMO1)
    for index, table in enumerate(CML_DEMO1.rows):
        row = [cell for cell in placed if cell.row == index]
        assert [cell.sites for cell in row] == [0] + [cell.sites + cell.width for cell in row[:-1]]
        assert row[-1].sites + row[-1].width == total
        assert row[0].cell == row[-1].cell == TAP
        assert {cell.orient for cell in row} == {"N" if index % 2 == 0 else "FS"}
        signal = [instance.name for instance in table]
        order = [cell.name for cell in row if cell.name in signal]
        assert order == (signal if index % 2 == 0 else signal[::-1])
    assert latchup_worst(placed)[0] <= tpl.latchup


# BAD TABLE
BUFFERS = tuple(chain("buf", "cml_buf", 2, "IN", "OUT"))
BIAS = Instance("bias", "cml_bias", {"IREF": "IREF"})
NO_PORT = BUFFERS + (Instance("buf3", "cml_buf", {"B": "OUT"}),)
UNGATED = tuple(pin for pin in CML_DEMO1.pins if pin.name not in ("EN", "EN_N"))


def broken(rows=CML_DEMO1.rows, pins=CML_DEMO1.pins):
    return Block("cml_broken", pins, rows)


@pytest.mark.parametrize("block, step, error, words", [
    (broken((BUFFERS, ())), plan, TableError, "every row needs at least one instance"),
    (broken(()), plan, TableError, "every row needs at least one instance"),
    (broken((BUFFERS, BUFFERS[:1])), plan, TableError, "the instance name buf1 is used twice"),
    (broken((BUFFERS + (BIAS,), (Instance("x1", "cml_nothing"),)), UNGATED), plan, KeyError,
     "unknown cell 'cml_nothing'"),
    (broken((NO_PORT,)), write_verilog, DemoError, "buf3: cml_buf has no port B"),
    (broken((NO_PORT,)), write_cdl, DemoError, "buf3: cml_buf has no port B"),
])
def test_broken_table_fails(block, step, error, words):
    with pytest.raises(error, match=words):
        step(block)


# TABLE FAULTS
MISREAD = dataclasses.replace(CML_DEMO1.rows[1][0], nets={**CML_DEMO1.rows[1][0].nets, "A": "m4"})
BOTTOM = tuple(dataclasses.replace(pin, side="bottom") if pin.name == "IREF" else pin for pin in CML_DEMO1.pins)
VDDA = CML_DEMO1.pins + (dataclasses.replace(CML_DEMO1.pins[-1], name="VDDA"),)


@pytest.mark.parametrize("block, words", [
    (broken((CML_DEMO1.rows[0], (MISREAD,) + CML_DEMO1.rows[1][1:])), r"nets with one end only: gated \(gate Y\), m4 \(buf5 A\)"),
    (broken((CML_DEMO1.rows[0] + CML_DEMO1.rows[1],)), "pin OUT is beside row 1, which the block lacks"),
    (broken(pins=BOTTOM), "pin IREF is on side 'bottom'"),
    (broken(pins=VDDA), "pin VDDA is on top"),
])
def test_table_fault_is_named(block, words):
    with pytest.raises(TableError, match=words):
        plan(block)


# FLOORPLAN
def test_core_too_narrow_for_a_strap_group_fails():
    pins = tuple(dataclasses.replace(pin, row=0) for pin in UNGATED if pin.name != "IREF")
    short = Block("cml_short", pins, (tuple(chain("buf", "cml_buf", 1, "IN", "OUT")),))
    with pytest.raises(FloorplanError, match="no room for a strap group"):
        plan(short).straps()


@pytest.fixture(scope="module")
def floorplan():
    return plan(CML_DEMO1)


def test_straps_land_on_their_rails_and_tracks(floorplan):
    edges, bottom = range(floorplan.rows + 1), floorplan.core_y
    expected = {"VSS": [round(bottom + edge * tpl.height, 3) for edge in edges if edge % 2 == 0],
                "VDD": [round(bottom + edge * tpl.height, 3) for edge in edges if edge % 2 == 1]}
    for net, inside in (("VBN", tpl.vbn_y), ("VBP", tpl.vbp_y)):
        expected[net] = [round(bottom + row * tpl.height + (inside if row % 2 == 0 else tpl.height - inside), 3)
                         for row in range(floorplan.rows)]
    stacks = {net: ["wucml_rail1", "wucml_rail2", "wucml_rail3"] for net in ("VSS", "VDD")}
    for net, x, low, high, vias in floorplan.straps():
        assert sorted({y for _, y in vias}) == expected[net], (net, x)
        for y in expected[net]:
            assert sorted(via for via, at in vias if at == y) == stacks.get(net, ["wucml_track3"]), (net, x, y)
        assert low < min(expected[net]) and max(expected[net]) < high, (net, x)


def test_straps_sit_on_metal4_tracks_inside_the_core(floorplan):
    straps = floorplan.straps()
    assert len(straps) == 4 * len(floorplan.strap_columns()) > 0
    right = floorplan.core_x + tpl.width(floorplan.core_sites)
    for net, x, *_ in straps:
        track = (x - tpl.metal2_offset) / tpl.site_width
        assert abs(track - round(track)) < 1e-6, (net, x)
        assert floorplan.core_x <= x - tpl.strap_width / 2 and x + tpl.strap_width / 2 <= right, (net, x)


def test_pins_lie_on_the_die_edge(floorplan):
    width, height = floorplan.die
    for pin, (name, layer, left, bottom, right, top) in zip(CML_DEMO1.pins, floorplan.pins(), strict=True):
        assert name == pin.name and 0 <= left < right <= width and 0 <= bottom < top <= height, name
        if pin.side == "top":
            assert top == height, name
            continue
        assert (left == 0) if pin.side == "left" else (right == pytest.approx(width)), name
        assert floorplan.row_bottom(pin.row) <= bottom and top <= floorplan.row_bottom(pin.row + 1), name


def section(text, head):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{head} "))
    end = lines.index(f"END {head}")
    return lines[start], lines[start + 1:end]


def test_def_holds_every_component_and_net(floorplan):
    text = write_def(floorplan)
    rows = {cell.name: cell.row for cell in floorplan.placed}
    head, components = section(text, "COMPONENTS")
    assert head == f"COMPONENTS {len(floorplan.placed)} ;"
    assert len(components) == len(floorplan.placed)
    for line in components:
        name, orient = line.split()[1], line.split()[-2]
        assert orient == ("FS" if rows[name] % 2 else "N"), line
    assert [line.split()[5] for line in text.splitlines() if line.startswith("ROW ")] == ["N", "FS"]

    head, nets = section(text, "NETS")
    named = {line.split()[1] for line in nets}
    table = {net for row in CML_DEMO1.rows for instance in row for net in instance.nets.values()}
    assert table <= named and head == f"NETS {len(named)} ;"


# PIN LIST
def test_pin_list_follows_the_table(floorplan):
    lines = pin_list(floorplan).splitlines()
    start = lines.index("|---|---|---|---|---|---|---|") + 1
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[start:]]
    expected = [[pin.name, pin.direction, pin.level, pin.use] for pin in CML_DEMO1.pins]
    assert [row[:4] for row in cells] == expected
    assert [row[5] for row in cells] == [pin.side for pin in CML_DEMO1.pins]


# CLI BAD INPUT
def copy_built(out):
    """The built views the demo reads, copied from build/."""
    built = ROOT / "build"
    used = sorted({cell.cell for cell in plan(CML_DEMO1).placed})
    files = [f"lef/{cell}.lef" for cell in used] + [f"gds/{cell}.gds" for cell in used] + ["lef/wucml_site.lef"]
    if not all((built / path).is_file() for path in files):
        pytest.skip("build/ lacks the cells' views; run make build")
    for path in files:
        (out / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(built / path, out / path)
    return out


def search_path(tmp_path, openroad):
    folders = [folder for folder in os.environ["PATH"].split(os.pathsep)
               if not (Path(folder) / "openroad").exists()]
    if openroad:
        # a stand-in that fails if it is ever run; the inputs are checked before OpenROAD starts
        (tmp_path / "bin").mkdir()
        (tmp_path / "bin/openroad").write_text("#!/bin/sh\nexit 3\n")
        (tmp_path / "bin/openroad").chmod(0o755)
        folders.insert(0, str(tmp_path / "bin"))
    return os.pathsep.join(folders)


@pytest.mark.parametrize("problem, words", [
    ("block", "unknown block 'cml_nothing'; the tables hold cml_demo1"),
    ("openroad", "openroad is not on PATH"),
    ("lef", "lef/cml_buf.lef is missing"),
])
def test_demo_bad_input_fails_in_one_line_and_writes_nothing(tmp_path, problem, words):
    out = copy_built(tmp_path / "out")
    if problem == "lef":
        (out / "lef/cml_buf.lef").unlink()
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PYTHONPATH=str(ROOT),
               PATH=search_path(tmp_path, openroad=problem != "openroad"))
    block = "cml_nothing" if problem == "block" else "cml_demo1"

    result = subprocess.run([sys.executable, "-m", "wucml.cli", "demo", block, "--out", str(out)],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("wucml demo: ") and words in result.stderr
    assert not (out / "demo").exists()



# A kit folder that lacks a file of the kit is the kit's fault, not the build's
@pytest.mark.parametrize("present, missing", [((), TECH_LEF), ((TECH_LEF,), LAYER_MAP)])
def test_missing_kit_file_names_the_kit_under_pdk_root(tmp_path, present, missing):
    kit = tmp_path / "kit"
    (kit / "ihp-sg13g2").mkdir(parents=True)
    for name in present:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("")
    out = tmp_path / "out"
    out.mkdir()
    env = dict(os.environ, PDK_ROOT=str(kit), PYTHONPATH=str(ROOT), PATH=search_path(tmp_path, openroad=True))

    result = subprocess.run([sys.executable, "-m", "wucml.cli", "demo", "--out", str(out)],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr == (f"wucml demo: {kit / missing} is missing; it is a file of the ihp-sg13g2 kit "
                             f"under PDK_ROOT ({kit})\n")
    assert list(out.iterdir()) == []


# BENCH AGAINST THE TABLE
def test_demo1_bench_probes_every_stage_of_the_chain():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "demo1.sp").read_text()
    stages = [instance for row in CML_DEMO1.rows for instance in row if instance.cell in ("cml_buf", "cml_and2")]
    pins = {pin.name for pin in CML_DEMO1.pins}
    outputs = [stage.nets["Y"] for stage in stages]
    probes = [net.lower() if net in pins else f"xdemo.{net}" for net in outputs]
    foreach = next(line for line in deck.splitlines() if line.startswith("foreach net "))
    assert foreach.split()[2:] == probes
    assert f"fall_ps / {len(stages)}" in deck and f"rise_ps / {len(stages)}" in deck
