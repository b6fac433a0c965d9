__version__ = "0.1.0"

MODULES = ("bias", "cells", "stick", "template")


# These load on first use, so that the command line starts without hdl21. The imports are plain
# ones because `from . import` would ask this function again.
def __getattr__(name):
    if name not in MODULES:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    import wucml.bias
    import wucml.cells
    import wucml.stick
    import wucml.template
    return getattr(wucml, name)
