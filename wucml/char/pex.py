import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from ..kit import pdk_root

ROOT = Path(__file__).resolve().parents[2]
KPEX = ROOT / ".venv-pex" / "bin" / "kpex"
SUBSTRATE = "sub!"                      # kpex's substrate net, a port of every extracted cell
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
WELL_SUPPLY = "VDD"
SUBSTRATE_SUPPLY = "VSS"
TIMEOUT = 600                           # s, a hung extraction fails
HEADER = re.compile(r"(?i)^\.subckt\s+(\S+)\s*(.*)$")
END = re.compile(r"(?i)^\.ends\b")


class PexError(RuntimeError):
    pass


# SPICE TEXT

def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PexError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, cell, source):
    """The port list and body lines of the one subcircuit named cell."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if (match := HEADER.match(line)) and match.group(1) == cell]
    if len(starts) != 1:
        raise PexError(f"{source} holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    ports = HEADER.match(lines[start]).group(2).split()
    body = []
    for line in lines[start + 1:]:
        if END.match(line):
            break
        if HEADER.match(line):
            raise PexError(f"{source}: subcircuit {cell} holds a nested .subckt")
        body.append(line)
    else:
        raise PexError(f"{source}: subcircuit {cell} has no .ends")
    if len(set(ports)) != len(ports):
        raise PexError(f"{source}: subcircuit {cell} names a port twice ({' '.join(ports)})")
    return ports, body


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise PexError(f"instance line without nodes and model: {line!r}")
    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value.strip("'\"")
    return words[0], words[1:first - 1], words[first - 1], parameters


def device_counts(body):
    """Devices per model, with MOS fingers counted one by one."""
    counts = Counter()
    for line in body:
        if line[0] not in "xX":
            continue
        _, _, model, parameters = split_instance(line)
        try:
            count = float(parameters.get("m", 1))
            if model in MOS:
                count *= float(parameters.get("ng", 1))
        except ValueError:
            raise PexError(f"unreadable m or ng in {line!r}") from None
        counts[model] += round(count)
    return counts


# PORT ORDER AND TIES

def prepare(kpex_text, cdl_text, cell):
    """The kpex subcircuit with its ports in the CDL order, its wells and substrate tied, and
    every MOS marked as drawn."""
    order, cdl_body = subcircuit(cdl_text, cell, "CDL")
    ports, body = subcircuit(kpex_text, cell, "kpex netlist")

    # port sets
    tied = {SUBSTRATE: SUBSTRATE_SUPPLY}
    if SUBSTRATE in ports:
        ports = [port for port in ports if port != SUBSTRATE]
    missing = [port for port in order if port not in ports]
    extra = [port for port in ports if port not in order]
    if missing:
        raise PexError(f"kpex netlist of {cell} lacks the CDL port(s) {' '.join(missing)}")
    if extra:
        raise PexError(f"kpex netlist of {cell} has port(s) {' '.join(extra)} that the CDL lacks")
    if SUBSTRATE_SUPPLY not in order and SUBSTRATE in kpex_text:
        raise PexError(f"{cell} has no {SUBSTRATE_SUPPLY} port to tie the substrate to")

    # The cells are tapless, so kpex leaves each NWell as a floating net of its own. In a row
    # cml_tap ties it to VDD, and Magic's netlist does the same, so every well becomes VDD here.
    for line in body:
        if line[0] in "xX":
            _, nodes, model, _ = split_instance(line)
            if model == "sg13_lv_pmos" and len(nodes) == 4 and nodes[3] not in order:
                if WELL_SUPPLY not in order:
                    raise PexError(f"{cell} has no {WELL_SUPPLY} port to tie its NWell to")
                tied[nodes[3]] = WELL_SUPPLY

    # devices
    drawn, found = device_counts(cdl_body), device_counts(body)
    if drawn != found:
        raise PexError(f"kpex found {dict(sorted(found.items()))} in {cell}, "
                       f"the CDL holds {dict(sorted(drawn.items()))}")

    out = [f"* {cell}, extracted by klayout-pex, ports in the CDL order",
           f".subckt {cell} {' '.join(order)}"]
    names = set()
    for line in body:
        kind = line[0].lower()
        if kind == "x":
            name, nodes, model, _ = split_instance(line)
            words = line.split()
            nodes = [tied.get(node, node) for node in nodes]
            # ngspice cannot probe a device whose name holds '$'
            name = name.replace("$", "")
            rest = words[1 + len(nodes) + 1:]
            # The kit adds its own wiring estimate unless told the device comes from a layout.
            if model in MOS and not any(word.lower().startswith("pre_layout=") for word in rest):
                rest.append("pre_layout=0")
            line = " ".join([name, *nodes, model, *rest])
        elif kind in "cr":
            words = line.split()
            if len(words) < 4:
                raise PexError(f"short {kind.upper()} line in the kpex netlist: {line!r}")
            name, first, second = words[0], tied.get(words[1], words[1]), tied.get(words[2], words[2])
            if kind == "c" and first == second:
                continue
            name = name.replace("$", "")
            line = " ".join([name, first, second, *words[3:]])
        else:
            raise PexError(f"unexpected line in the kpex netlist of {cell}: {line!r}")
        if name.lower() in names:
            raise PexError(f"two elements named {name} in the kpex netlist of {cell}")
        names.add(name.lower())
        out.append(line)
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


# KLAYOUT-PEX

def kpex_command(gds, cell, folder, kpex=KPEX):
    return [str(kpex), "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", "CC",
            "--threads", "1", "--gds", str(gds), "--cell", cell,
            "--out-dir", str(Path(folder) / "kpex"), "--out-netlist", str(Path(folder) / f"{cell}.kpex.spice")]


def extract(cell, gds, cdl, folder, kpex=KPEX):
    """Extract one cell into folder and write folder/CELL.spice in the CDL's port order."""
    folder, gds = Path(folder).resolve(), Path(gds).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(kpex).is_file():
        raise PexError(f"no klayout-pex at {kpex}; run make setup")
    command = kpex_command(gds, cell, folder, kpex)
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "kpex.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise PexError(f"klayout-pex hung on {cell} for {TIMEOUT} s; see {folder / 'kpex.log'}") from None
    raw = folder / f"{cell}.kpex.spice"
    if result.returncode != 0 or not raw.is_file():
        raise PexError(f"klayout-pex failed on {cell} (exit {result.returncode}); see {folder / 'kpex.log'}")
    netlist = folder / f"{cell}.spice"
    netlist.write_text(prepare(raw.read_text(), Path(cdl).read_text(), cell))
    return netlist
