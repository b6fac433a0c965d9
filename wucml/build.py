import os
import re
import shutil
import signal
import socket
import tempfile
import threading
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

from . import draw
from .cells import lookup
from .char.liberty import LibertyError
from .char.specify import LIB, StaleCharacterisation, specify
from .kit import KIT, kit_folder, new_layout
from .template import tpl as default_template
from .views.cdl import write_cdl
from .views.lef import write_lef, write_site_lef
from .views.verilog import write_verilog

VIEWS = ("cdl", "gds", "lef", "verilog")

# Scratch folders are named after the machine and the process, so that a build can tell the
# folders of a killed build from those of a build still running beside it.
SCRATCH = ".build"


class BuildError(RuntimeError):
    pass


def check_kit(kit=KIT):
    if kit != KIT:
        raise BuildError(f"unknown kit {kit!r}; wucml cells are drawn for {KIT} only")
    kit_folder()


def render(name, template=default_template):
    """Every view of one cell as text or a layout, written nowhere."""
    spec = lookup(name)
    module = spec.module()
    layout = new_layout()
    cell = spec.draw(layout, template)
    cell.flatten(True)
    layout.cleanup()
    return spec, module, layout, cell


def timing(spec, digest, lib):
    """Specify delays from the committed Liberty, or None for a cell with no logic output."""
    if not any(spec.function.values()):
        return None
    try:
        return specify(spec.name, digest, lib=lib)
    except (StaleCharacterisation, LibertyError) as error:
        raise BuildError(str(error)) from None


def build(name, out="build", template=default_template, kit=KIT, lib=LIB, untimed=False):
    check_kit(kit)
    spec, module, layout, cell = render(name, template)
    cdl = write_cdl(module, spec.port_names)
    digest = draw.shape_digest(layout, cell)
    delays = None if untimed else timing(spec, digest, lib)
    verilog = write_verilog(spec.name, spec.ports, spec.function, delays)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sweep(out)
    try:
        scratch = Path(tempfile.mkdtemp(prefix=f"{SCRATCH}-{socket.gethostname()}-{os.getpid()}-", dir=out))
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(out)) from None
    try:
        new = scratch / "new"
        for view in VIEWS:
            (new / view).mkdir(parents=True)
        gds = new / "gds" / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(gds), options)
        (new / "gds" / f"{name}.digest").write_text(digest + "\n")
        (new / "cdl" / f"{name}.cdl").write_text(cdl)
        (new / "verilog" / f"{name}.v").write_text(verilog)
        lef = write_lef(str(gds), name, spec.lef_pins(), spec.macro_class, template)
        (new / "lef" / f"{name}.lef").write_text(lef)
        (new / "lef" / "wucml_site.lef").write_text(write_site_lef(template))
        install(new, out, scratch / "old")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return digest


# VIEWS INTO PLACE

def install(new, out, old):
    """Move every view under new into out; on any failure or stop, put back what out held."""
    made, undo, path = [], [], out
    try:
        for view in VIEWS:
            path = out / view
            if not path.is_dir():
                path.mkdir()
                made.append(path)
            for source in sorted((new / view).iterdir()):
                path = out / view / source.name
                if path.exists():
                    kept = old / view / source.name
                    kept.parent.mkdir(parents=True, exist_ok=True)
                    undo.append((path, kept))
                    os.replace(path, kept)
                else:
                    undo.append((path, None))
                os.replace(source, path)
    except BaseException as error:
        with signals_held():
            restore(undo, made)
        # name the file in out, not its twin in the scratch folder
        if isinstance(error, OSError) and error.errno is not None:
            raise OSError(error.errno, error.strerror, str(path)) from None
        raise


def restore(undo, made):
    for target, kept in reversed(undo):
        if kept is None:
            target.unlink(missing_ok=True)
        elif kept.exists():
            os.replace(kept, target)
    for folder in reversed(made):
        folder.rmdir()


@contextmanager
def signals_held():
    """SIGINT and SIGTERM wait until the block ends, so that they cannot cut a restore short."""
    # Python runs signal handlers in the main thread only; elsewhere no signal interrupts the block
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    caught = []
    previous = {number: signal.signal(number, lambda number, frame: caught.append(number))
                for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        for number in caught:
            signal.raise_signal(number)


# SCRATCH LEFT BY KILLED BUILDS

def sweep(out):
    """Remove the scratch folders in out of builds on this machine whose process has ended."""
    pattern = re.compile(rf"{re.escape(SCRATCH)}-{re.escape(socket.gethostname())}-(\d+)-")
    for path in out.iterdir():
        found = pattern.match(path.name)
        if found and path.is_dir() and not running(int(found[1])):
            shutil.rmtree(path, ignore_errors=True)


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True
