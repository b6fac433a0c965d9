# wucml

wucml is a kit of CMOS current-mode logic (CML) cells for IHP SG13G2, written in Python, for
designers of SerDes front-ends who tape out on open shuttles. Each cell is an Hdl21 module that
carries a stick diagram. The sticks become layout made of the kit's `sg13_lv_nmos` and
`sg13_lv_pmos` PCells through klayout.db, and the same source writes CDL, GDS, LEF and Verilog.
Every logic signal is a differential pair at one CML level: high is VDD and low is VDD minus a
0.30 V swing. Each output is loaded by a narrow PMOS on VBP with an rppd from VDD beside it, so
that its rising and falling edges are alike (`doc/edges.md`). The cells share one template
(`doc/template.md`), so they abut in rows that carry VDD and VSS on Metal1 and the bias lines VBN
and VBP on Metal3.

## Commands

    make          # set-up (two venvs) and the main job: build every cell under build/
    make test     # Liberty pass, the project's tests, stick cases, wucml char cml_buf, then signoff run, whole

`make demo` tiles, routes and merges the block `cml_demo1` under `build/demo/` (`doc/demo.md`).
`make liberty` extracts the cells with `signoff extract` and characterises them at tt and ss into
`build/lib/` (`doc/liberty.md`). `make views` builds the cells untimed, characterises them,
copies the libraries into `lib/`, builds the cells again with Verilog specify delays read from
those libraries, copies the small built views into `cdl/`, `lef/` and `verilog/`, copies the
block's pin list into `demo/` and rewrites `doc/template.md`. The committed copies must equal the
rebuilt ones, or sign-off fails.

`make` installs the command `wucml` in `.venv/bin`. To run it as written below, put it on PATH in
the shell with `. .venv/bin/activate`, or call it as `.venv/bin/wucml`.

    wucml cells                    # every cell with its kind, sites and function
    wucml sticks cml_and2 --show   # columns, strips, and the Euler order of each strip and pull network
    wucml build cml_buf            # build/cdl, build/gds (with the shape digest), build/lef, build/verilog
    wucml char cml_buf             # swing, tail, delays and toggle rate on the klayout-pex netlist (doc/extraction.md)
    wucml demo cml_demo1           # build/demo: floorplan DEF, routed ODB and DEF, GDS, Verilog, CDL, pin list

`wucml COMMAND --help` describes each argument. A refused request ends in one line on stderr and
a non-zero exit code. `wucml build` puts a cell's views in place together, so a build that fails
or is stopped leaves the views it found. It writes specify delays only while the cell's shape
digest equals the one in `lib/wucml.shapes`, so a changed layout stops it with a message to run
`make views`. `python -m wucml.char.loop` prints the open-loop gain of the bias loop on the
extracted netlists (`doc/bias.md`). Icarus reads the specify delays of `verilog/` only when it
runs with `-gspecify`, as in `iverilog -gspecify -o sim verilog/*.v tb.v`.

From Python, a cell's Hdl21 module and its layout as a `klayout.db.Layout` come from the cell
function and `wucml.stick.to_layout`:

<!-- wucml example -->
```python
import wucml
from wucml import bias
from wucml.template import tpl

m = wucml.cells.cml_and2(tail=bias.nominal)
layout = wucml.stick.to_layout(m, pitch=tpl)
print(m.name, layout.cell(m.name).dbbox())
```

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| `cml_bias` | IREF (50 uA) in, VBN and VBP out | 70 | 395.14 |
| `cml_buf` | Y = A | 19 | 107.25 |
| `cml_and2` | Y = A & B, B through a shift stage inside the cell | 79 | 445.94 |
| `cml_tap` | substrate and NWell ties | 3 | 16.93 |
| `cml_fill_1`, `cml_fill_4`, `cml_fill_8` | fill, with density dummies in the wider two | 1, 4, 8 | 5.64, 22.58, 45.16 |

The block `cml_demo1` (118.56 um x 26.04 um, 3087.30 um2, two rows) holds `cml_bias` and a chain
of twelve `cml_buf` with a `cml_and2` gate in it, placed and routed by OpenROAD. Its pins are in
`demo/cml_demo1.pins.md`.

Areas are the `area_um2` figures of `signoff run signoff/wucml.toml` at commit 605d58a. One
`cml_bias` feeds at most 64 unit cells (`doc/bias.md`). Sign-off runs `benches/bias.sp`,
`benches/buf.sp`, `benches/and2.sp` and `benches/demo1.sp` on the extracted cells at tt and ss,
and `benches/paths.sp`, which times whole paths in OpenSTA on the libraries against ngspice
(`doc/paths.md`).
The AND2's first lower-pair drive came from the study `benches/headroom.py` (`doc/headroom.md`).
`doc/speed.md` holds its redraw for speed at commit 35c9a65 and where every timing row stands
against its limit. The other decks in `benches/` are design studies, each naming how it is run.

## What the project needs

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, which CI prints.
- The IHP SG13G2 kit under `PDK_ROOT`. When `PDK_ROOT` is unset, the Makefile, `wucml` and the
  Python package all read the kit under `/opt/pdk`.
- ngspice, KLayout, Magic, Netgen, Icarus Verilog and OpenROAD on PATH.
- Python 3.11 and 3.12. The Makefile takes `python3.11` and `python3.12` from PATH when they
  start with an empty HOME, and otherwise the pyenv paths it names. `make PY311=... PY312=...`
  chooses other interpreters. `.venv` holds hdl21, ihp-hdl21, klayout, liberty-parser and
  pytest, and `.venv-pex` holds klayout-pex. They are kept apart because hdl21 pins protobuf 4
  and klayout-pex needs a newer one. Every version is pinned in `requirements*.txt`, and all of
  them are served by PyPI.

## Not built yet

The library grows cell by cell. These expected calls are not built yet:

- `wucml build cml_latch`, and the same for the other later cells `cml_mux2`, `cml_xor2`,
  `cml_dff`, `cml_term` and `cml2cmos`. Until they are drawn, `wucml build` refuses them as
  unknown cells.
- `wucml.cells.cml_mux2(tail=bias.nominal)`. The example above has the same shape with
  `cml_and2`.
- `make shuttle-check`, the full deck with density and the antenna check on the filled
  demonstrator.

`signoff/pending` is the one list of open items, each with its reason.

## Layout of the repository

`wucml/` holds the kit's loading, the template, hand model, sticks, drawing, cells and view
writers, and `wucml/char/` the characterisation. `lib/` holds the Liberty libraries and the shape
digests they were measured on. `signoff/` holds the configuration, the locked specification and
the open items. `doc/` holds the notes, `tests/` the project's tests with our own cases in
`tests/cases/`.
