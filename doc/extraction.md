# Extraction and `wucml char`

`wucml char CELL --corners tt,ss` measures `cml_buf` or `cml_and2` on netlists that klayout-pex
extracts from the built GDS. It runs our own ngspice benches for the swing, the tail current, the
delay of each pair level and the highest toggle rate, and prints one row per corner. Sign-off
runs its spec benches on the netlists of `signoff extract` (Magic) instead, so this note also
compares the two extractions.

    wucml char cml_buf --corners tt,ss     # build/char/cml_buf: table.md, cml_buf.json, run folders

The call needs the cells built (`wucml build`), `PDK_ROOT` holding ihp-sg13g2, klayout-pex in
`.venv-pex` and ngspice on PATH. It checks all of them, the cell and the corners before it writes
anything, and an unknown cell or corner fails in one line. `--jobs` (default 2) sets how many
extractions and ngspice runs go side by side, each in a run folder of its own under
`build/char/CELL/`. Every ngspice run has one thread and a fixed seed.

## Extraction

Each cell is extracted on its own with the 2.5D engine of klayout-pex, capacitance only:

    .venv-pex/bin/kpex extract --pdk ihp_sg13g2 --2.5D --mode CC --threads 1 \
        --gds build/gds/CELL.gds --cell CELL --out-dir RUN/kpex --out-netlist RUN/CELL.kpex.spice

We chose capacitance only because the netlists of `signoff extract` hold no wire resistance
either, so the two routes differ in their capacitance alone. A cell takes 10 to 15 s on one
thread. No schematic is passed. The LVS step inside klayout-pex reports that the netlists do not
match on `cml_buf` with the CDL and without it, and extracts anyway. We did not trace the cause,
because LVS is sign-off's check. Instead `wucml/char/pex.py` counts the devices of each model
(MOS fingers one by one) against the CDL, and a difference fails.

The raw netlist is not usable as written, and `pex.prepare` changes it as follows.

- The ports are put in the CDL's order by name. klayout-pex writes them in the layout's order
  (`VSS VBN Y_N Y A A_N VDD VBP sub!` for `cml_buf`), so an instance line written for the CDL
  would put VSS on A. A port missing from either side, or an extra one, fails.
- `sub!`, the substrate port that klayout-pex adds, is tied to VSS.
- The cells are tapless, so klayout-pex leaves each NWell as a floating net of its own. Every
  PMOS body that is not a port is tied to VDD, as `cml_tap` does in a row and as Magic's netlist
  does. Capacitors that end on one node after the ties are dropped.
- Every MOS gets `pre_layout=0`. Without it the kit's models add their own estimate of the
  wiring on top of the extracted capacitance. In a one-off run of a copy of `benches/buf.sp` at
  tt on these netlists, leaving it out raised the buffer's delay from 31.0 ps to 38.8 ps.
- `$` is dropped from element names, so that ngspice can read a device's current by name.

## Benches

`wucml/char/bench.py` writes the decks. The fixture is `cml_bias` fed with 50 uA from VDD, a
`cml_buf` driver on every input fed by ideal sources with 20 ps ramps, and one `cml_buf` load.
Bias, drivers and load are the klayout-pex netlists of the same run. The decks include the
kit's model libraries themselves.

| corner | VDD (V) | temperature (C) | MOS | res | cap |
|---|---|---|---|---|---|
| tt | 1.2 | 25 | mos_tt | res_typ | cap_typ |
| ss | 1.08 | 125 | mos_ss | res_wcs | cap_wcs |

The delay deck steps the inputs from the operating point through every input state, 0.5 ns per
state. `cml_buf` runs A = 1, 0, 1. `cml_and2` runs AB = 10, 11, 01, 11, 10, 00, so B rises into
A = 1 first, straight from the operating point. The node between the AND2's pairs floats while B
is low and drifts for nanoseconds, and the lower arc is slowest from the settled state. In a
one-off run of an earlier order of this deck on Magic's netlists at tt (not kept), the lower arc
read 88.5 ps after B had been low for 0.5 ns and 91.9 ps after 4 ns, against 92.8 ps from the
operating point in the order above.

