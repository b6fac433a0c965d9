import re
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import study  # noqa: E402

LOG = """\
Circuit: study check ss
No. of Data Rows : 1320
out_low             =  -3.206843e-01
state low swing_v = 0.320684 tail_ua = 185.25
state high swing_v = 0.319665 tail_ua = 185.268
rise                =  2.648701e-11 targ=  1.081874e-09 trig=  1.055387e-09
delay rise = 26.487 ps
delay fall = 26.453 ps
edge fall slew_ps = 68.3678 cross_share = 0.541634 delay_ps = 31.3826
Note: Simulation executed from .control section
"""
HEADS = ("state", "delay", "edge")
WANTED = ["state low swing_v", "state low tail_ua", "state high swing_v", "state high tail_ua",
          "delay rise", "delay fall", "edge fall slew_ps", "edge fall cross_share", "edge fall delay_ps"]
FAILURE = re.compile(r"Error:|failed!")


def figures(log, wanted=WANTED):
    return study.figures(log, HEADS, wanted)


# FIGURES
def test_good_log():
    values = figures(LOG)
    assert list(values) == WANTED
    assert values["state high tail_ua"] == pytest.approx(185.268)
    assert values["delay fall"] == pytest.approx(26.453)
    assert values["edge fall cross_share"] == pytest.approx(0.541634)


def test_only_the_wanted_figures():
    assert figures(LOG, ["delay fall", "state low swing_v"]) == {"delay fall": 26.453,
                                                                 "state low swing_v": 0.320684}


# Measure lines, notes and lines of another head print no figure.
@pytest.mark.parametrize("name", ["out_low", "rise", "tail low"])
def test_lines_of_other_heads(name):
    log = LOG + "tail low = 1.0\n"
    with pytest.raises(study.FigureError, match=f"'{name}' is missing"):
        figures(log, [*WANTED, name])


@pytest.mark.parametrize("line, name", [("delay rise = 26.487 ps\n", "delay rise"),
                                        ("state high swing_v = 0.319665 tail_ua = 185.268\n",
                                         "state high swing_v"),
                                        ("edge fall slew_ps = 68.3678 cross_share = 0.541634 "
                                         "delay_ps = 31.3826\n", "edge fall slew_ps")])
def test_missing_figure(line, name):
    assert line in LOG
    with pytest.raises(study.FigureError, match=f"figure '{name}' is missing"):
        figures(LOG.replace(line, ""))


# A failed measure leaves the value empty, so the unit, the next key or nothing takes its place.
@pytest.mark.parametrize("old, new, name", [
    ("rise = 26.487 ps", "rise =  ps", "delay rise"),
    ("swing_v = 0.320684", "swing_v = 0.32.0684", "state low swing_v"),
    ("tail_ua = 185.268", "tail_ua = nan", "state high tail_ua"),
    ("swing_v = 0.319665", "swing_v = inf", "state high swing_v"),
    ("fall = 26.453 ps", "fall = -inf ps", "delay fall"),
    ("cross_share = 0.541634", "cross_share = ", "edge fall cross_share"),
    ("delay_ps = 31.3826", "delay_ps = ", "edge fall delay_ps")])
def test_garbled_figure(old, new, name):
    assert old in LOG
    with pytest.raises(study.FigureError, match=f"figure '{name}' reads"):
        figures(LOG.replace(old, new))


@pytest.mark.parametrize("log, name", [
    (LOG.replace("delay fall = 26.453 ps\n", "delay fall = 26.453 ps\ndelay rise = 20.0 ps\n"),
     "delay rise"),
    (LOG + "edge fall slew_ps = 10 cross_share = 0.5 delay_ps = 30\n", "edge fall slew_ps"),
    (LOG.replace("tail_ua = 185.25", "tail_ua = 185.25 tail_ua = 190"), "state low tail_ua")])
def test_figure_printed_twice(log, name):
    with pytest.raises(study.FigureError, match=f"figure '{name}' is printed twice"):
        figures(log)


# A figure printed twice fails even when the study does not want it.
def test_unwanted_figure_printed_twice():
    with pytest.raises(study.FigureError, match="printed twice"):
        figures(LOG + "delay rise = 20.0 ps\n", ["delay fall"])


def test_failures_in_order():
    log = LOG + "Error: measure  rise  trig(TRIG) : out of interval\n meas tran fall failed!\n"
    assert study.failures(log, FAILURE) == ["Error: measure  rise  trig(TRIG) : out of interval",
                                             "meas tran fall failed!"]
    assert study.failures(LOG, FAILURE) == []


# NGSPICE
# A stand-in for ngspice that reports what it was given.
@pytest.fixture
def ngspice(tmp_path):
    def make(body=""):
        path = tmp_path / "bin" / "ngspice"
        path.parent.mkdir(exist_ok=True)
        path.write_text("#!/bin/sh\n"
                        'echo "deck $1 $2 in $(basename "$PWD")"\n'
                        'echo "PDK=$PDK OMP_NUM_THREADS=$OMP_NUM_THREADS"\n'
                        "cat .spiceinit\n"
                        "echo note >&2\n" + body)
        path.chmod(0o755)
        return str(path)

    return make


@pytest.fixture
def spiceinit(tmp_path):
    path = tmp_path / "pdk" / ".spiceinit"
    path.parent.mkdir()
    path.write_text("set ngbehavior=hsa\n")
    return path


