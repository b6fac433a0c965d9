import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wucml.char import bench, pex

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cml_buf", "cml_bias")
TOGGLE_BRACKET = (2e9, 16e9)
TOGGLE_STEPS = 5                        # 6.7% between the bracket's ends


def magic_netlists(folder, root):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so there is no second netlist to compare with")
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2")
    result = subprocess.run(["signoff", "extract", "signoff/wucml.toml", *CELLS, "--to", str(folder)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed (exit {result.returncode}): {result.stdout[-500:]}{result.stderr[-500:]}")
    return {name: (folder / f"{name}.spice").read_text() for name in CELLS}


def kpex_delays(fixture, folder, root):
    netlist = pex.extract("cml_buf", ROOT / "build" / "gds" / "cml_buf.gds", ROOT / "build" / "cdl" / "cml_buf.cdl",
                          folder / "pex")
    return bench.delays("cml_buf", "tt", {**fixture, "dut": netlist.read_text()}, folder / "kpex", root)


def magic_figures(magic, folder, root):
    netlists = {"cml_bias": magic["cml_bias"], "cml_buf": magic["cml_buf"], "dut": magic["cml_buf"]}
    delays = bench.delays("cml_buf", "tt", netlists, folder / "magic_delay", root)
    toggle = bench.toggle("cml_buf", "upper", "tt", netlists, folder / "toggle", root, *TOGGLE_BRACKET, TOGGLE_STEPS)
    return delays, toggle


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The buffer through the char benches at tt, once with the cell from klayout-pex and once
    from Magic, the fixture (bias, driver and load) from Magic in both. The toggle search runs on
    Magic's netlists while klayout-pex extracts."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    for name in CELLS:
        for path in (ROOT / "build" / "gds" / f"{name}.gds", ROOT / "build" / "cdl" / f"{name}.cdl"):
            if not path.is_file():
                pytest.fail(f"{path} is missing; run make build")
    folder = tmp_path_factory.mktemp("char")
    magic = magic_netlists(folder / "magic", root)
    fixture = {"cml_bias": magic["cml_bias"], "cml_buf": magic["cml_buf"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        ours = pool.submit(kpex_delays, fixture, folder, root)
        theirs = pool.submit(magic_figures, magic, folder, root)
        delays, toggle = theirs.result()
        return {"kpex": ours.result(), "magic": delays, "toggle": toggle}


def test_toggle_against_the_single_pole_estimate(figures):
    # tau is read on the buffer's own output edges in the delay bench, on the same netlists
    tau = max(figures["magic"]["tau_ps"].values()) * 1e-12
    hand = bench.hand_toggle(tau)
    found = figures["toggle"]["toggle_hz"]
    assert 0.8 < found / hand < 1.2, f"toggle {found / 1e9:.2f} GHz, hand {hand / 1e9:.2f} GHz"


def test_buffer_delay_against_the_magic_netlist(figures):
    ours = {arc.edge: arc.delay_ps for arc in figures["kpex"]["arcs"]}
    theirs = {arc.edge: arc.delay_ps for arc in figures["magic"]["arcs"]}
    assert set(ours) == set(theirs) == {"rise", "fall"}
    for edge in ours:
        assert abs(ours[edge] / theirs[edge] - 1) < 0.15, f"{edge}: {ours[edge]} ps against {theirs[edge]} ps"


def test_static_figures_against_the_magic_netlist(figures):
    for name in ("swing_v", "tail_ua"):
        for ours, theirs in zip(figures["kpex"][name], figures["magic"][name]):
            assert ours == pytest.approx(theirs, rel=0.02), name
