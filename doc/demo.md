# cml_demo1

`cml_demo1` is the first block built from the row cells. It holds one `cml_bias`, fed at the
IREF pin, and a chain of twelve `cml_buf` and one `cml_and2` from the pair IN/IN_N to the pair
OUT/OUT_N. The AND2 follows the fourth buffer, with the chain on its upper input A and the
enable pair EN/EN_N on its lower input B. The chain runs left to right along row 0, turns over
`cml_bias` at the right end and comes back along row 1, so OUT leaves on the same side as IN. Its
pins are listed in `demo/cml_demo1.pins.md`.

## Flow

`wucml demo` (or `make demo`, after `make build`) does every step from the table in
`wucml/demo/table.py`, and writes only under `build/demo/`:

1. The tiler lays the rows in the order the signal flows. Odd rows are FS, so flipped rows share
   their rails, and they run right to left. Every row starts and ends with `cml_tap`, and a
   further tap goes in wherever a stretch of cells would leave a point more than 20 um (LU.a)
   from a tie. Fills close each row to the width of the widest one.
2. The floorplan DEF carries the placement, the pins, the signal nets and the special nets. VDD,
   VSS, VBN and VBP are drawn by the script as groups of four Metal4 straps every 23.04 um. A
   VDD or VSS strap meets its Metal1 rails through Via1, Via2 and Via3 stacks, and a VBN or VBP
   strap meets the Metal3 track of each row through Via3. The straps are ROUTED special wiring,
   which the router treats as obstacles.
3. OpenROAD (`wucml/demo/route.tcl`) reads the kit's technology LEF, `wucml_site` and the cells'
   LEF, legalises with `detailed_placement`, runs `check_placement`, and routes the signal nets
   on Metal2 to Metal4 (global and detailed routing, at most 64 detailed iterations). Any
   violation left after detailed routing stops the flow. It writes the ODB, the DEF and an
   abstract LEF.
4. KLayout reads the routed DEF with the kit's layer map and puts each cell's own GDS in place of
   its LEF macro, giving `build/demo/cml_demo1.gds`.

Bad input stops the flow in one line before anything is written: an unknown block or cell, a
tap or fill in the table, a missing LEF or GDS, PDK_ROOT without the kit, or no `openroad` on
PATH. A failed routing run keeps its log as `build/demo/route.log`.

The block is also a `[[cell]]` with `row = false` in `signoff/wucml.toml`, so sign-off runs its
DRC, LVS, extraction and LEF checks as it does for a cell, and the `demo1` bench runs on the
netlist that `signoff extract` writes for it.

## Size and routing

| figure | value |
|---|---|
| die | 118.56 um x 26.04 um (3087.3 um2) |
| rows | 2, of 237 sites each |
| instances | 36: 12 `cml_buf`, 1 `cml_and2`, 1 `cml_bias`, 8 `cml_tap`, 5 `cml_fill_1`, 1 `cml_fill_4`, 8 `cml_fill_8` |
| nets in the DEF | 31 |
| signal wire | 589 um (Metal2 69 um, Metal3 517 um, Metal4 3 um), 61 vias |
| detailed routing violations | 8 after the first iteration, none at the end |

The figures are from `wucml demo` at commit 605d58a (`build/demo/route.log` and the routed DEF).
Its ODB, GDS and LEF are the ones that the sign-off run at that commit read. Row 0 sets the width.
It held 153 sites before the AND2 joined and 204 sites with the first AND2 of 50 sites. The
redrawn AND2 of 79 sites took it to 233 at commit 35c9a65, and the four buffers of row 0, one site
wider each with the new load (`doc/edges.md`), take it to 237. At commit 19c212d the die was
102.72 um wide and `wucml demo` took 3.3 s in all, and two runs at that commit, with one and with
two threads, wrote the same DEF. We did not time the flow or repeat the thread check at commits
35c9a65 and 605d58a.

In the `signoff run` at commit 605d58a, routed passed. Each cell in the block equals its current
drawing, the kit's DRC found no violation, and LVS matched the block's 137 devices (110 at commit
35c9a65, before the 27 load resistors).

## Bench

