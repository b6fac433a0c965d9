# The D-latch

`cml_latch` is to be drawn as two classic latch cores on unit tails of their own, sharing Q and
Q_N. Each core has a track pair on the CK device and a cross-coupled hold pair on the CK_N
device, both above a unit tail, and the clock is taken at the pin level with no shift stage. Q
follows D while CK is high. It was the latch nearest every latch row of the specification that
still holds its state at ss, chosen by `benches/latch_study.py` on the schematic.

| device | per core | both cores |
|---|---|---|
| track pair (D, D_N) | 2 x 6 um / 0.13 um, ng = 3 | 4 devices |
| hold pair (Q, Q_N cross-coupled) | 2 x 10 um / 0.13 um, ng = 5 | 4 devices |
| clock pair (CK, CK_N) | 2 x 8 um / 0.13 um, ng = 4 | 4 devices |
| tail on VBN | 16 um / 0.5 um, ng = 8 (one unit, 200 uA) | 2 tails |
| load on Q and on Q_N | PMOS 1 um / 0.13 um on VBP and rppd 0.5 um x 2.9 um from VDD, body on VDD | 2 of each on each output |

Every pin is at the one CML level. Because the two cores put 400 uA into Q, each output carries
two unit loads in parallel, half the resistance of a unit load, so that the swing stays the one
that the replica in `cml_bias` sets for a unit load and VBP needs no change. On a layout the two
loads of an output may be drawn as one PMOS of 2 um (ng = 2) and two rppd, or one rppd of twice
the width if its head resistance is accounted for. We did not simulate the second form.

## Rows

At tt and ss, on the schematic with the wiring described under Study (row
`dual_pin_h10_t6_c8`):

| row | limit | tt | ss | stands |
|---|---|---|---|---|
| `latch_swing`, tracking (V) | 0.25 to 0.35 | 0.312 | 0.287 | met |
| `latch_swing`, held against an opposite D (V) | 0.25 to 0.35 | 0.305 | 0.251 | met, 1 mV above the floor at ss |
| `latch_tail`, each tail (uA) | 180 to 220 | 213 to 215 | 200 to 202 | met |
| `latch_delay_d` (ps) | at most 50 | 54.7 | 59.5 | missed by 19% |
| `latch_delay_ck` (ps) | at most 60 | 77.0 | 74.7 | missed by 28% |

The bench is symmetric, so the rising and falling edges of each arc read alike, and the worst
edge is either. CK to Q is slower at tt than at ss in this row and in most rows with the clock at
the pin level. We did not isolate why.

## Cost

The cell draws 430 uA at tt and 404 uA at ss, two units of tail on VBN when a block is
budgeted against what one `cml_bias` feeds. Its width estimate is 63 sites (30.2 um), against
32 sites for a single core of the same pair sizes (`pin_h10_t6_c8`) and 79 for the drawn
`cml_and2`. The estimate counts fingers at the template's pitches (0.51 um a finger at
L = 0.13 um, 0.88 um at L = 0.5 um), 0.3 um a strip, the rppd's width, and 0.5 um between
neighbours and at both edges, and takes the widest of the load, pair and tail bands. Here the
pair band sets it (six strips, 48 fingers). The same count gives 18 sites for `cml_buf` (drawn
19) and 76 for `cml_and2` (drawn 79), so the drawn cell may come out a few sites wider.

Against the single core with the same sizes, the second core takes 3.1 ps off D to Q at tt and
3.5 ps at ss, and 3.7 and 5.1 ps off CK to Q, for twice the current and about twice the width.

## Study

`benches/latch_study.py` runs each latch on the schematic, fed by `cml_bias` (IREF = 50 uA),
with D and CK each driven through two `cml_buf` and Q loading a `cml_buf` that drives another.
Every chain starts from its own settled state, and the CK to Q chains hold Q against D for 1 ns
before the edge. The held swing is Q - Q_N 1 ns after D flips against the state with CK low. The
cell's current is that of its supply, its clock drive included.

The wiring of `cml_and2` at commit 605d58a is lumped on the latch's nets by what each net joins.
Q and Q_N take Y's 4.18 fF (the busier AND2 output; Q also carries the hold gates, so this is
if anything low), the nodes under the track and hold pairs take P's 4.07 fF, each tail node T's
5.06 fF, the shifted clock gates of a shift stage BS's 4.41 fF (the larger of BS and BS_N), and
the shift tail S's 10.84 fF from commit 35c9a65. The pins D, D_N, CK and CK_N keep 5 fF, since no
extracted figure covers a pin bus. In two cores every net of a core is there twice, so Q and
Q_N carry 8.36 fF.

The candidates were:

- the classic core with the clock at the pin level (`pin_`), hold 8 to 12 um, track 4 to 8 um,
  clock 6 to 12 um, and the narrow-device lever as an unequal clock pair (`cCnN`: C um on the
  track side, N um on the hold side);
