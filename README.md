# wucml

wucml is a kit of CMOS current-mode logic (CML) cells for IHP SG13G2, written in Python, for
designers of SerDes front-ends who tape out on open shuttles. Each cell is an Hdl21 module that
carries a stick diagram. The sticks become layout made of the kit's `sg13_lv_nmos` and
`sg13_lv_pmos` PCells through klayout.db, and the same source writes CDL, GDS, LEF and Verilog.
Every logic signal is a differential pair at one CML level: high is VDD and low is VDD minus a
0.30 V swing. The cells share one template (`doc/template.md`), so they abut in rows that carry
VDD and VSS on Metal1 and the bias lines VBN and VBP on Metal3.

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

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| `cml_bias` | IREF (50 uA) in, VBN and VBP out | 70 | 395.14 |
| `cml_buf` | Y = A | 18 | 101.61 |
| `cml_and2` | Y = A & B, B through a shift stage inside the cell | 50 | 282.24 |
| `cml_tap` | substrate and NWell ties | 3 | 16.93 |
| `cml_fill_1`, `cml_fill_4`, `cml_fill_8` | fill, with density dummies in the wider two | 1, 4, 8 | 5.64, 22.58, 45.16 |

The block `cml_demo1` (102.72 um x 26.04 um, two rows) holds `cml_bias` and a chain of twelve
`cml_buf` with a `cml_and2` gate in it, placed and routed by OpenROAD. Its pins are in
`demo/cml_demo1.pins.md`.

Areas are the `area_um2` figures of `signoff run signoff/wucml.toml` at commit e915511, and at
commit 19c212d for `cml_and2`. One `cml_bias` feeds at most 64 unit cells (`doc/bias.md`).
Sign-off runs `benches/bias.sp`, `benches/buf.sp`, `benches/and2.sp` and `benches/demo1.sp` on
the extracted cells at tt and ss. The AND2's lower-pair drive was chosen by the study
`benches/headroom.py` (`doc/headroom.md`). The other decks in `benches/` are design studies, each
naming how it is run.

    wucml sticks cml_and2 --show   # columns, strips, and the Euler order of each strip and pull network
    wucml build cml_buf            # build/cdl, build/gds (with the shape digest), build/lef, build/verilog
    wucml char cml_buf             # swing, tail, delays and toggle rate on the klayout-pex netlist (doc/extraction.md)
    wucml demo cml_demo1           # build/demo: floorplan DEF, routed ODB and DEF, GDS, Verilog, CDL, pin list

From Python, `wucml.cells.cml_buf(tail=wucml.bias.nominal)` gives the Hdl21 module and
`wucml.stick.to_layout(module, pitch=wucml.template.tpl)` its layout. `wucml build` writes
specify delays only while the cell's shape digest equals the one in `lib/wucml.shapes`, so a
changed layout stops it with a message to run `make views`. `python -m wucml.char.loop`
prints the open-loop gain of the bias loop on the extracted netlists (`doc/bias.md`).

## What the project needs

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, which CI prints.
- The IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout, Magic, Netgen,
  Icarus Verilog and OpenROAD on PATH.
- Python 3.11 and 3.12 (the Makefile names their paths in `PY311` and `PY312`). `.venv` holds
  hdl21, ihp-hdl21, klayout, liberty-parser and pytest, and `.venv-pex` holds klayout-pex. They
  are kept apart because hdl21 pins protobuf 4 and klayout-pex needs a newer one. Every version
  is pinned in `requirements*.txt`, and all of them are served by PyPI.

## Layout of the repository

`wucml/` holds the template, hand model, sticks, drawing, cells and view writers, and
`wucml/char/` the characterisation. `lib/` holds the Liberty libraries and the shape digests
they were measured on. `signoff/` holds the configuration, the locked specification and the
open items. `doc/` holds the notes,
`tests/` the project's tests with our own cases in `tests/cases/`.
