import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PAIR = re.compile(r"(\w+) = (\S*)")


class FigureError(ValueError):
    pass


# FIGURES
# A deck echoes its figures as HEAD WORDS KEY = VALUE, with more KEY = VALUE on the same line
# where they share the words. The figure's name is those words and the key.
def figures(log, heads, wanted):
    printed = {}
    for text in log.splitlines():
        words = text.split()
        first = PAIR.search(text)
        if not words or words[0] not in heads or first is None:
            continue
        head = text[:first.start()].split()
        for key, value in PAIR.findall(text):
            name = " ".join(head + [key])
            if name in printed:
                raise FigureError(f"figure '{name}' is printed twice")
            printed[name] = value

    values = {}
    for name in wanted:
        if name not in printed:
            raise FigureError(f"figure '{name}' is missing")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FigureError(f"figure '{name}' reads '{printed[name]}'")
        values[name] = value
    return values


# NGSPICE
def simulator():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        sys.exit("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    return ngspice, Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def require(paths, hint=""):
    for path in paths:
        if not path.is_file():
            sys.exit(f"{path} is missing{hint}")


# Every run gets a clean folder of its own with the kit's .spiceinit, so that runs in parallel
# do not share files. One thread a run, because the pool already fills the cores.
def simulate(folder, name, deck, ngspice, spiceinit, timeout_s):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise FigureError(f"ngspice ran past {timeout_s} s") from None
    (folder / f"{name}.log").write_text(result.stdout)
    return result


def failures(log, failure):
    return [text.strip() for text in log.splitlines() if failure.search(text)]


def run(folder, name, deck, ngspice, spiceinit, failure, timeout_s):
    result = simulate(folder, name, deck, ngspice, spiceinit, timeout_s)
    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode}")
    found = failures(result.stdout, failure)
    if found:
        raise FigureError(f"ngspice reports '{found[0]}'")
    return result.stdout


# POOL
# A job is a function and its arguments. A failed job is kept with its message, so that one bad
# row does not hide the others.
def attempt(job):
    function, *arguments = job
    try:
        return job, function(*arguments), None
    except FigureError as error:
        return job, None, str(error)


def attempts(jobs, workers):
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(attempt, jobs))


# COMMAND LINE AND TABLES
def choose(text, known, what, skip_blank=False):
    chosen = [name for name in text.split(",") if name or not skip_blank]
    unknown = [name for name in chosen if name not in known]
    if unknown:
        sys.exit(f"unknown {what}: {', '.join(unknown)} (known: {', '.join(known)})")
    return chosen


def line(cells):
    return "| " + " | ".join(cells) + " |"


def table(header, lines):
    return "\n".join([line(header), "|" + "---|" * len(header), *lines])
