# Liberty

The libraries `lib/wucml_tt.lib` and `lib/wucml_ss.lib` hold every cell with signal pins:
`cml_bias`, `cml_buf` and `cml_and2`. Taps and fills have no signal pin and no Liberty.
`python -m wucml.char.liberty` writes them under `build/lib/` from our own ngspice runs on the
netlists that `signoff extract` writes, so they describe exactly what sign-off simulates. It
calls `signoff extract` itself first. `make liberty` runs it, and `make views` copies the result
into `lib/`. Sign-off reads the built libraries, and its `rebuilt` check compares them with the
committed ones (figures within 1%).

## Bench

Each cell is driven as in the sign-off configuration, with the same fixture: a `cml_bias` fed
with 50 uA gives VBN and VBP. The bias cell runs from a supply of its own (`vbias`), so the
supply that is measured is the cell's alone. Both outputs of a pair carry the same load.

| item | value |
|---|---|
| input edge | the `[models] waveform` of `signoff/wucml.toml`, a cml_buf output into 10 fF at tt, rising and falling edges averaged, written by `python -m wucml.char.waveform` |
| input levels | VDD - 0.30 V and VDD, true and complement moving together |
| thresholds | delay at 50% of the input and of each output's own swing, slew from 20% to 80% |
| slew index | 15, 30, 60, 120, 240 ps (20 to 80%) |
| load index | 4, 10, 20, 40, 80 fF on each output |
| transient | Gear, reltol 1e-4, steps of at most 5 ps, 2.5 ns plus 30 ps a femtofarad after the edge |

Each output must settle within 0.5% of its swing over the last tenth of the run, or the pass
stops. One deck covers one input, edge, side state and slew, with the five loads in turn. Decks
run in parallel, one folder and one thread each, as many as the cores the process may use.

## Tables

- Delay and transition tables come from each output's edges. Where an input moves the output
  under more than one state of the other inputs, each entry is the slowest state's. The AND2 has
  one such state per input (the other input high), so no table needs `when`.
- Every input of a pair has arcs, so STA times both nets of the pair. The arcs from a complement
  input (A_N, B_N) have the true arc's sense reversed and come from the same runs, timed from the
  complement's own 50% crossing as simulated. Under the mirror-image drive that crossing falls on
  the true input's, so their tables equal the true arc's. Both inputs carry the same
  `internal_power`. OpenSTA weights the groups of an output by each input's activity, so the
  energy is not counted twice.
- Pin capacitance is the charge the input source delivers over one edge divided by the 0.30 V
  swing, the mean of both edges at 60 ps and 20 fF. The IREF pin of `cml_bias` is a current
  input, so its capacitance comes from its admittance at 10 MHz with 50 uA flowing.
- Leakage is the static power of the cell's supply and input sources in every input state, with
  `when`. For CML this is the tail current times VDD. The libraries of commit 4bc4a06 give
  251 uW for `cml_buf` and 876 uW for `cml_and2` (its core and a shift stage of 2.5 tails) at
  tt, and 209 and 728 uW at ss.
- `cml_bias` has no logic state, so it has one `leakage_power` without `when`. It is the power
  of its VDD supply, with the nominal 50 uA fed into IREF from a supply of the deck's own. The
  reference is not counted, just as the bias cell's supply `vbias` is not counted in the logic
  cells. The libraries of commit 4bc4a06 give 455.0 uW at tt (379 uA) and 365.9 uW at ss
  (339 uA).
- Energy is booked on the true output only (Y), as `internal_power` from each input. It is the
  supply energy of the edge beyond the static power, less half of C VDD^2 for each loaded output.
  A CML pair draws a near constant current, so the table is close to minus C VDD^2. With the
  switching energy a power tool adds for both output nets, the sum comes back to the small
  energy the cell really draws.

## Power of a block

A block's power adds up from the libraries and its references. Every logic cell contributes its
leakage, which is its tail current times VDD, and the energy tables of its edges. Every
`cml_bias` contributes its static power from VDD (the swing divider, the replica tail and the
amplifier). The references are outside the libraries: each `cml_bias` takes 50 uA from the
block's IREF source, which must be added at the voltage of that source's supply (60 uW a bias
cell at tt when it is fed from VDD).

## Verilog delays

`wucml build` writes the specify block from the committed libraries, with tt as typ and min and
max spanning tt and ss. It has a delay for every arc, from both inputs of each pair. Each delay is
read at the operating point of a steady chain of `cml_buf` at that corner, the same point for
every cell:

- The load on each output is the capacitance of `cml_buf` pin A in that library.
- The input slew of each edge is the fixed point of `cml_buf`'s A to Y transition table at that
  load. A rising input takes the rising fixed point and a falling input the falling one, so a
  negative unate arc reads its rising delay at the falling slew.
- The tables are interpolated bilinearly as STA does. A slew that does not settle within 200
  stages, or any point outside the grid, stops the build.

`python -m wucml.char.specify --lib DIR` prints the operating point and the delays of each
library in DIR. `lib/wucml.shapes` lists the shape digest of each cell's GDS as it was
characterised. When the digest of a new build differs, or the cell is missing, the build stops
and names `make views`, which first builds every cell untimed (`wucml build all --untimed`),
characterises it again and then builds it with delays.

The libraries of commit 1d52f4f had no such point. Their rising slew settled at 49.03 ps at tt
and 55.04 ps at ss (loads of 14.125 and 13.392 fF), but the falling transition table gave more
than its input everywhere on the grid (245.2 ps out for 240 ps in at tt, 247.8 ps at ss), so the
falling slew of the chain left the grid. (Read with the functions of `wucml.char.specify` on
`lib/`, work tree on 1d52f4f.) With the loads of `doc/edges.md` and the driver waveform measured
again, the libraries of commit f618857 settle at 76.81 ps rising and 54.42 ps falling at tt (load
14.440 fF) and at 80.24 and 60.06 ps at ss (13.674 fF), from `python -m wucml.char.specify --lib
lib` at that commit.

| arc, ps (rise, fall of the output) | tt | ss |
|---|---|---|
| cml_buf A to Y | 29.5, 33.6 | 28.8, 35.9 |
| cml_buf A_N to Y | 29.1, 35.7 | 28.9, 37.9 |
| cml_and2 A to Y | 32.8, 37.6 | 32.8, 40.3 |
| cml_and2 B to Y | 40.6, 53.3 | 40.9, 59.2 |


With the PMOS load alone, a single-ended output fell more slowly than it rose, because its 50%
point is taken on its own swing and the falling edge had a long tail as the load came out of
triode. Since commit 605d58a an rppd beside the PMOS carries most of the current, and the two
edges are within a quarter of each other (`doc/edges.md`). The spec benches time the
differential crossing, so their delays differ from the tables' a little.

## Checks

signoff's `arcs` check simulates each table again at one grid point, and also capacitance,
leakage in every state and energy. In the CI run of commit 207bcfd all 77 items passed at
tt and ss. The IREF capacitance and the leakage of `cml_bias` are not simulated again there,
because `cml_bias` has the bias bench instead of arcs. `tests/test_liberty.py` compares the
capacitance with a hand sum of the saturated gates on IREF and the nets its resistors join (0.81
of the hand sum was measured, and a factor of 2 either way fails). It compares the tt leakage
with the supply current at the operating point of `python -m wucml.char.loop`, a deck of its own
that feeds IREF from VDD, less the 50 uA of IREF. The two agreed within 0.001% in our run, and
the test fails beyond 2%. The fault `liberty_delay_halved` halves one entry of the committed tt
library, and `rebuilt` catches it.
