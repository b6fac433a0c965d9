import os
import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from . import draw
from .cells import lookup
from .char.liberty import LibertyError
from .char.specify import LIB, StaleCharacterisation, specify
from .template import tpl as default_template
from .views.cdl import write_cdl
from .views.lef import write_lef, write_site_lef
from .views.verilog import write_verilog

KIT = "ihp-sg13g2"
VIEWS = ("cdl", "gds", "lef", "verilog")


class BuildError(RuntimeError):
    pass


def check_kit(kit=KIT):
    if kit != KIT:
        raise BuildError(f"unknown kit {kit!r}; wucml cells are drawn for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    if not os.path.isdir(os.path.join(root, KIT)):
        raise BuildError(f"PDK_ROOT ({root}) has no {KIT}")


def render(name, template=default_template):
    """Every view of one cell as text or a layout, written nowhere."""
    spec = lookup(name)
    module = spec.module()
    layout = draw.new_layout()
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

    # write into a scratch folder first, so a failure leaves build/ as it was
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = Path(scratch)
        for view in VIEWS:
            (scratch / view).mkdir()
        gds = scratch / "gds" / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(gds), options)
        (scratch / "gds" / f"{name}.digest").write_text(digest + "\n")
        (scratch / "cdl" / f"{name}.cdl").write_text(cdl)
        (scratch / "verilog" / f"{name}.v").write_text(verilog)
        lef = write_lef(str(gds), name, spec.lef_pins(), spec.macro_class, template)
        (scratch / "lef" / f"{name}.lef").write_text(lef)
        (scratch / "lef" / "wucml_site.lef").write_text(write_site_lef(template))
        for view in VIEWS:
            target = out / view
            target.mkdir(exist_ok=True)
            for item in (scratch / view).iterdir():
                shutil.move(str(item), str(target / item.name))
    return digest