`benches/demo1.sp` drives IN/IN_N through two `cml_buf` in series and loads OUT/OUT_N with a
`cml_buf` that drives another, as in a chain, and holds EN high and EN_N low. The block is fed by
its own `cml_bias`. The drivers and loads share a second one. The run starts from the DC operating
point with IN low, IN rises at 2 ns and falls 2 ns later. The rising edge therefore leaves a
settled state. Holding IN high for 4 ns instead moved the falling chain delay by 0.46 ps at ss
(`signoff sim signoff/wucml.toml demo1 --corner ss --at hold=4n` at commit 7eaa705), and the rising
one not at all. Sign-off runs the bench on the extracted block at tt and ss. Figures are from the
`signoff run` at commit 605d58a (`demo1`, `buf` and `and2` bench logs), except the rows of the
second and third tables that name an older commit. The rows of commit 5c02702 are from before the
AND2 joined and before the bench drove and loaded the block as a chain does, and those of commit
35c9a65 are from before the new load (`doc/edges.md`). The hold check above was not repeated with
the redrawn AND2 or the new load.

| figure | tt | ss | spec row |
|---|---|---|---|
| output swing (V) | 0.309, 0.309 | 0.280, 0.280 | `demo1_swing`, 0.25 to 0.35 |
| chain delay, fall and rise (ps) | 465.3, 466.0 | 498.2, 501.9 | |
| per stage, 13 stages (ps) | 35.8, 35.8 | 38.3, 38.6 | `demo1_stage_delay`, at most 40 |

| chain | tt (ps) | ss (ps) |
|---|---|---|
| twelve buffers, 5c02702, fall and rise | 423.5, 424.7 | 452.3, 453.5 |
| 12 x `buf` bench delay, 5c02702, fall and rise | 387.9, 387.7 | 409.8, 409.6 |
| with the AND2, 35c9a65, fall and rise | 474.8, 477.8 | 505.9, 511.9 |
| 12 x `buf` bench plus the AND2's upper arc, 35c9a65, fall and rise | 411.5, 415.2 | 437.2, 442.2 |
| with the AND2, 605d58a, fall and rise | 465.3, 466.0 | 498.2, 501.9 |
| 12 x `buf` bench plus the AND2's upper arc, 605d58a, fall and rise | 396.1, 396.6 | 420.2, 422.4 |

The sums are twelve times the `buf` bench's delay plus the AND2's upper arc, each taken from the
same run and paired edge for edge, since the buffers do not invert:

| part | tt, fall and rise (ps) | ss, fall and rise (ps) |
|---|---|---|
| `buf` bench delay, 35c9a65 | 31.61, 31.73 | 33.65, 33.75 |
| AND2 upper arc, A to Y with B high, 35c9a65 | 32.21, 34.42 | 33.50, 37.23 |
| `buf` bench delay, 605d58a | 30.394, 30.397 | 32.296, 32.303 |
| AND2 upper arc, A to Y with B high, 605d58a | 31.362, 31.869 | 32.605, 34.768 |

Before the AND2 joined, the routing added about 3 ps a stage (9% at tt, 10% at ss). At commit
35c9a65 the chain was 62.6 to 69.7 ps slower than twelve `buf` delays and one AND2 upper arc (15%
at tt, 16% at ss), so the wider block cost about 5 ps a stage in wiring. At commit 605d58a the gap
is 69.2 and 69.4 ps at tt and 78.0 and 79.5 ps at ss (17% at tt, 19% at ss), 5.3 to 6.1 ps a stage.
Between the runs at commits 35c9a65 and 605d58a the sum of the parts fell by 15.4 to 19.8 ps and
the chain by only 7.7 to 11.8 ps. We have not looked for the cause. The AND2's delay on the chain
is its upper arc, because EN holds B high. At commit 35c9a65, against the run at commit 7eaa705
(478.9 and 482.2 ps at tt, 510.4 and 516.3 ps at ss), the chain was 4.1 to 4.5 ps faster, close to
what the redraw took off the AND2's upper arc (2.5 to 4.1 ps). Without the AND2, the 40 um pair
n4/n4_N from the end of row 0 up to the start of row 1 had the most capacitance (12.5 fF a wire,
against 3 to 5 fF elsewhere). That pair now runs from the AND2's output, `gated`, and its wires
were not summed again.

### Skew of the routed pairs

The bench measures, for each pair, when each wire crosses its own mid level. The lag of the true
wire behind the inverted one has two parts. The part that comes from the cell changes sign
between the edges, because one wire rises while the other falls. The part that comes from the
wires keeps its sign. Half the sum of the two edges' lags is therefore the routing's part, and
half the difference is the cell's.

| pair | wires, tt (ps) | wires, ss (ps) |
|---|---|---|
| n1 | -0.46 | -0.37 |
| n2 | -0.42 | -0.33 |
| n3 | -0.34 | -0.22 |
| n4 | -0.85 | -0.61 |
| n5 | -0.15 | +0.07 |
| n6 | +0.22 | +0.42 |
| n7 | -0.56 | -0.44 |
| n8 | -0.36 | -0.18 |
| n9 | +0.13 | +0.33 |
| n10 | -0.62 | -0.49 |
| n11 | -0.25 | -0.09 |
| OUT | -0.77 | -0.65 |

