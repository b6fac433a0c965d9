# Runtime

CI must end within 60 minutes, also on a machine with 2 cores. We time each step of `make test`
(the command `.ci/run` calls) on a clean clone with an empty HOME, once on all 8 cores of the
development machine and once under `taskset -c 0,1`. Each issue renews this table.

## Commit 9e1b747

Both runs were made on 2026-12-19 from a clean clone of commit 9e1b747, one step after another
with `make STEP`, timed with the shell clock to the second.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 74 | 65 | 4 min |
| `make build`, five cells | 2 | 3 | 1 min |
| `make pytest`, 221 tests | 13 | 12 | |
| `make sticks`, stick-case report | 0 | 0 | |
| `make signoff`, `signoff run` whole | 17 | 31 | 25 min |
| total | 106 | 111 | 55 min |

The set-up step is pip fetching and installing the pinned wheels. The 2-core run was the faster
one there, and we did not measure how much of that step is network time. In the 2-core sign-off, abutment took 26 s,
drc 20 s and logic 18 s. `signoff extract`, the spec benches, Liberty and the demonstrator are not
built yet and take no time in this run. The one fault (`lef_pin_moved`) took 2 s on both.
