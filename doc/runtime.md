# Runtime

CI must end within 60 minutes, also on a machine with 2 cores. We time each step of `make test`
(the command `.ci/run` calls) on a clean clone with an empty HOME, once on all 8 cores of the
development machine and once under `taskset -c 0,1`. Each issue renews this table.

## Commit ae477c4

Both runs were made on 2026-12-19 from a clean clone of commit ae477c4, one after the other, with
`make STEP` for each step in turn, timed with the shell clock to a tenth of a second by a short
loop that was not committed.

| step | 8 cores (s) | 2 cores (s) | target on 2 cores |
|---|---|---|---|
| `make setup`, two venvs | 52.4 | 54.0 | 4 min |
| `make build`, six cells | 2.0 | 2.2 | 1 min |
| `make pytest`, 363 tests | 12.4 | 13.2 | |
| `make sticks`, stick-case report | 1.3 | 1.2 | |
| `make signoff`, `signoff run` whole | 45.8 | 64.9 | 25 min |
| total | 113.9 | 135.5 | 55 min |

The sign-off now simulates the `bias` and `buf` benches at tt and ss on the extracted cells. In
the 2-core run, spec took 55 s, abutment 52 s, logic 47 s and drc 39 s. These checks run side by
side, so the step took 64.9 s in all. The two faults took 7 s on both machines, and the
`bias_tail_cut` fault rebuilds `cml_bias` alone. The Liberty pass and the demonstrator are not
built yet and take no time in this run.
