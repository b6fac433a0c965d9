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
  wiring on top of the extracted capacitance. In a one-off run of the buffer's delay deck at tt
  on these netlists at commit bb7655f (not kept), leaving it out raised the buffer's delay from
  30.4 ps to 38.0 ps.
- `$` is dropped from element names, so that ngspice can read a device's current by name.

## Benches

`wucml/char/bench.py` writes the decks. The fixture is `cml_bias` fed with 50 uA from VDD, two
`cml_buf` in series on every input fed by ideal sources with 20 ps ramps, and a `cml_buf` load
that drives another `cml_buf`. The cell is thus driven and loaded as in a chain, as in the
sign-off benches. Bias, drivers and loads are the klayout-pex netlists of the same run, and all
share one `cml_bias`. The decks include the kit's model libraries themselves.

| corner | VDD (V) | temperature (C) | MOS | res | cap |
|---|---|---|---|---|---|
| tt | 1.2 | 25 | mos_tt | res_typ | cap_typ |
| ss | 1.08 | 125 | mos_ss | res_wcs | cap_wcs |

The delay deck steps the inputs from the operating point through every input state, 1 ns per state.
`cml_buf` runs A = 1, 0, 1. `cml_and2` runs AB = 10, 11, 01, 11, 10, 00, so B rises into A = 1
first, straight from the operating point. The node between the AND2's pairs floats while B is low
and creeps for tens of ns, and the lower arc is slowest from the settled state. On Magic's netlists
at tt, `benches/and2_hold_tt.sp` read this edge as 89.6 ps after B had been held low for 0.5 ns and
93.3 ps after 4 ns, and sign-off's `and2` bench 94.4 ps from the operating point (`doc/headroom.md`,
commit 7eaa705). Every other timed edge follows a state held for 1 ns.

- Swing is |Y - Y_N| at the end of each state, and the table gives the least and greatest.
- Tail current is the sum of the drain currents of the output loads (PMOS on VBP from VDD to Y
  and Y_N), which carry exactly the output stage's tail. The AND2's shift stage is left out.
- Delay runs from the input pair's differential zero crossing to the output's. The arcs are
  printed as `wucml.char.arcs` reads them, and its picker names the worst edge and side state of
  each pair level (A upper, B lower).
- The output time constant of every arc is the time from the output's zero crossing to half its
  final value, over ln 2.

The toggle deck holds the input low and then high for 1 ns each, which gives the two settled
output levels, and then drives six periods of a square wave at frequency f with the other inputs
high. The criterion is that the output's peak-to-peak swing over the last period reaches 80% of
the difference of the settled levels. The search is a geometric bisection with 8 steps between 2
and 32 GHz, so the bracket it ends with is 1.1% wide. An end of the range is simulated only when
no step fell on its side, so every figure lies between a run that passed and one that failed.
The table gives the highest frequency that passed. It is the square wave's frequency, and the
data rate is twice that. A run with an ngspice error, a failed measure or a missing or unreadable
figure fails the call.

We chose the 1 ns hold of both decks from one-off runs of the delay deck at commit bb7655f (not
kept), with the hold set to 0.5, 1, 2 and 4 ns on the klayout-pex netlists and to 0.5, 1 and 2 ns on
Magic's, at tt and ss. Each row gives the largest change of any delay and of any swing when the hold
is doubled. The arc on which B rises does not move, since it starts from the operating point.

| hold doubled (ns) | netlists | delay, tt (ps) | delay, ss (ps) | swing, tt (%) | swing, ss (%) |
|---|---|---|---|---|---|
| 0.5 to 1 | klayout-pex | 0.16 | 0.13 | 1.5 | 1.3 |
| 1 to 2 | klayout-pex | 0.04 | 0.06 | 0.6 | 0.5 |
| 2 to 4 | klayout-pex | 0.04 | 0.04 | 0.1 | 0.3 |
| 0.5 to 1 | Magic | 0.23 | 0.17 | 1.8 | 1.6 |
| 1 to 2 | Magic | 0.06 | 0.06 | 0.6 | 0.5 |

The largest changes are all the AND2's. Its swing moved most in the state A = 0, B = 1 from 0.5 ns
to 1 ns, and in the state A = 1, B = 1 beyond. The buffer's delays moved by 0.013 ps at most. The
tail current moved by at most 0.5% from 0.5 ns to 1 ns and 0.1% from 1 ns to 2 ns. Doubling a 0.5 ns
hold already moved no delay by 0.5 ps, but we took 1 ns, after which no delay moves by 0.1 ps, so
that the swing read at the end of a state is also nearer its settled value. The toggle searches of
the three pair levels on the klayout-pex netlists at tt and ss found the same frequencies with holds
of 1 ns and 2 ns, and no run's ratio of swings moved by 0.003.

## Results

`wucml char cml_buf --corners tt,ss --jobs 2` and `wucml char cml_and2 --corners tt,ss --jobs 2`
at commit bb7655f, on the shapes b53b27c98603 (`cml_buf`), 6ca10a7c7fdd (`cml_and2`) and
f30448127adf (`cml_bias`).