- the classic core behind a shift stage inside the latch (`shiftI_`), built as the AND2's is,
  with rppd loads under a common rppd drop and the stages of `benches/headroom.py` at 200 uA
  (4 um pair, 3.4 um loads, 0.5 um drop), 300 uA (4 um pair, 2.2 um loads, 1.5 um wide drop) and
  400 uA (6 um pair, 1.8 um loads, 3 um wide drop);
- two classic cores on unit tails sharing Q (`dual_`);
- track and hold pairs on unit tails of their own (`split_`), each tail steered by the clock
  between its pair and VDD, so Q carries one unit and one load;
- an ideal shifted clock (`ideal_`, high VDD - 0.1 V, low VDD - 0.45 V) as a bound on any shift
  stage. It is not a candidate.

`hH_tT_cC` gives the hold, track and clock widths in um. Swings and delays are tt / ss, the
tail is the range over every tail in both states at both corners, and the current is the cell's.

| row | track swing (V) | held swing (V) | tail (uA) | D to Q (ps) | CK to Q (ps) | cell (uA) | sites |
|---|---|---|---|---|---|---|---|
| pin_h8_t6_c8 | 0.312 / 0.287 | 0.295 / 0.209 | 200-214 | 52.9 / 57.7 | 73.2 / 66.4 | 214 / 200 | 30 |
| pin_h10_t6_c8 | 0.312 / 0.287 | 0.305 / 0.250 | 200-215 | 57.8 / 63.0 | 80.7 / 79.8 | 215 / 202 | 32 |
| pin_h12_t6_c8 | 0.312 / 0.287 | 0.310 / 0.266 | 200-216 | 62.2 / 67.6 | 87.0 / 88.0 | 216 / 203 | 34 |
| pin_h8_t4_c6n10 | 0.302 / 0.275 | 0.309 / 0.259 | 196-216 | 55.4 / 63.1 | 84.6 / 86.9 | 216 / 202 | 28 |
| pin_h10_t6_c6n10 | 0.311 / 0.287 | 0.315 / 0.278 | 198-216 | 59.5 / 66.4 | 90.2 / 94.1 | 217 / 204 | 32 |
| shift200_h6_t6_c8 | 0.306 / 0.273 | 0.302 / 0.250 | 192-209 | 46.5 / 48.8 | 101.7 / 105.2 | 422 / 392 | 45 |
| shift300_h6_t6_c8 | 0.308 / 0.277 | 0.301 / 0.235 | 194-210 | 46.8 / 49.6 | 91.6 / 91.6 | 524 / 486 | 54 |
| shift400_h6_t6_c8 | 0.309 / 0.277 | 0.306 / 0.256 | 195-211 | 46.6 / 48.9 | 90.9 / 92.5 | 632 / 588 | 67 |
| shift400_h6_t6_c4n8 | 0.301 / 0.264 | 0.308 / 0.265 | 185-211 | 46.8 / 50.3 | 95.4 / 101.4 | 634 / 589 | 67 |
| shift400_h8_t6_c8 | 0.309 / 0.277 | 0.312 / 0.280 | 195-212 | 50.8 / 53.2 | 97.0 / 100.5 | 634 / 590 | 67 |
| dual_pin_h8_t6_c8 | 0.312 / 0.287 | 0.296 / 0.207 | 200-214 | 49.6 / 53.9 | 68.8 / 60.1 | 428 / 400 | 58 |
| **dual_pin_h10_t6_c8** | 0.312 / 0.287 | 0.305 / 0.251 | 200-215 | 54.7 / 59.5 | 77.0 / 74.7 | 430 / 404 | 63 |
| dual_pin_h10_t4_c8 | 0.302 / 0.273 | 0.307 / 0.255 | 197-216 | 54.3 / 60.4 | 78.3 / 77.5 | 432 / 405 | 58 |
| dual_pin_h12_t6_c8 | 0.312 / 0.287 | 0.311 / 0.266 | 200-216 | 59.2 / 64.3 | 83.6 / 83.4 | 432 / 406 | 67 |
| split_pin_h10_t6_c8 | 0.288 / 0.244 | 0.304 / 0.258 | 201-222 | 56.3 / 58.4 | 93.4 / 94.9 | 438 / 413 | 42 |
| split_pin_h12_t6_c8 | 0.288 / 0.244 | 0.308 / 0.268 | 201-222 | 60.5 / 62.5 | 98.9 / 101.2 | 438 / 414 | 44 |
| ideal_h6_t6_c12 (bound) | 0.309 / 0.279 | 0.306 / 0.260 | 196-211 | 46.6 / 49.0 | 72.9 / 71.9 | 211 / 197 | 32 |
| ideal_h8_t6_c6 (bound) | 0.302 / 0.269 | 0.303 / 0.256 | 189-207 | 50.6 / 53.5 | 71.7 / 73.1 | 207 / 190 | 28 |

