# Runtime

CI must end within 60 minutes, also on a machine with 2 cores. We time each step of `make test`
(the command `.ci/run` calls) on a clean clone with an empty HOME, once on all 8 cores of the
development machine and once under `taskset -c 0,1`. Each issue renews this table.

## Commit 433903a

Both runs were made on 2026-12-20 from a clean clone of commit 433903a with a new empty HOME, one
after the other, in the same way as at commit 35c9a65 below, each from a shell that left SIGINT at
its default. The loads now carry an rppd, the libraries have complement arcs, and the sign-off
runs the `paths` bench at tt and ss.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 109.7 | 107.5 | 4 min |
| `make build`, seven cells | 3.6 | 4.3 | 1 min |
| `make liberty`, extraction and Liberty pass at tt and ss | 85.8 | 291.3 | 15 min, with the spec benches |
| `make demo`, `cml_demo1` tiled, routed and merged | 13.9 | 13.0 | 6 min |
| `make pytest`, 1150 tests | 94.9 | 91.3 | |
| `make sticks`, stick-case report | 2.4 | 2.4 | |
| `make char`, `wucml char cml_buf --corners tt,ss` | 51.5 | 47.5 | |
| `signoff run`, whole | 113.2 | 265.3 | 25 min |
| total | 475.0 | 822.6 | 55 min |

The total on 2 cores is 13.7 minutes. The `paths` bench and the 48 more arcs items that the
complement arcs bring did not lengthen the sign-off on 2 cores against commit 35c9a65 (265 s
against 285 s). We did not profile the runs to see why.

## Commit 35c9a65

Both runs were made on 2026-12-20 from a clean clone of commit 35c9a65 with a new empty HOME, one
after the other, with `make STEP` for each step and `signoff run signoff/wucml.toml` alone, timed
by the shell clock in a short loop that was not committed. The clones had a copy of the shared
folder beside them, so the lock check ran. The AND2 is now the 79-site cell of `doc/speed.md`, and
its larger netlist lengthens the Liberty pass and the benches.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 91.5 | 120.2 | 4 min |
| `make build`, seven cells | 5.8 | 4.9 | 1 min |
| `make liberty`, extraction and Liberty pass at tt and ss | 102.2 | 332.2 | 15 min, with the spec benches |
| `make demo`, `cml_demo1` tiled, routed and merged | 14.0 | 13.1 | 6 min |
| `make pytest`, 875 tests | 101.7 | 105.5 | |
| `make sticks`, stick-case report | 2.0 | 2.0 | |
| `make char`, `wucml char cml_buf --corners tt,ss` | 77.1 | 54.5 | |
| `signoff run`, whole | 109.0 | 284.7 | 25 min |
| total | 503.3 | 917.1 | 55 min |

The total on 2 cores is 15.3 minutes. The 8-core run was started from a shell in the background,
where SIGINT is ignored, and one test that relies on SIGINT failed
(`test_stop_during_the_restore_waits_until_it_ends`). The 2-core run was started in the
foreground, and every test passed. The single-process steps (pytest, char) took longer on 8 cores
than on 2 in these runs, and we did not find why. On 2 cores the Liberty pass rose from 217 s to
332 s against commit abeebc5 and the sign-off from 177 s to 285 s. We put this down to the AND2's
larger netlist, which every AND2 deck simulates, but did not profile the runs.

## Commit abeebc5

Both runs were made on 2026-12-20 from a clean clone of commit abeebc5 with a new empty HOME, one
after the other, in the same way as at commit 66e83ad below. The benches now drive and load each
cell as in a chain, the `and2` bench times six chains, and `wucml char` holds each state 1 ns.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 80.5 | 71.6 | 4 min |
| `make build`, seven cells | 3.2 | 2.7 | 1 min |
| `make liberty`, extraction and Liberty pass at tt and ss | 68.5 | 217.4 | 15 min, with the spec benches |
| `make demo`, `cml_demo1` tiled, routed and merged | 8.8 | 8.1 | 6 min |
| `make pytest`, 778 tests | 71.9 | 60.6 | |
| `make sticks`, stick-case report | 1.4 | 1.4 | |
| `make char`, `wucml char cml_buf --corners tt,ss` | 38.0 | 30.9 | |
| `signoff run`, whole | 64.4 | 177.2 | 25 min |
| total | 336.7 | 569.9 | 55 min |

The sign-off on 2 cores spent 155 s in spec and 159 s in arcs, side by side. The total on 2 cores
is 9.5 minutes. The pytest, sticks and char steps run one process at a time, so they gain nothing
from more cores. Their 8-core times were the longer ones here, and pytest's own report ranged
from 59 s to 74 s over the runs made for this table and for CI at this commit.

