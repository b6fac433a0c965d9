from pathlib import Path

import pytest

from wucml.char.paths import (
    PathError, Result, block_loads, main, read_capacitance, read_icarus, read_log, read_sta, report,
    run_icarus, run_sta, worst_arrival, worst_error,
)

CASES = Path(__file__).parent / "cases" / "paths"


def case(name):
    return (CASES / name).read_text()


def log_without(text):
    return [line for line in case("run.txt").splitlines() if text not in line]


def fake_sta(tmp_path, log):
    script = tmp_path / "sta"
    script.write_text(f"#!/bin/sh\ncat {CASES / log}\n")
    script.chmod(0o755)
    return str(script)


def result(error_pct, path="buf6", edge="rise"):
    return Result(path, edge, 100 + error_pct, "A", 100.0)


# NGSPICE LOG
def test_reads_every_path_and_edge():
    measured = read_log(case("run.txt").splitlines())
    assert len(measured) == 8
    assert measured[("buf6", "fall")].delay_ps == 191.68
    assert measured[("demo1", "rise")].slew_ps == {"A": 51.1904, "A_N": 107.385}


@pytest.mark.parametrize("text", ["path and2_b fall delay", "path demo1 rise slew A_N"])
def test_missing_measure_fails(text):
    with pytest.raises(PathError, match="run.log has no"):
        read_log(log_without(text))


@pytest.mark.parametrize("value", ["$&delay_ps", "nan", "-3.2", "0"])
def test_failed_measure_fails(value):
    lines = [line.replace("192.357", value) for line in case("run.txt").splitlines()]
    with pytest.raises(PathError):
        read_log(lines)


def test_garbled_path_line_fails():
    with pytest.raises(PathError, match="not a path line"):
        read_log(case("run.txt").splitlines() + ["path buf6 rise delay 1.0"])


# OPENSTA REPORT
def test_reads_arrivals_and_no_complement_paths():
    arrivals = read_sta(case("sta_buf6.txt"))
    assert arrivals[("A", "rise")] == 0.1495 and arrivals[("A", "fall")] == 0.4297
    assert arrivals[("A_N", "rise")] is None


@pytest.mark.parametrize("edge, pin, arrival", [("rise", "A", 0.07), ("fall", "A_N", 0.075)])
def test_later_start_pin_in_both_orders(edge, pin, arrival):
    assert worst_arrival(read_sta(case("sta_complement.txt")), edge, complements=True) == (pin, arrival)


@pytest.mark.parametrize("first, second", [(0.12, 0.15), (0.15, 0.12)])
def test_later_start_pin_unequal_arrivals(first, second):
    arrivals = {("A", "rise"): first, ("A_N", "rise"): second}
    assert worst_arrival(arrivals, "rise", complements=True)[1] == 0.15


def test_missing_complement_path_fails_once_the_library_has_complement_arcs():
    with pytest.raises(PathError, match="no rise path from A_N"):
        worst_arrival(read_sta(case("sta_buf6.txt")), "rise", complements=True)


@pytest.mark.parametrize("old, new", [
    ("0.4297   data arrival time", "0.4297   data arrivl time"),
    ("0.0822    0.4297 v x8/Y", "0.0822    0.4297 ^ x8/Y"),
    ("0.0581    0.0581 v x3/Y", "0.0681    0.0581 v x3/Y"),
    ("Endpoint: stop (output port)", "Endpoint: t (output port)"),
    ("PATHS END", "PATHS ENDED"),
    ("PATHS REPORT A fall", "PATHS REPORT A fell"),
    ("No paths found.\nPATHS REPORT A fall", "Error: unknown port start\nPATHS REPORT A fall"),
])
def test_garbled_report_fails(old, new):
    text = case("sta_buf6.txt")
    assert old in text
    with pytest.raises(PathError):
        read_sta(text.replace(old, new, 1))


def test_runs_sta_and_compares(tmp_path):
    measured = read_log(case("run.txt").splitlines())
    rise, fall = run_sta("buf6", CASES / "plain.lib", tmp_path, measured, sta=fake_sta(tmp_path, "sta_buf6.txt"))
    assert (rise.sta_ps, fall.sta_ps) == pytest.approx((149.5, 429.7))
    assert rise.error_pct == pytest.approx(100 * (149.5 - 192.357) / 192.357)
    assert "set_input_transition -fall 0.102321 [get_ports start_n]" in (tmp_path / "path_buf6.tcl").read_text()


def test_each_start_pin_takes_its_own_slew(tmp_path):
    # buf6 rise: A rises in 49.5193 ps while A_N falls in 102.321 ps; fall: A 100.871, A_N 49.9835
    measured = read_log(case("run.txt").splitlines())
    run_sta("buf6", CASES / "plain.lib", tmp_path, measured, sta=fake_sta(tmp_path, "sta_buf6.txt"))
    script = (tmp_path / "path_buf6.tcl").read_text()
    for line in ("set_input_transition -rise 0.049519 [get_ports start]",
                 "set_input_transition -fall 0.100871 [get_ports start]",
                 "set_input_transition -fall 0.102321 [get_ports start_n]",
                 "set_input_transition -rise 0.049984 [get_ports start_n]"):
        assert line in script