def test_run_in_a_folder_of_its_own(ngspice, spiceinit, tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    monkeypatch.setenv("PDK", "other")
    folder = tmp_path / "runs" / "row_ss"
    folder.mkdir(parents=True)
    (folder / "stale.log").write_text("old\n")
    log = study.run(folder, "bench", "bench row ss\n.end\n", ngspice(), spiceinit, FAILURE, 10)
    assert log.splitlines() == ["deck -b bench.sp in row_ss", "PDK=ihp-sg13g2 OMP_NUM_THREADS=1",
                                "set ngbehavior=hsa", "note"]
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "bench.log", "bench.sp"]
    assert (folder / "bench.sp").read_text() == "bench row ss\n.end\n"
    assert (folder / "bench.log").read_text() == log


def test_exit_code(ngspice, spiceinit, tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(study.FigureError, match="ngspice exited with 3"):
        study.run(folder, "bench", "", ngspice("exit 3\n"), spiceinit, FAILURE, 10)
    assert "deck -b bench.sp" in (folder / "bench.log").read_text()


def test_failure_line(ngspice, spiceinit, tmp_path):
    body = 'echo "Error: measure  rise  trig(TRIG) : out of interval"\necho " meas tran rise failed!"\n'
    with pytest.raises(study.FigureError,
                       match=r"ngspice reports 'Error: measure  rise  trig\(TRIG\) : out of interval'$"):
        study.run(tmp_path / "run", "bench", "", ngspice(body), spiceinit, FAILURE, 10)


def test_hang(ngspice, spiceinit, tmp_path):
    start = time.monotonic()
    with pytest.raises(study.FigureError, match="ngspice ran past 0.5 s"):
        study.run(tmp_path / "run", "bench", "", ngspice("exec sleep 30\n"), spiceinit, FAILURE, 0.5)
    assert time.monotonic() - start < 10


# simulate leaves the exit code and the failure lines to its caller.
def test_simulate_without_checks(ngspice, spiceinit, tmp_path):
    body = 'echo "Error: no such device"\nexit 2\n'
    result = study.simulate(tmp_path / "run", "bench", "", ngspice(body), spiceinit, 10)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "Error: no such device"


def test_simulator(ngspice, tmp_path, monkeypatch):
    path = ngspice()
    monkeypatch.setenv("PATH", str(Path(path).parent))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert study.simulator() == (path, tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
                                 / ".spiceinit")


def test_simulator_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="ngspice is not on PATH"):
        study.simulator()


def test_simulator_without_pdk(ngspice, monkeypatch):
    monkeypatch.setenv("PATH", str(Path(ngspice()).parent))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        study.simulator()


def test_require(spiceinit, tmp_path):
    study.require([spiceinit])
    with pytest.raises(SystemExit) as caught:
        study.require([spiceinit, tmp_path / "cml_buf.cdl"], " (cells come from make build)")
    assert caught.value.code == f"{tmp_path / 'cml_buf.cdl'} is missing (cells come from make build)"


# POOL
def add(first, second):
    return first + second


def missing(name):
    raise study.FigureError(f"figure '{name}' is missing")


def test_attempt():
    assert study.attempt((add, 1, 2)) == ((add, 1, 2), 3, None)
    assert study.attempt((missing, "delay rise")) == ((missing, "delay rise"), None,
                                                      "figure 'delay rise' is missing")


# Only a FigureError is kept as the job's message; a fault of the script stops the study.
def test_attempt_raises_other_errors():
    with pytest.raises(KeyError):
        study.attempt((lambda: {}["row"],))


def slow(delay, value):
    time.sleep(delay)
    return value


@pytest.mark.parametrize("workers", [0, 1, 3])
def test_attempts_in_job_order(workers):
    jobs = [(slow, 0.2, "first"), (missing, "x"), (slow, 0.0, "last")]
    outcomes = study.attempts(jobs, workers)
    assert [job for job, _, _ in outcomes] == jobs
    assert [value for _, value, _ in outcomes] == ["first", None, "last"]
    assert [error for _, _, error in outcomes] == [None, "figure 'x' is missing", None]


# COMMAND LINE AND TABLES
KNOWN = {"pin8": 1, "shift200": 2, "ideal": 3}


def test_choose():
    assert study.choose("ideal,pin8", KNOWN, "row") == ["ideal", "pin8"]


@pytest.mark.parametrize("text, unknown", [("pin8,bogus,ff", "bogus, ff"), ("", ""), ("pin8,,ideal", "")])
def test_choose_unknown(text, unknown):
    with pytest.raises(SystemExit) as caught:
        study.choose(text, KNOWN, "row")
    assert caught.value.code == f"unknown row: {unknown} (known: pin8, shift200, ideal)"


@pytest.mark.parametrize("text, chosen", [("", []), ("pin8,,ideal", ["pin8", "ideal"]),
                                          (",shift200,", ["shift200"])])
def test_choose_skips_blanks(text, chosen):
    assert study.choose(text, KNOWN, "row", skip_blank=True) == chosen


def test_choose_skipping_blanks_still_refuses_unknown():
    with pytest.raises(SystemExit, match="unknown corner: ff"):
        study.choose("tt,,ff", {"tt": 1, "ss": 2}, "corner", skip_blank=True)


def test_table():
    assert study.line(["shift200", "ss", "0.319"]) == "| shift200 | ss | 0.319 |"
    assert study.table(["row", "corner"], ["| pin8 | tt |", "| pin8 | ss |"]).splitlines() == [
        "| row | corner |", "|---|---|", "| pin8 | tt |", "| pin8 | ss |"]
    assert study.table(["row"], []) == "| row |\n|---|"