The script prints every row it ran, with the clock gate levels and the held swing at the CK edge
as well. The choice is made by the script. Among the rows whose held swing at ss reaches 0.25 V,
it takes the least worst miss of any row at either corner (as a share of the limit), then the
least sum of the rows' misses, then the least current at tt. The worst miss comes first so that
no row is left far out for another to pass. `dual_pin_h10_t6_c8` misses by 28% at worst
(CK to Q at tt), `dual_pin_h10_t4_c8` by 31% and the best single core, `pin_h10_t6_c8`, by 35%.

What the rows show:

- A single core at the pin level holds 0.25 V at ss only with a 10 um hold pair, and then reads
  63 ps from D and 80 ps from CK at ss. An 8 um hold pair is faster but holds 0.21 V.
- A narrow clock device on the track side (`c4n8`, `c6n10`) holds the state with a smaller hold
  pair, because the track pair leaks less in hold, but CK to Q at ss grows by 17 to 21 ps
  against equal clock devices of the narrower width.
- A shift stage meets `latch_delay_d` (47 to 50 ps with a 6 um hold pair), because the larger
  clock swing lets a small hold pair hold. It adds 20 to 33 ps to CK to Q against the ideal
  bound, which itself reads 72 to 73 ps. The 300 uA stage, whose loads give a smaller clock
  swing at ss (0.32 V against 0.35 V at 200 uA), holds only 0.235 V, and 400 uA holds 0.256 V
  at 588 uA for the cell.
- Two cores on their own tails are the nearest. Twice the current into half the load resistance
  keeps the swing, while Q's capacitance, which includes the fixed `cml_buf` input and wiring,
  grows by less than twice. With 8 um hold pairs they read 53.9 and 60.1 ps at ss, but hold
  only 0.207 V.
- Split tails track at only 0.244 V at ss, and a tail reads up to 222 uA at tt, outside
  `latch_tail`. We expect the hold pair's own tail, never fully dumped at the pin level, to
  fight the track pair, and the dump device to hold its tail drain higher, but did not isolate
  either.

No drawable latch we ran meets `latch_delay_ck`, and no latch we ran, the ideal bound included,
reached 60 ps from CK with its state held at ss. Both delay rows stay failed and pending with
these figures.

## Divider

Two of the chosen latches wired as a divide-by-2 (the slave's Q_N back to the master's D), both
clocked from one `cml_buf` driven by an ideal clock at the pin level, start from a set state and
run for 16 clock periods. A clock divides when the last 8 periods give twice its period within
10% and Q - Q_N reaches 0.1 V each way.

| corner | highest dividing clock (GHz) | swing there (V) | failing clocks (GHz) |
|---|---|---|---|
| tt | 4.5 | 0.148 | 5 |
| ss | 4 | 0.114 | 4.5, 5 |

The clocks from 2 to 5 GHz were run in steps of 0.5 GHz (`python3 benches/latch_study.py --rows ""
--dividers dual_pin_h10_t6_c8 --corners ss,tt --sweep 2:5:0.5 --jobs 3`, 30 s). One buffer drives
four clock pairs here, so the divider of `cml_demo1`, with its own clock driver, may differ. It
stays under the 5 GHz of `dff_toggle` and `demo_fin`.

## Runs

Every figure above is from the work tree's benches/latch_study.* at commit 33e073b, on the
schematic (`cdl/cml_bias.cdl` and `cdl/cml_buf.cdl` of that commit). The rows `pin_h8_*` are
from `python3 benches/latch_study.py --corners ss,tt --jobs 3`, stopped once it had run them,
their figures read from the run folders' logs with the script's own parser. Every other row is
from `python3 benches/latch_study.py --rows ROWS --corners ss,tt --jobs 3` with the 33 rows
`pin_h10_*` and `pin_h12_*` (track 4 and 6 um, clock c6, c8, c4n8, c6n10), `shift200_` and
`shift400_` with hold 6 and 8 um, track 6 um and clock c8 and c4n8, `shift300_h6_t6_c8`,
`dual_pin_h8_t6_c8`, `dual_pin_h10_t6_c8`, `dual_pin_h12_t6_c8`, `dual_pin_h10_t4_c8`,
`split_pin_h10_t6_c8`, `split_pin_h12_t6_c8` and the two ideal rows (4 min 17 s on 3 cores).
Each run was under `taskset -c 2-7`, one ngspice thread a run.

## Not run

- The rest of the study's grid (`benches/latch_study.py` defines 107 rows): track 8 um and
  clock 12 um at the pin level with 10 and 12 um hold pairs, shift stages with a 4 um track pair
  or an 8 um clock pair on both sides, and `dual_` and `split_` rows with other sizes.
- A keeper pair on a tail of its own, and any drawn or extracted latch. `cml_latch` is drawn and
  benched in the next step of its issue, and its figures replace these.
- Setup, hold and pulse width, corners other than tt and ss, and mismatch.