def test_complement_library_without_complement_paths_fails(tmp_path):
    measured = read_log(case("run.txt").splitlines())
    with pytest.raises(PathError, match="from A_N"):
        run_sta("buf6", CASES / "complement.lib", tmp_path, measured, sta=fake_sta(tmp_path, "sta_buf6.txt"))


def test_missing_library_fails(tmp_path):
    measured = read_log(case("run.txt").splitlines())
    with pytest.raises(PathError, match="no library"):
        run_sta("buf6", CASES / "missing.lib", tmp_path, measured, sta=fake_sta(tmp_path, "sta_buf6.txt"))


def test_missing_sta_fails(tmp_path):
    measured = read_log(case("run.txt").splitlines())
    with pytest.raises(PathError, match="not on PATH"):
        run_sta("buf6", CASES / "plain.lib", tmp_path, measured, sta=str(tmp_path / "no_sta"))


# ERROR FIGURE
@pytest.mark.parametrize("error", [10.5, -10.5])
def test_just_past_the_limit_fails_the_row(error):
    assert worst_error([result(2.0), result(error, edge="fall")]) > 10
    assert report([result(error)], "tt", "typ", {}).splitlines()[-1] == "error_pct = 10.500"


@pytest.mark.parametrize("errors", [(5.0, -8.0), (-8.0, 5.0), (-5.0, 8.0), (8.0, -5.0)])
def test_worst_error_in_both_orders(errors):
    assert worst_error([result(error) for error in errors]) == pytest.approx(8.0)


def test_no_results_fail():
    with pytest.raises(PathError):
        worst_error([])


def test_per_path_lines_are_not_figures():
    lines = report([result(-4.0)], "tt", "typ", {1: -24.6}).splitlines()
    assert lines[0] == "path buf6 rise: sta 96.00 ps from A, ngspice 100.00 ps, error -4.00%"
    assert [line for line in lines if " = " in line] == ["icarus stage 1 rise_minus_fall_ps = -24.600", "error_pct = 4.000"]


# BLOCK WIRING
def test_block_loads_less_the_cells_own():
    loads = block_loads(case("block.v"), read_capacitance(case("cells.spice").splitlines()))
    expected = {"IN": 0.5, "IN_N": 1.0, "n1": 2.0, "n1_N": 1.0, "OUT": 1.5, "OUT_N": 0.0}
    assert {net: round(farads * 1e15, 6) for net, farads in loads.items()} == expected


def test_net_missing_from_the_extraction_fails():
    cells = case("cells.spice").replace("C2 n1 VSS 4e-15\nC3 n1 n1_n 1e-15\n", "")
    with pytest.raises(PathError, match="no capacitance on net n1"):
        block_loads(case("block.v"), read_capacitance(cells.splitlines()))


def test_garbled_capacitor_fails():
    with pytest.raises(PathError, match="not a number"):
        read_capacitance(case("cells.spice").replace("2.5f", "two").splitlines())


def test_missing_block_subcircuit_fails():
    cells = read_capacitance(case("cells.spice").splitlines())
    del cells["cml_demo1"]
    with pytest.raises(PathError, match="no subcircuit cml_demo1"):
        block_loads(case("block.v"), cells)


# ICARUS
def test_reads_rise_minus_fall_per_stage():
    skews = read_icarus(case("icarus.txt"))
    assert list(skews) == list(range(1, 10))
    assert skews[9] == pytest.approx(-24.6)


@pytest.mark.parametrize("old, new", [
    ("CHAIN DONE\n", ""),
    ("stage 7 rise 30.6000 fall 55.2000\n", ""),
    ("stage 3 rise 30.6000", "stage 3 rise -2000.0000"),
    ("stage 4 rise 30.6000", "stage 4 rise nan"),
])
def test_missing_icarus_output_fails(old, new):
    with pytest.raises(PathError):
        read_icarus(case("icarus.txt").replace(old, new))


def test_missing_icarus_fails(tmp_path):
    with pytest.raises(PathError, match="not on PATH"):
        run_icarus(CASES / "block.v", tmp_path, "tt", iverilog=str(tmp_path / "no_iverilog"))


def test_missing_verilog_model_fails(tmp_path):
    with pytest.raises(PathError, match="no Verilog model"):
        run_icarus(CASES / "missing.v", tmp_path, "tt")


# WHOLE SCRIPT
def test_missing_run_log_fails(tmp_path, capsys):
    assert main(["--run", str(tmp_path), "--corner", "tt"]) == 1
    assert "run.log" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert main([]) == 2