| cell | corner | swing (V) | tail (uA) | upper delay (ps) | worst upper arc | upper toggle (GHz) | lower delay (ps) | worst lower arc | lower toggle (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| `cml_buf` | tt | 0.307 | 208.8-208.9 | 30.4 | A rise | 3.40 | | | |
| `cml_buf` | ss | 0.277 | 192.9 | 32.3 | A rise | 3.26 | | | |
| `cml_and2` | tt | 0.304-0.331 | 208.9-213.6 | 36.1 | A rise, side B:1 | 3.15 | 89.5 | B rise, side A:1 | 2.92 |
| `cml_and2` | ss | 0.265-0.320 | 193.1-199.2 | 39.0 | A rise, side B:1 | 3.02 | 98.9 | B rise, side A:1 | 2.68 |

The buffer's two edges differ by less than 0.1 ps, so its worst edge is a tie. Its toggle rate is
4% lower at ss than at tt, and its output time constant 6% longer (56.7 ps at tt, 59.9 ps at ss).

Before commit bb7655f the decks drove each input through one `cml_buf`, left the load unloaded
and held each state for 0.5 ns. At commit 5595682 they read 31.0 and 32.7 ps for the buffer and
88.1 and 96.5 ps for the AND2's lower arc at tt and ss. The toggle rates were 12% to 27% higher
than above, for instance 4.13 GHz for the buffer at tt.

`wucml char cml_buf --corners tt,ss --jobs 2` took 42 s of wall time on the shared 8-core machine
with a load average near 2. The two extractions took about 12 s, and each corner's eight toggle
runs about 28 s, the two corners side by side. `cml_and2` took 104 s.

## klayout-pex against Magic

`python -m wucml.char.compare --cells cml_buf,cml_and2,cml_bias --jobs 2`, after `signoff extract
signoff/wucml.toml cml_bias cml_buf cml_and2`, at commit bb7655f on the same shapes. Each net's
figure is the sum of every capacitor on it, coupling and ground alike.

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
| `cml_buf` | A | 30.3 / 30.4 | 32.2 / 32.3 | 31.6 / 31.7 | 33.7 / 33.7 |
| `cml_and2` | A (upper) | 32.9 / 36.1 | 34.5 / 39.0 | 34.7 / 38.3 | 36.5 / 41.3 |
| `cml_and2` | B (lower) | 65.2 / 89.5 | 69.3 / 98.9 | 68.8 / 94.2 | 73.2 / 104.2 |

klayout-pex finds 8% to 37% less capacitance on every main net, and the most on the outputs.
In `cml_buf` Magic has more between Y and the node below the pair and between Y and VDD. We did
not trace which of the two is nearer the silicon. The delays follow suit. The buffer is 1.3 to
1.5 ps (4%) faster on klayout-pex at both corners, and the AND2's lower arc 3.6 to 5.3 ps (5%).
Sign-off judges Magic's figures, and a cell that passes here with less than 5% to a limit may
still fail there.

On Magic's netlists our delay deck reads every AND2 arc within 0.3 ps of sign-off's `and2` bench
(`doc/headroom.md`, commit 7eaa705), which times each edge on a chain of its own from the
operating point of the state before it. The lower arc's rising edge is 94.2 ps here and 94.4 ps
there at tt, and 104.2 ps and 104.3 ps at ss. The other six edges agree to 0.1 ps.

## Checks of the figures

Sign-off does not simulate the toggle rate or the klayout-pex table again, so each is compared
once with an independent figure by `tests/test_char_sim.py`, which the normal pytest run
includes (25 s). The figures below are from its runs at commit bb7655f.

- Toggle rate against a hand estimate. A single pole of time constant tau whose input switches
  fully at each edge keeps tanh(1 / (4 f tau)) of its swing peak to peak, so the criterion is met
  up to f = 1 / (4 tau atanh 0.8) = 0.228 / tau. The test takes tau from the buffer's own edges
  in the delay deck at tt on Magic's netlists (59.6 ps, so 3.82 GHz) and runs a 5-step search
  between 2 and 16 GHz on the same netlists, which found 3.15 GHz. It requires the ratio within
  0.8 to 1.2, which a factor of 2 or a half period taken for a period would break. The figure
  sits below the estimate because the two driving buffers are slowed as much as the one under
  test, so its input does not switch fully at each edge. The ratio is 0.83, close to the lower
  end, and the search's last bracket (3.15 to 3.36 GHz) puts it between 0.83 and 0.88. The table
  above agrees as well, with 3.40 GHz against 4.01 GHz from 56.7 ps at tt.
- Buffer delay against Magic's netlist. The test runs the delay deck at tt twice with the same
  Magic fixture, once with the buffer under test from klayout-pex and once from Magic. Each edge
  is compared with the same edge, within 15%, and the swing and tail within 2%. It read 30.6 /
  30.6 ps against 31.6 / 31.7 ps (fall / rise). A swapped edge would not show on the buffer,
  whose edges are equal, and the picker's own tests cover that.

Magic's buffer delay through our deck also equals the `buf_delay` figures of `benches/buf.sp` in
`doc/bias.md` (31.6 / 31.7 ps at tt, 33.6 / 33.7 ps at ss, commit 7eaa705) to 0.1 ps. That bench
drives and loads the buffer as our decks do.

## Limits

- The static levels are read 1 ns after each step, while sign-off's `and2` bench reads each
  state at its operating point. In the runs of the hold above, the AND2's swing in the state
  A = 1, B = 1 still grew by 0.6% at tt between 1 ns and 2 ns, and by 0.3% at ss between 2 ns
  and 4 ns. On Magic's netlists at tt we read 0.304 V for it, where the `and2` bench reads 0.306 V.
- The toggle rate is that of the cell inside a chain, whose input has come through two
  `cml_buf`, and not of the cell fed by an ideal edge.
- A netlist of klayout-pex in RC mode is not supported, because the benches compare with
  Magic's capacitance-only netlists. `pex.prepare` accepts resistors, but none were tried.