- Swing is |Y - Y_N| at the end of each state, and the table gives the least and greatest.
- Tail current is the sum of the drain currents of the output loads (PMOS on VBP from VDD to Y
  and Y_N), which carry exactly the output stage's tail. The AND2's shift stage is left out.
- Delay runs from the input pair's differential zero crossing to the output's. The arcs are
  printed as `wucml.char.arcs` reads them, and its picker names the worst edge and side state of
  each pair level (A upper, B lower).
- The output time constant of every arc is the time from the output's zero crossing to half its
  final value, over ln 2.

The toggle deck holds the input low and then high for 0.5 ns each, which gives the two settled
output levels, and then drives six periods of a square wave at frequency f with the other inputs
high. The criterion is that the output's peak-to-peak swing over the last period reaches 80% of
the difference of the settled levels. The search is a geometric bisection with 8 steps between 2
and 32 GHz, so the bracket it ends with is 1.1% wide. An end of the range is simulated only when
no step fell on its side, so every figure lies between a run that passed and one that failed.
The table gives the highest frequency that passed. It is the square wave's frequency, and the
data rate is twice that. A run with an ngspice error, a failed measure or a missing or unreadable
figure fails the call.

## Results

`wucml char cml_buf --corners tt,ss` and `wucml char cml_and2 --corners tt,ss --jobs 3` at commit
5595682, on the shapes b53b27c98603 (`cml_buf`), 6ca10a7c7fdd (`cml_and2`) and f30448127adf
(`cml_bias`). The `cml_buf` rows are also what CI printed for that commit.

