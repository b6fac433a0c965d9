# Paths through the libraries

The Liberty tables pass sign-off's `arcs` check entry by entry, yet a path through them can be
timed wrong, because a CML output's two edges differ and the characterising decks drive A and
A_N as mirror images with one slew. The `paths` bench measures this. It times whole paths in
OpenSTA on the built libraries and compares each with ngspice on the extracted cells, at the
crossing of the pair. Its figure `paths.error_pct` is judged by the row `path_error` (at most
10%), and the stretch row `path_error_tight` asks for 5%.

## Bench

`benches/paths.sp` is a deck that sign-off runs at tt and ss on the netlists of `signoff
extract`. Each path and edge has a chain of its own, fed by its own `cml_bias`, that starts from
the DC operating point of the state before the edge. Every path starts on the output of the
second of two lead-in `cml_buf` and ends on a `cml_buf` output that one more `cml_buf` loads, so
both ends see the edges of a steady chain.

| path | from the start pin to the end pin |
|---|---|
| buf6 | six `cml_buf`, the second to the eighth output of a chain of nine |
| and2_a | `cml_and2` from A with B high, then one `cml_buf` |
| and2_b | `cml_and2` from B with A high, then one `cml_buf` |
| demo1 | `cml_demo1` from IN to OUT, enabled, with its own IREF of 50 uA |

The side inputs come through two `cml_buf` from static levels. The deck prints, for each path and
edge, the delay between the zero crossings of the start pair (Y - Y_N) and the end pair, and the
20% to 80% slews of the start pin's own swing.

The post script `python3 -m wucml.char.paths` writes a gate-level netlist and an OpenSTA script
for each path. The start pin becomes a port whose input transition is the slew that ngspice
measured there, and the trailing `cml_buf` loads the end. For `cml_demo1` it reads the block's
routed Verilog and puts a `set_load` on each of its 30 signal nets: the block's extracted
capacitance on the net, less what the cells' own netlists already hold on the pins it joins (for
example 12.0 fF of the 17.5 fF on `gated`). It reads OpenSTA's arrival at the end pin of the
start's sense (every path is non-inverting from a true input), and prints each path's error
against ngspice as (STA - ngspice) / ngspice. `error_pct` is the largest magnitude. Once the
libraries carry arcs from the complement inputs, the script takes the later arrival over both
start pins. It also runs the nine-buffer chain in Icarus (`iverilog -gspecify`) on the committed
`verilog/cml_buf.v`, with the typ delays at tt and the max delays at ss, and prints the rising
delay less the falling one for every stage.

A missing library, tool or model file, an STA report that does not parse or whose increments do
not add up to its arrival, a failed ngspice measure and a missing Icarus output each fail the
bench. `tests/test_paths.py` holds these cases, errors just past 10% of either sign, and the worst
picked from unequal errors and arrivals in both orders.

## Figures

From the `signoff run signoff/wucml.toml` at commit 4bc4a06:

| path | edge | tt ngspice (ps) | tt OpenSTA (ps) | tt error | ss ngspice (ps) | ss OpenSTA (ps) | ss error |
|---|---|---|---|---|---|---|---|
| buf6 | rise | 192.36 | 149.5 | -22.3% | 205.30 | 157.9 | -23.1% |
| buf6 | fall | 191.68 | 429.7 | +124.2% | 204.72 | 405.4 | +98.0% |
| and2_a | rise | 67.35 | 52.8 | -21.6% | 72.47 | 56.3 | -22.3% |
| and2_a | fall | 65.47 | 127.0 | +94.0% | 68.69 | 121.8 | +77.3% |
| and2_b | rise | 91.41 | 62.1 | -32.1% | 96.97 | 66.3 | -31.6% |
| and2_b | fall | 91.27 | 142.7 | +56.4% | 99.18 | 144.2 | +45.4% |
| demo1 | rise | 478.88 | 356.3 | -25.6% | 512.74 | 376.7 | -26.5% |
| demo1 | fall | 476.33 | 1207.8 | +153.6% | 507.33 | 1146.2 | +125.9% |

`error_pct` is 153.6% at tt and 125.9% at ss, so `path_error` stays pending. Every rising path
reads 22% to 32% early and every falling path 45% to 154% late. In OpenSTA the falling slew
grows from stage to stage along the chain (101 ps to 212 ps over the six buffers at tt, in a run
on the work tree that became commit 4bc4a06), while in ngspice the falling slew stays near 100 ps
in the steady chain and each stage switches at the crossing, where its partner rises fast.

In Icarus every stage of the chain reads a rising delay 24.6 ps shorter than its falling one at
tt (30.6 against 55.2 ps) and 22.2 ps shorter at ss (33.3 against 55.5 ps), so a low pulse
narrows by that much at each stage.

Two checks of the figures:
- The six buffers' table delays that OpenSTA printed, interpolated again at its slews and loads,
  add up to 149.34 and 429.53 ps at tt against arrivals of 149.5 and 429.7 ps. The 0.2 ps comes
  from the rounded slews in the report. (Run on the work tree that became commit 4bc4a06.)
- ngspice's six stages read 192.4 and 191.7 ps at tt against 190.2 ps for six times the `buf`
  bench's delay, and 205.3 and 204.7 ps at ss against 202.2 ps, within 1.5%.

## After the loads were changed

The figures above are of the cells at commit 4bc4a06. At commit 605d58a every load has an rppd
beside a narrow PMOS, so that an output's two edges are alike, and the libraries carry arcs from
the complement inputs. `error_pct` is then 25.2% at tt and 26.0% at ss, with every path late in
OpenSTA. With the driver waveform measured again on those cells (commit f618857) it is 15.6% and
16.0%. `doc/edges.md` gives every path's error at each step. The register cases (review
round 4, P3) join the bench with `cml_latch`.
