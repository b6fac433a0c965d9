import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "bias.sp"
BEGIN = "* SETTLING MEASURE"
END = "* END SETTLING MEASURE"
LOADS = (1, 64)
STEP_AT_NS = 400
RUN_NS = 1000
LOW, HIGH = 0.320, 0.344
LIMIT = 0.02
OMEGA = 1e8                 # natural frequency of the synthetic second-order networks, rad/s
CAPACITANCE = 1e-12
INDUCTANCE = 1 / (OMEGA**2 * CAPACITANCE)
TAU_NS = 10.0               # first-order networks: 10 kohm and 1 pF


def marked_lines(text, begin, end, deck):
    """The lines of a deck between its begin and end marker lines."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == begin]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ValueError(f"{deck} deck must hold one '{begin}' line followed by one '{end}' line, "
                         f"found {len(begins)} and {len(ends)}")
    return lines[begins[0] + 1:ends[0]]


def settling_lines(text):
    return marked_lines(text, BEGIN, END, "bias")


# SYNTHETIC VBP WAVEFORMS

def network(load, shape, rising, zeta=None):
    start, end = (LOW, HIGH) if rising else (HIGH, LOW)
    node = f"vbp{load}" if shape != "missing" else f"vbp{load}_absent"
    lines = [f"vstep{load} in{load} 0 pwl(0 {start} {{tstep}} {start} {{tstep + 10p}} {end})"]
    if shape == "second":
        resistance = 2 * zeta * math.sqrt(INDUCTANCE / CAPACITANCE)
        lines += [f"r{load} in{load} mid{load} {resistance:.6g}",
                  f"l{load} mid{load} {node} {INDUCTANCE:.6g}"]
    else:
        lines += [f"r{load} in{load} {node} {TAU_NS * 1e-9 / CAPACITANCE:.6g}"]
    lines += [f"c{load} {node} 0 {CAPACITANCE:.6g}"]
    return lines


def synthetic_deck(networks):
    lines = ["synthetic VBP waveforms for the bias settling measure",
             f".param tstep={STEP_AT_NS}n",
             ".csparam tstep={tstep}",
             f".tran 10p {RUN_NS}n 0 50p"]
    for load_lines in networks:
        lines += load_lines
    lines += [".control", "set num_threads=1", "run"]
    lines += settling_lines(DECK.read_text())
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH, so the settling measure cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settling.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "settling.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def read_values(output, name):
    return [value.strip() for value in re.findall(rf"^\s*{name}\s*=(.*)$", output, re.MULTILINE)]


def figures(output):
    found = {}
    for name in ("overshoot_pct", "settle_ns"):
        values = read_values(output, name)
        if len(values) != len(LOADS):
            raise ValueError(f"settling measure printed {len(values)} lines of {name}, "
                             f"expected {len(LOADS)}")
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise ValueError(f"settling measure printed {name} = {values}, not numbers")
    return {load: (found["overshoot_pct"][index], found["settle_ns"][index])
            for index, load in enumerate(LOADS)}


def measure(networks, folder):
    try:
        code, output = run_deck(synthetic_deck(networks), folder)
    except RuntimeError as error:
        pytest.fail(str(error), pytrace=False)
    assert code == 0, output[-2000:]
    return figures(output)


# ANALYTIC RESPONSES

def second_order_deviation(zeta, seconds):
    damped = OMEGA * math.sqrt(1 - zeta**2)
    return -(math.exp(-zeta * OMEGA * seconds) / math.sqrt(1 - zeta**2)
             * math.sin(damped * seconds + math.acos(zeta)))


def second_order_settle_ns(zeta):
    envelope = math.log(1 / (LIMIT * math.sqrt(1 - zeta**2))) / (zeta * OMEGA)
    step = 2 * math.pi / OMEGA / 4000
    count = int(envelope / step) + 1
    last = max(index for index in range(count)
               if abs(second_order_deviation(zeta, index * step)) > LIMIT)
    early, late = last * step, (last + 1) * step
    for _ in range(60):
        middle = (early + late) / 2
        if abs(second_order_deviation(zeta, middle)) > LIMIT:
            early = middle
        else:
            late = middle
    return early * 1e9


def second_order_overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


# SETTLING MEASURE ON KNOWN RESPONSES

@pytest.mark.parametrize("second_load", LOADS)
@pytest.mark.parametrize("second_rising", [False, True])
def test_second_and_first_order(second_load, second_rising, tmp_path):
    first_load = LOADS[1 - LOADS.index(second_load)]
    networks = [network(second_load, "second", second_rising, zeta=0.5),
                network(first_load, "first", not second_rising)]
    measured = measure(networks, tmp_path)

    overshoot, settle = measured[second_load]
    assert second_order_overshoot_pct(0.5) == pytest.approx(16.30, abs=0.01)
    assert overshoot == pytest.approx(second_order_overshoot_pct(0.5), abs=1.0)
    assert settle == pytest.approx(second_order_settle_ns(0.5), rel=0.02)

    overshoot, settle = measured[first_load]
    assert overshoot == 0
    assert settle == pytest.approx(TAU_NS * math.log(1 / LIMIT), rel=0.02)


@pytest.mark.parametrize("rising", [False, True])
def test_ringing_to_end(rising, tmp_path):
    networks = [network(load, "second", rising, zeta=0.002) for load in LOADS]
    measured = measure(networks, tmp_path)
    window = RUN_NS - STEP_AT_NS
    for load in LOADS:
        _, settle = measured[load]
        assert 0.97 * window < settle <= window


@pytest.mark.parametrize("missing", LOADS)
def test_missing_node_gives_no_figure(missing, tmp_path):
    present = LOADS[1 - LOADS.index(missing)]
    networks = [network(present, "first", False), network(missing, "missing", False)]
    try:
        code, output = run_deck(synthetic_deck(networks), tmp_path)
    except RuntimeError as error:
        pytest.fail(str(error), pytrace=False)

    assert code != 0 or "failed" in output
    with pytest.raises(ValueError, match="not numbers"):
        figures(output)
    slot = LOADS.index(missing)
    for name in ("overshoot_pct", "settle_ns"):
        values = read_values(output, name)
        assert values[slot] == ""
        assert float(values[1 - slot]) >= 0


# HARNESS

def test_analytic_settle_of_known_case():
    settle = second_order_settle_ns(0.5)
    assert abs(second_order_deviation(0.5, settle * 1e-9)) == pytest.approx(LIMIT, rel=1e-6)
    later = [settle * 1e-9 + index * 1e-11 for index in range(1, 20000)]
    assert all(abs(second_order_deviation(0.5, seconds)) <= LIMIT for seconds in later)


def test_settling_lines_need_markers():
    with pytest.raises(ValueError, match="found 0 and 1"):
        settling_lines(f"title\n{END}\n")
    with pytest.raises(ValueError, match="found 1 and 1"):
        settling_lines(f"title\n{END}\n{BEGIN}\n")
    assert settling_lines(f"title\n{BEGIN}\nlet a = 1\n{END}\n") == ["let a = 1"]


def test_figures_garbled():
    with pytest.raises(ValueError, match="1 lines of overshoot_pct"):
        figures("overshoot_pct = 3\nsettle_ns = 4\nsettle_ns = 5\n")


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        run_deck("title\n.end\n", tmp_path / "run")
