import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, pex
from .bench import CharError

FIXTURE = ("cml_bias", "cml_buf")


# REQUEST

def corner_list(text):
    corners = [name.strip() for name in text.split(",")]
    if not all(corners):
        raise CharError(f"empty corner name in {text!r}")
    for name in corners:
        if name not in bench.CORNERS:
            raise CharError(f"unknown corner {name!r}; wucml char knows {', '.join(bench.CORNERS)}")
    if len(set(corners)) != len(corners):
        raise CharError(f"a corner is named twice in {text!r}")
    return corners


def check(cell, corners, out, jobs):
    """Everything a run needs, before anything is written."""
    if cell not in bench.CELLS:
        raise CharError(f"unknown cell {cell!r}; wucml char knows {', '.join(sorted(bench.CELLS))}")
    corners = corner_list(corners)
    if not isinstance(jobs, int) or jobs < 1:
        raise CharError(f"--jobs must be at least 1, got {jobs!r}")
    root = bench.kit_root()
    out = Path(out)
    needed = [cell] + [name for name in FIXTURE if name != cell]
    for name in needed:
        for path in (out / "gds" / f"{name}.gds", out / "cdl" / f"{name}.cdl"):
            if not path.is_file():
                raise CharError(f"{path} is missing; run wucml build {name}")
    digest = out / "gds" / f"{cell}.digest"
    if not digest.is_file():
        raise CharError(f"{digest} is missing; run wucml build {cell}")
    if not pex.KPEX.is_file():
        raise CharError(f"no klayout-pex at {pex.KPEX}; run make setup")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    return corners, needed, digest.read_text().strip(), root


# TABLE

def spread(values, digits):
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return low if low == high else f"{low}-{high}"


def table(cell, rows):
    levels = list(bench.CELLS[cell].levels)
    heads = ["corner", "swing (V)", "tail (uA)"]
    for level in levels:
        heads += [f"{level} delay (ps)", f"{level} worst arc", f"{level} toggle (GHz)"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for corner, row in rows.items():
        cells = [corner, spread(row["swing_v"], 3), spread(row["tail_ua"], 1)]
        for level in levels:
            arc = row["worst"][level]
            cells += [f"{arc.delay_ps:.1f}", f"{arc.pin} {arc.edge}, side {arc.side}",
                      f"{row['toggle'][level]['toggle_hz'] / 1e9:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def record(cell, digest, rows):
    corners = {}
    for corner, row in rows.items():
        corners[corner] = {
            "swing_v": row["swing_v"], "tail_ua": row["tail_ua"],
            "arcs": [arc._asdict() for arc in row["arcs"]],
            "worst": {level: arc._asdict() for level, arc in row["worst"].items()},
            "tau_ps": {" ".join(key): value for key, value in row["tau_ps"].items()},
            "toggle": {level: {"toggle_hz": found["toggle_hz"], "bracket_hz": list(found["bracket_hz"]),
                               "runs": [list(run) for run in found["runs"]]}
                       for level, found in row["toggle"].items()},
        }
    return {"cell": cell, "shapes": digest, "netlists": "klayout-pex 2.5D, capacitance only",
            "toggle_criterion": {"fraction": bench.FRACTION, "low_hz": bench.TOGGLE_LOW,
                                 "high_hz": bench.TOGGLE_HIGH, "steps": bench.TOGGLE_STEPS},
            "corners": corners}


# RUN

def measure(cell, corners, needed, out, folder, root, pool):
    extracted = {name: pool.submit(pex.extract, name, out / "gds" / f"{name}.gds",
                                   out / "cdl" / f"{name}.cdl", folder / "pex" / name)
                 for name in needed}
    texts = {name: job.result().read_text() for name, job in extracted.items()}
    netlists = {"dut": texts[cell], "cml_bias": texts["cml_bias"], "cml_buf": texts["cml_buf"]}

    levels = bench.CELLS[cell].levels
    delays = {corner: pool.submit(bench.delays, cell, corner, netlists, folder / corner / "delay", root)
              for corner in corners}
    toggles = {(corner, level): pool.submit(bench.toggle, cell, level, corner, netlists,
                                            folder / corner / f"toggle_{level}", root)
               for corner in corners for level in levels}
    rows = {}
    for corner in corners:
        rows[corner] = delays[corner].result()
        rows[corner]["toggle"] = {level: toggles[corner, level].result() for level in levels}
    return rows


def characterise(cell, corners="tt,ss", out="build", jobs=2):
    corners, needed, digest, root = check(cell, corners, out, jobs)
    out = Path(out)
    folder = out / "char" / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            rows = measure(cell, corners, needed, out, folder, root, pool)
        except BaseException:
            # stop the queued runs rather than finish a table that has already failed
            pool.shutdown(cancel_futures=True)
            raise

    text = table(cell, rows)
    note = (f"{cell}: klayout-pex netlists, shapes {digest[:12]}; toggle is the highest square-wave "
            f"frequency whose output keeps {bench.FRACTION:.0%} of its settled swing peak to peak")
    (folder / "table.md").write_text(note + "\n\n" + text + "\n")
    (folder / f"{cell}.json").write_text(json.dumps(record(cell, digest, rows), indent=1) + "\n")
    return note + "\n\n" + text