A negative value means that the true wire is early. No pair is more than 0.9 ps apart, against
35 ps a stage. These figures are from the run at commit 5c02702, with the twelve buffers only.

In the run at commit 605d58a the AND2's output pair `gated` is skewed by 7.5 ps at tt and 8.1 ps at
ss, its true wire late, where it read 5.9 and 7.3 ps at commit 35c9a65. Inside the cell, Y carries
the B_N device's drains, which Y_N lacks, and 4.18 fF of wiring against 1.99 fF on Y_N, summed from
the capacitor lines of the netlist that `signoff extract` wrote at commit 605d58a (4.52 and 2.02 fF
at commit 35c9a65). The wiring alone gives 0.69 x 1.5 kohm x 2.2 fF = 2.3 ps. The 1.37 factor that
`benches/skew_check.sp` showed below was found with the old load and was not measured with the new
one. The skew grew at commit 605d58a although the cell's wiring difference shrank, and we did not
measure how it divides between the drains, the load and the block's wires. With the old load the
earlier drawings gave more. At commit 7eaa705, with 5.9 fF on Y and 2.1 fF on Y_N (as extracted at
commit 19c212d), the pair read 6.5 ps at tt and 8.3 ps at ss, and the first drawing (commit
093c78f), with 8.2 fF on Y, gave 8.6 and 10.2 ps.

At commit 605d58a the buffers' pairs n4 to n11 and OUT stay within 2.0 ps at both corners. The
largest are n4, with the true wire late by 1.9 ps at tt and 2.0 ps at ss, and n11, late by 1.7 and
1.6 ps. The first three pairs of row 0 (n1 to n3) have the true wire early by 2.9, 2.0 and 2.2 ps
at tt and 3.0, 2.0 and 2.3 ps at ss. At commit 35c9a65 these three read 3.7, 2.6 and 2.9 ps at tt
and 3.7, 2.4 and 2.7 ps at ss, and at commit 7eaa705 every buffer's pair stayed within 1.9 ps. We
have not looked for the cause.

At commit 35c9a65 the cell's part was much larger than the wires' part in every pair, with the
rising wire crossing its mid level 25 to 50 ps before the falling one at both corners. With the
alike edges of the new load it is 0.3 to 3.3 ps at tt and 3.9 to 9.9 ps at ss on the buffers'
pairs. On `gated` the falling wire is the earlier one by 3.0 ps at tt, and the rising one by
4.2 ps at ss. The cell's part does not move the differential crossing at which delay is measured.

### Checks of the skew figures

`benches/skew_check.sp`, run at commit b236328, drives one `cml_buf` on the schematic with ideal
wires and puts a capacitor on its true output alone. The split above gives the following, against 0.69 R C with
R = 0.30 V / 200 uA = 1.5 kohm:

| extra C on Y | wires part | cell part | 0.69 R C |
|---|---|---|---|
| 0 | 0.00 ps | 21.36 ps | 0 |
| 2 fF | 2.85 ps | 21.36 ps | 2.07 ps |
| 5 fF | 7.08 ps | 21.38 ps | 5.18 ps |

The wires part follows the capacitor with the right sign, at 1.37 times the hand figure, and the
cell part does not move. We take the larger factor to be the load PMOS, whose resistance rises
near VDD, but did not check that.

`python -m wucml.demo.wires build/extracted/cml_demo1.spice n1 ... OUT`, on the netlist that
`signoff extract` wrote at commit b236328, sums the extracted capacitance of each wire, coupling
included, and gives the same hand lag for each pair. The wire capacitance differs by 0.2 to 0.7 fF within a pair, for hand lags of 0.2 to 0.74 ps. The
sign agrees with the bench on n1 to n4 (row 0). On row 1 the hand lags are all positive and the
bench gives both signs. The grounded sum leaves out coupling to nets that switch the other way,
which counts twice, and the receivers' gate capacitance. We have not found which of the two
decides row 1.

## Not done yet

- Density fill, a sealring and the kit's antenna check on the block are not run
  (`brief:shuttle:deck`, `brief:shuttle:antenna`).
- `cml_latch` joins the table when it is drawn (`brief:demo:first`).
- The AND2's output pair is skewed by 8.1 ps at ss (commit 605d58a). Part of it is the cell's
  unequal wiring and drains.
- Mismatch between the two wires of a pair is estimated from extracted capacitance only. Wire
  resistance is not extracted (`parasitics = "c"`).