## Commit 66e83ad

Both runs were made on 2026-12-20 from a clean clone of commit 66e83ad with an empty HOME, one
after the other, with `make STEP` for each step in turn, timed with the shell clock to a tenth of
a second by a short loop that was not committed. The sign-off step was timed as `signoff run
signoff/wucml.toml` alone, because `make signoff` builds, routes and characterises again first.
`make liberty` builds the cells again (4 s) before the Liberty pass. The clones lay outside the
project's parent folder, so signoff's lock check had nothing to compare and took no time.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 122.4 | 105.5 | 4 min |
| `make build`, seven cells | 4.6 | 4.0 | 1 min |
| `make liberty`, extraction and Liberty pass at tt and ss | 89.7 | 279.8 | 15 min, with the spec benches |
| `make demo`, `cml_demo1` tiled, routed and merged | 11.6 | 12.3 | 6 min |
| `make pytest`, 689 tests | 52.6 | 66.0 | |
| `make sticks`, stick-case report | 1.4 | 2.1 | |
| `make char`, `wucml char cml_buf --corners tt,ss` | 33.2 | 40.6 | |
| `signoff run`, whole | 114.1 | 284.0 | 25 min |
| total | 429.6 | 794.3 | 55 min |

The Liberty pass runs 60 decks of five transients each and four operating-point decks, as many
at a time as the process has cores. It takes 21% of the total on 8 cores and 35% on 2 cores.
Inside the sign-off, the arcs check now simulates the tables again, which took 38 s on 8 cores
and 247 s on 2 cores, side by side with logic and spec (262 s on 2 cores). The three faults
took 20 s. Setup grew from about 40 s, because the new Python packages (liberty-parser, sympy)
are fetched and one of them is built from source. The total on 2 cores is 13.2 minutes, well
inside the 60-minute bound.

## Commit 69f90cd (earlier)

Both runs were made on 2026-12-19 from a clean clone of commit 69f90cd, one after the other, with
`make STEP` for each step in turn, timed with the shell clock to a tenth of a second by a short
loop that was not committed. `make signoff` builds the cells and the block again before it runs
the sign-off, so its figure includes those two steps. During the 2-core run, `make views` ran
once on the work tree for about ten seconds on any core. Which step it overlapped was not
recorded.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 37.9 | 35.2 | 4 min |
| `make build`, seven cells | 1.4 | 1.4 | 1 min |
| `make demo`, `cml_demo1` tiled, routed and merged | 4.6 | 4.1 | 6 min |
| `make pytest`, 488 tests | 17.8 | 13.9 | |
| `make sticks`, stick-case report | 1.0 | 0.8 | |
| `make signoff`, `signoff run` whole | 52.2 | 112.7 | 25 min |
| total | 114.9 | 168.1 | 55 min |

`cml_and2` joined the sign-off as a cell, in the block and with the `and2` bench at tt and ss.
In the 2-core run, spec and logic each took 101 s (90 s at commit 3dd1708), routed 40 s,
drc 36 s and abutment 28 s. These checks run side by side. The two faults took 7 s. The
headroom study (`benches/headroom.py`, 22 runs) is not part of CI. It took 17 s with four jobs on
8 cores at commit d3b8031. The Liberty pass is not built yet and takes no time in this run.

## Commit 3dd1708 (earlier)

Both runs were made on 2026-12-19 from a clean clone of commit 3dd1708, one after the other, with
`make STEP` for each step in turn, timed with the shell clock to a tenth of a second by a short
loop that was not committed. `make signoff` builds the cells and the block again before it runs
the sign-off, so its figure includes those two steps.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 46.2 | 49.5 | 4 min |
| `make build`, six cells | 1.8 | 1.8 | 1 min |
| `make demo`, `cml_demo1` tiled, routed and merged | 4.2 | 4.3 | 6 min |
| `make pytest`, 407 tests | 14.2 | 16.2 | |
| `make sticks`, stick-case report | 0.8 | 1.2 | |
| `make signoff`, `signoff run` whole | 53.1 | 103.7 | 25 min |
| total | 120.3 | 176.7 | 55 min |

The sign-off now holds `cml_demo1` as a block cell and as the routed block, and simulates the
`demo1` bench on the extracted block at tt and ss besides the `bias` and `buf` benches. In the
2-core run, spec and logic each took 90 s, abutment 54 s, routed 31 s and drc 26 s. These checks
run side by side. The spec step grew from 55 s at commit ae477c4, mostly by the two `demo1` runs,
which took about 40 s each on one core when run alone (`signoff sim`). The routed check took 7 s
on 8 cores. The two faults took 7 s and 8 s. The Liberty pass is not built yet and takes no time
in this run.