| cell | corner | swing (V) | tail (uA) | upper delay (ps) | worst upper arc | upper toggle (GHz) | lower delay (ps) | worst lower arc | lower toggle (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| `cml_buf` | tt | 0.307 | 208.8 | 31.0 | A fall | 4.13 | | | |
| `cml_buf` | ss | 0.279 | 192.9-193.0 | 32.7 | A fall | 4.13 | | | |
| `cml_and2` | tt | 0.301-0.334 | 208.1-214.0 | 36.3 | A rise, side B:1 | 3.75 | 88.1 | B rise, side A:1 | 3.26 |
| `cml_and2` | ss | 0.267-0.323 | 192.6-199.7 | 38.6 | A rise, side B:1 | 3.75 | 96.5 | B rise, side A:1 | 3.02 |

The buffer's two edges differ by less than 0.1 ps, so its worst edge is a tie. Its toggle rate
lands in the same bisection step at both corners, because its output time constant is 51.7 ps at
tt and 52.0 ps at ss (the swing and the tail fall together at ss).

`wucml char cml_buf --corners tt,ss` took 41 s of wall time under `taskset -c 0,1` with the
default two jobs, on the shared 8-core machine with a load average near 5. The two extractions
take about 15 s, and each corner's eight toggle runs about 20 s. `cml_and2` took 73 s with
`--jobs 3`.

## klayout-pex against Magic

`python -m wucml.char.compare --cells cml_buf,cml_and2,cml_bias --jobs 3`, after `signoff extract
signoff/wucml.toml cml_bias cml_buf cml_and2`, at the same commit and shapes. Each net's figure is
the sum of every capacitor on it, coupling and ground alike.

| cell | net | klayout-pex (fF) | Magic (fF) | ratio |
|---|---|---|---|---|
| `cml_buf` | A | 0.75 | 0.89 | 0.84 |
| `cml_buf` | A_N | 0.95 | 1.22 | 0.78 |
| `cml_buf` | Y | 1.48 | 2.32 | 0.64 |
| `cml_buf` | Y_N | 1.29 | 1.97 | 0.66 |
| `cml_buf` | VBN | 2.79 | 3.52 | 0.79 |
| `cml_buf` | VBP | 1.27 | 1.46 | 0.87 |
| `cml_and2` | A | 0.80 | 1.00 | 0.80 |
| `cml_and2` | A_N | 0.94 | 1.18 | 0.80 |
| `cml_and2` | B | 0.73 | 0.82 | 0.90 |
| `cml_and2` | B_N | 0.73 | 0.79 | 0.92 |
| `cml_and2` | Y | 3.74 | 5.91 | 0.63 |
| `cml_and2` | Y_N | 1.36 | 2.12 | 0.64 |
| `cml_and2` | VBN | 6.10 | 7.49 | 0.81 |
| `cml_and2` | VBP | 2.29 | 2.52 | 0.91 |
| `cml_bias` | IREF | 1.63 | 1.84 | 0.88 |
| `cml_bias` | VBN | 6.21 | 7.15 | 0.87 |
| `cml_bias` | VBP | 9.80 | 13.15 | 0.75 |

The same command runs the delay deck above on each set of netlists, the fixture included.

| cell | arc, fall / rise (ps) | klayout-pex tt | klayout-pex ss | Magic tt | Magic ss |
|---|---|---|---|---|---|
| `cml_buf` | A | 31.0 / 31.0 | 32.7 / 32.6 | 32.3 / 32.2 | 34.1 / 34.1 |
| `cml_and2` | A (upper) | 33.4 / 36.3 | 34.8 / 38.6 | 35.1 / 38.2 | 36.6 / 40.8 |
| `cml_and2` | B (lower) | 65.6 / 88.1 | 69.5 / 96.5 | 69.2 / 92.8 | 73.5 / 101.7 |

klayout-pex finds 8% to 37% less capacitance on every main net, and the most on the outputs.
In `cml_buf` Magic has more between Y and the node below the pair and between Y and VDD. We did
not trace which of the two is nearer the silicon. The delays follow suit. The buffer is 1.2 to
1.5 ps (4%) faster on klayout-pex at both corners, and the AND2's lower arc 4.7 to 5.2 ps (5%). Sign-off judges Magic's figures, and a cell that passes here with less than 5% to a limit
may still fail there.

## Checks of the figures

Sign-off does not simulate the toggle rate or the klayout-pex table again, so each is compared
once with an independent figure by `tests/test_char_sim.py`, which the normal pytest run
includes (18 s).

- Toggle rate against a hand estimate. A single pole of time constant tau whose input switches
  fully at each edge keeps tanh(1 / (4 f tau)) of its swing peak to peak, so the criterion is met
  up to f = 1 / (4 tau atanh 0.8) = 0.228 / tau. The test takes tau from the buffer's own edges
  in the delay deck at tt on Magic's netlists (54.6 ps, so 4.17 GHz) and runs a 5-step search
  between 2 and 16 GHz on the same netlists, which found 3.83 GHz. It requires the ratio within
  0.8 to 1.2, which a factor of 2 or a half period taken for a period would break. The figure
  sits below the estimate because the driver's output is itself slowed, so the buffer's input
  does not switch fully at each edge. The table above agrees as well: 4.13 GHz against 4.39 GHz
  from 51.9 ps at tt.
- Buffer delay against Magic's netlist. The test runs the delay deck at tt twice with the same
  Magic fixture, once with the buffer under test from klayout-pex and once from Magic. Each edge
  is compared with the same edge, within 15%, and the swing and tail within 2%. It read 31.3 /
  31.2 ps against 32.3 / 32.2 ps (fall / rise). A swapped edge would not show on the buffer,
  whose edges are equal, and the picker's own tests cover that.

Magic's buffer delay through our deck also equals the `buf_delay` figures of `benches/buf.sp` in
`doc/bias.md` (32.3 / 32.3 ps at tt, 34.1 / 34.2 ps at ss) to 0.1 ps, although those were
measured at commit e915511.

## Limits

- The static levels are read 0.5 ns after each step, as sign-off's `and2` bench reads them. In
  the one-off run above, the AND2's swing in the state A = 0, B = 1 still grew by 2% between
  0.5 ns and 4 ns.
- The toggle search drives through one `cml_buf`. A chain of cells would see a slower edge still.
- A netlist of klayout-pex in RC mode is not supported, because the benches compare with
  Magic's capacitance-only netlists. `pex.prepare` accepts resistors, but none were tried.
