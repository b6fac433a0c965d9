# Speed at the slow corner

Every timing row of the first release is set by the same node. The swing (0.25 to 0.35 V) and
the tail (180 to 220 uA) fix a cell's load near 1.5 kohm, and the pairs must be wide enough to
switch 200 uA with 0.3 V at 125 C, so the delay is that resistance times the output node's
capacitance. This note gives, for each timing row, where the library stands, the fastest figure
any variant we measured reached, and the bound that the unit operating point sets, with its
reason. No limit was moved.

## Rows

All figures are at ss (1.08 V, 125 C) unless a corner is named. "Now" is the extracted cell in
the `signoff run signoff/wucml.toml` at commit 605d58a, after every load gained an rppd beside a
narrow PMOS (`doc/edges.md`). The studies are on the schematic with lumped wiring, run at commit
35c9a65 on the cells with the older load, as given under each section below.

| row | limit | now | best measured variant | bound at the unit point |
|---|---|---|---|---|
| `buf_delay` | 40 ps | 32.3 ps | 26.5 ps, 4 um pair with the swing set by IREF times rppd | 20.5 ps |
| `and2_delay_upper` | 50 ps | 34.8 ps | 34.8 ps, the drawn cell | about 27 ps, the unit stage |
| `and2_delay_lower` | 60 ps | 62.4 ps (59.8 ps at tt) | 58 ps, 600 uA shift stage with ideal 200 fF capacitors | 48 ps with an ideal shift; about 60 ps for any drive we could draw |
| `latch_delay_d` | 50 ps | not built | 52.6 ps, ideal shifted clock, 0.248 V held | about 50 ps |
| `latch_delay_ck` | 60 ps | not built | 61.7 ps with the state lost; 72.0 ps with 0.248 V held | about 70 ps |
| `dff_delay_ck` | 70 ps | not built | not run | at least the latch's CK to Q, about 70 ps |
| `dff_toggle` | 5 GHz | not built | 3.5 GHz | about 3.5 GHz |
| `demo_fin` | 5 GHz | not built | 3.5 GHz (the same divider) | about 3.5 GHz |

- `buf_delay`: the bound is the drawn cell's output node driven by an ideal step at the pin
  level with a 4 um pair and a swing of 0.31 V at ss (row `ideal_current32_pair4`). The node is
  1675 ohm and 13.2 fF, and R C ln 2 with the overlap capacitances counted twice for Miller gives
  19.8 ps, 3% under the simulated figure.
- `and2_delay_upper`: the upper pair is a unit stage whose output also carries the B_N drain, so
  its bound is the buffer's 27.4 ps with the drawn 8 um pair (row `ideal8`). It is met with 13 ps
  to spare, and we did not chase it further.
- `and2_delay_lower`: the core with an ideal shift and the narrow B_N device reads 48 ps with the
  wiring (row `ideal_bn4_wired`), and no shift stage we could draw came within 13 ps of that. The
  best drawn variant's study row reads 63 ps and its extraction 64.8 ps with the older load. The
  rppd load took 2.4 ps off it (62.4 ps), and the 600 uA stage would take 2 to 3 ps more, so about
  60 ps is what a drawn drive reaches. The two drawings of the AND2 read up to 2.1 ps slower
  extracted than their study rows.
- `latch_delay_d` and `latch_delay_ck`: the Q node of a latch carries the hold pair's drains and
  gates besides what a buffer carries, about 34 fF in the 12 um hold pair (a hand estimate, not
  extracted), so its time constant is about 51 ps. With 0.25 V or more held against an opposite D
  at ss, no single-tail latch we measured reached 50 ps from D or 60 ps from CK.
- `dff_toggle` and `demo_fin`: the divider stops at the clock node, not at Q. A unit stage with
  1.5 kohm and about 30 fF has about 3.5 GHz of bandwidth, and near 4 GHz the clock swing falls to
  about 0.2 V, where the clock pair no longer steers 200 uA at ss. Every divider we ran stopped
  at 3.5 GHz at ss. `demo_fin` is the same divider read through a converter, so it has the same
  bound.

The rows that the unit point cannot reach stay in `signoff/pending` with these figures. Where a
later cell is drawn (`cml_latch`, `cml_dff`, the divider), its own bench replaces the study's
figure here.

## The AND2's lower arc

### What was redrawn

When B rises with A high, the tail current moves from the B_N device, which feeds Y directly, to
the B device, which must first pull down the node P between the pairs. A narrow B_N device lets
go of Y early, and the B device stays wide to keep P low and the swing up. A shift stage with
more current moves its outputs faster for the same swing. The cell now has these sizes:

| device | before (commit 7eaa705) | now (commit 35c9a65) |
|---|---|---|
| upper pair | 8 um, 4 fingers | 6 um, 3 fingers |
| lower pair, B device | 8 um, 4 fingers | 8 um, 4 fingers |
| lower pair, B_N device | 8 um, 4 fingers | 4 um, 2 fingers |
| shift pair | 4 um, 2 fingers | 6 um, 3 fingers |
| shift tail | 16 um / 0.5 um, one unit (200 uA) | 40 um / 0.5 um, 2.5 units (500 uA) |
| shift loads, rppd | 0.5 um by 3.4 um | 0.5 um by 1.4 um |
| drop, rppd | 0.5 um by 0.5 um | 3 um by 0.5 um |
| sites, area | 50, 282.2 um2 | 79, 445.9 um2 |

The loads carry up to 500 uA, which is 1.0 mA per um of width against the kit's rppd rating of
1.2 mA per um. The shift stage now sits at the left of the tail band with the three rppd between
its halves, and the lower pair stands over the core's tail, so BS and BS_N run about 10 um
instead of 25 um. A first drawing of these sizes with the shift stage at the right, which was
not committed, had 6.1 and 5.8 fF on BS and BS_N and read 66.7 ps at ss in a sign-off run of its
work tree. The committed cell has 4.4 and 3.4 fF and reads 64.8 ps. The wiring of every net
of the lower arc fell, summed per net from the capacitor lines of `signoff extract`:

| net | commit 19c212d (fF) | commit 35c9a65 (fF) |
|---|---|---|
| Y | 5.9 | 4.52 |
| Y_N | 2.1 | 2.02 |
| P | 4.2 | 4.07 |
| T | 5.7 | 5.06 |
| BS | 4.2 | 4.41 |
| BS_N | 3.9 | 3.41 |
| S, the shift tail's node | | 10.84 |

BS grew by 0.2 fF against the old cell because the shift pair and its loads are larger. S is long,
because it joins the shift pair at the left to its tail at the right of the band, but it moves
only by the shift pair's common-mode step.

Two figures of the plan's stack budget are not kept at ss. The lower gate sits 0.088 V below VDD
when high (row shift500_drawn), under the budget's 0.1 to 0.2 V, and the extracted tail node sits
at 0.245 V in the two states with B low, under the 0.25 V knee. Swing, tail and tail match stay
inside their rows at both corners, with 0.95% against the 5% of `and2_tail_match`.

The cell draws 730 uA at tt (210 uA in the core, 520 uA in the shift stage), against 413 uA
before, and its Liberty leakage at tt is 876 uW. It counts as 3.5 units of tail on VBN when a
block is budgeted against the 64 units one `cml_bias` feeds. The kit's static `sg13g2_and2_1`
takes 9.1 um2 and draws no static current. The cell is 79 sites wide, within the 82 sites that
LU.a allows between two taps in our tiling.

### Extracted

From the `signoff run signoff/wucml.toml` at commit 35c9a65 (`benches/and2.sp` on the netlist of
`signoff extract`):

| figure | tt | ss | limit |
|---|---|---|---|
| swing, states 00/01/11/10 (V) | 0.316 0.307 0.304 0.311 | 0.295 0.272 0.260 0.274 | 0.25 to 0.35 |
| tail (uA) | 209.2 to 210.1 | 192.0 to 194.6 | 180 to 220 |
| tail against the driven `cml_buf` (%) | 0.18 to 0.64 | 0.40 to 0.95 | at most 5 |
| upper arc, rise / fall (ps) | 34.4 / 32.2 | 37.2 / 33.5 | at most 50 |
| lower arc, B rise / B fall (ps) | 59.1 / 59.4 | 62.4 / 64.8 | at most 60 |
| glitch with A low as B rises (V) | 0.170 | 0.133 | |
| `demo1_stage_delay` (ps) | 36.8 | 39.4 | at most 40 |

The lower arc at ss was 104.3 ps before (run at commit 7eaa705), set by the rising edge. It is now
set by the falling edge, and both edges lie within 2.4 ps of each other. At tt the row is met.

### Study

`python3 benches/headroom.py --jobs 7` at commit 35c9a65 (74 s on 8 cores) ran every row below
with the drawn cell's wiring as lumped capacitance. The rows before this issue have none and are in
`doc/headroom.md`. `WIRED` is the capacitance of the cell at commit 19c212d (Y 5.9, Y_N 2.1, P 4.2,
T 5.7, BS 4.2, BS_N 3.9 fF) and `WIRED_79` that of the cell now (Y 4.52, Y_N 2.02, P 4.07, T 5.06,
BS 4.41, BS_N 3.41 fF), each summed per net from the capacitor lines of `signoff extract`.

| row | corner | swing 00/01/11/10 (V) | tail (uA) | lower arc fall/rise (ps) | upper arc rise/fall (ps) | extra current (uA) |
|---|---|---|---|---|---|---|
| shift200_wired | tt | 0.331 0.310 0.306 0.330 | 210-213 | 69/94 | 36/33 | 213 |
| shift200_wired | ss | 0.319 0.279 0.267 0.316 | 194-199 | 72/102 | 39/34 | 200 |
| ideal_wired | ss | 0.323 0.282 0.272 0.320 | 194-200 | 38/63 | 38/35 | 0 |
| ideal_bn4 | ss | 0.286 0.281 0.277 0.274 | 189-194 | 42/41 | 32/30 | 0 |
| ideal_bn4_wired | tt | 0.306 0.309 0.308 0.303 | 207-209 | 44/48 | 35/33 | 0 |
| ideal_bn4_wired | ss | 0.286 0.281 0.277 0.274 | 189-194 | 48/48 | 37/34 | 0 |
| shift200_bn4 | ss | 0.282 0.279 0.273 0.266 | 188-193 | 81/79 | 37/34 | 200 |
| shift300_bn4 | ss | 0.247 0.258 0.256 0.239 | 175-186 | 73/75 | 35/34 | 289 |
| shift300_bn4_ff100 | ss | 0.247 0.258 0.256 0.239 | 175-186 | 70/67 | 35/33 | 289 |
| shift300_bn45_ff200 | ss | 0.252 0.258 0.256 0.246 | 178-186 | 67/67 | 36/34 | 289 |
| shift300_bn4_level | ss | 0.297 0.287 0.271 0.266 | 193-196 | 73/69 | 38/33 | 292 |
| shift400_bn4_u6 | ss | 0.300 0.274 0.265 0.285 | 193-195 | 67/67 | 36/33 | 393 |
| shift500_bn4_u6 | ss | 0.295 0.272 0.260 0.274 | 192-195 | 64/63 | 36/32 | 480 |
| shift500_drawn | tt | 0.316 0.307 0.304 0.311 | 209-210 | 59/59 | 33/31 | 520 |
| shift500_drawn | ss | 0.295 0.272 0.260 0.274 | 192-195 | 63/62 | 35/32 | 480 |
| shift500_drawn_ff100 | ss | 0.295 0.272 0.260 0.274 | 192-195 | 60/57 | 35/32 | 480 |
| shift500_drawn_ff200 | ss | 0.295 0.272 0.260 0.274 | 192-195 | 59/56 | 35/32 | 480 |
| shift600_bn4 | ss | 0.298 0.288 0.273 0.270 | 193-197 | 66/62 | 38/34 | 564 |
| shift600_bn4_u6 | tt | 0.318 0.308 0.303 0.311 | 210-210 | 58/58 | 34/31 | 618 |
| shift600_bn4_u6 | ss | 0.298 0.274 0.257 0.271 | 193-195 | 62/61 | 36/32 | 564 |
| shift600_bn4_u6_ff200 | ss | 0.298 0.274 0.257 0.271 | 193-195 | 58/54 | 36/32 | 564 |

The rows are named by their drive (`shift` and its current in uA, or `ideal`), then `bn4` or
`bn45` for a 4 um or 4.5 um B_N device, `u6` for the 6 um upper pair, and `ff` with the ideal
feed-forward capacitor from each pin to the shifted gate that follows it, in fF. The full table,
with the tail node, the lower gate's levels and the glitch of every row at both corners, is the
script's output.

- The narrow B_N device alone takes the core with an ideal shift from 38/63 to 48/48 ps. Behind
  a unit shift stage it trades the rising edge for the falling one (81/79 ps).
- The shift stage's current is the lever that remains. At 300 uA with the drop of shift200 the
  lower gate sits 0.18 V below VDD, the tail node falls to 0.18 V and the swing and tail leave
  their bounds. Wider drops (`_level` and the 400 to 600 uA rows) hold the gate near 0.08 to
  0.10 V below VDD, and 400, 500 and 600 uA give 67, 64 and 62 ps.
- The narrow upper pair cuts Y's and P's capacitance and buys 2 to 3 ps.

The study and the extracted bench agree within 2 ps. The row shift500_drawn is the cell at commit
35c9a65 with its own wiring lumped, and the row shift200_wired the cell at commit 7eaa705 with
its wiring:

| lower arc, B rise / B fall (ps) | study, tt | extracted, tt | study, ss | extracted, ss |
|---|---|---|---|---|
| cell at 35c9a65 (shift500_drawn) | 59.4 / 58.8 | 59.1 / 59.4 | 61.9 / 63.4 | 62.4 / 64.8 |
| cell at 7eaa705 (shift200_wired) | 93.8 / 68.6 | 94.4 / 68.8 | 102.2 / 72.0 | 104.3 / 73.2 |

`tests/test_headroom.py` holds the row shift500_drawn to the sizes of `wucml/cells/and2.py`.

Since commit 605d58a the study's core carries the load of `doc/edges.md`, as the cells do, and the
figures in the table above, taken with the older load, were not run again. With the new load the
row shift500_drawn reads 60.4 ps falling and 61.8 ps rising at ss and 55.3 and 60.1 ps at tt,
against 62.4, 62.4, 56.5 and 59.8 ps extracted at commit 605d58a, so the two still agree within
2 ps. The core with an ideal shift (ideal_bn4_wired) reads 44 and 49 ps at ss. (`python3
benches/headroom.py --rows shift500_drawn,ideal_bn4_wired --corners tt,ss --jobs 4` on the work
tree that became commit 11a8b06.)

### Levers rejected

- **Feed-forward capacitors** (review round 3, S4). An ideal 200 fF from each pin to its shifted
  gate takes the drawn cell to 59/56 ps and the 600 uA stage to 58/54 ps on the schematic. A drawn
  cell reads up to 2.1 ps slower than its study row, so even ideal capacitors leave no margin
  under 60 ps. As cmim they would take about 121 um2 a side, with Via3 to TopMetal1 inside the cell
  where the template keeps Metal4 for routing and the bias straps, and would need the template
  exception that S4 asks for. We did not draw them. A MOS capacitor would see about 0.1 V across
  it (the shift), too little to invert a channel, and a metal-finger capacitor of 200 fF would take
  several hundred um2 of the lower metals, so neither was studied further.
- **600 uA shift stage.** It is 2 to 3 ps faster than the drawn 500 uA stage (62/61 against
  64/63 ps with the same wiring), but its tail takes 24 fingers and the cell 95 sites in the
  layout we tried first, more than the 82 sites that LU.a allows between two taps. It also draws
  another 100 uA.
- **A 4.5 um or 5 um B_N device**, a 6 um B device, a 4 um or 8 um shift pair and 1.3 um or
  1.5 um loads on the drawn cell (one-off sweeps at ss with `WIRED_79`, not kept as rows) each
  moved one edge by 1 to 5 ps and the other the opposite way, or left a swing under 0.25 V.
- **A larger ideal shift, a keep-alive current on P and a crossed pair to balance it, and 10 fF
  across the shift loads** were measured before this issue on the schematic (the plan's "Speed at
  the slow corner"). We did not run them again.

## The buffer

`python3 benches/buf_speed.py --jobs 3` at commit 35c9a65 runs the unit buffer in a chain on the
schematic, with `cml_bias` feeding it and the wiring of the extracted `cml_buf` lumped on each
buffer's own nets. The wiring is read from `signoff extract -j 1 --out build/buf_speed/extract_log
--to build/buf_speed/extract signoff/wucml.toml cml_buf`, and capacitors between two nets of the
pair scale with the pair's width. Every row below keeps the bias loop's own VBN and VBP.

| row | swing tt / ss (V) | tail tt / ss (uA) | delay tt / ss (ps) |
|---|---|---|---|
| drawn (8 um pair) | 0.307 / 0.277 | 208.8 / 192.9 | 31.5 / 33.1 |
| pair6 | 0.295 / 0.251 | 207.7 / 190.9 | 27.0 / 28.3 |
| pair5 | 0.279 / 0.224 | 206.6 / 188.9 | 24.0 / 24.9 |
| pair4 | 0.253 / 0.192 | 205.6 / 186.8 | 21.2 / 21.9 |
| current32_pair5 | 0.314 / 0.321 | 206.5 / 188.0 | 25.2 / 28.6 |
| current32_pair4 | 0.333 / 0.321 | 205.3 / 185.2 | 23.6 / 26.5 |
| ratio32_pair5 | 0.380 / 0.321 | 206.3 / 188.0 | 27.4 / 28.6 |
| ideal8 (bound) | 0.306 / 0.285 | 208.9 / 193.1 | 27.4 / 27.4 |
| ideal_current32_pair4 (bound) | 0.318 / 0.312 | 205.6 / 186.3 | 18.8 / 20.5 |

- The drawn row reads 33.1 ps at ss against 33.7 ps for `benches/buf.sp` on the extracted cell,
  and 31.5 against 31.7 ps at tt.
- Narrower pairs are faster, but at the drawn swing target a 4 or 5 um pair does not steer all of
  200 uA at ss and the swing falls below 0.25 V. A 6 um pair passes by 1 mV.
- A higher swing at ss lets the 4 um pair steer. `cml_bias` sets the swing as a ratio of VDD,
  which tracks VDD, so raising its ratio (`ratio` rows) or lengthening the loads (`load` rows)
  pushes tt past 0.35 V before ss reaches 0.32 V. Only a target of IREF times rppd (`current`
  rows, an rppd from VDD sunk by a 4 um / 0.5 um device on VBN) rises at ss and not at tt.
  `doc/bias.md` chose the ratio because it lowers the swing where the AND2's headroom is least,
  so this lever would cost the AND2 headroom at ss that we have not measured.
- `buf_delay` was met with 6 ps to spare, so the buffer was not redrawn for speed. It was redrawn
  for its load (`doc/edges.md`), which took it to 32.3 ps at ss.

## The latch and the divider

`python3 benches/latch_study.py --corners ss,tt --dividers h8_t8_c8,h12_t8_c8,h6_t6_c12,h8_t6_c6
--sweep 1:8:0.5 --jobs 4` at commit 35c9a65 runs a classic latch (track pair, cross-coupled hold
pair, clock pair on one unit tail, 4 um PMOS loads on VBP) on the schematic, fed by `cml_bias`,
driven through two `cml_buf` and loading a `cml_buf` that drives another, with 5 fF on every
signal net. `hH_tT_cC` names the hold, track and clock pair widths in um. The clock is at the pin
level, or an ideal shifted clock (about VDD - 0.1 V high and VDD - 0.43 V low) as a bound on any
shift stage. The held swing is Q - Q_N 1 ns after D flips against the state with CK low.

| row | clock | corner | track swing (V) | held swing (V) | tail (uA) | D to Q (ps) | CK to Q (ps) | divides up to (GHz) |
|---|---|---|---|---|---|---|---|---|
| h8_t8_c8 | pin | ss | 0.305 | 0.172 | 201 | 62.4 | 61.7 | none, state lost |
| h8_t8_c8 | pin | tt | 0.326 | 0.291 | 214 | 57.2 | 74.8 | 4 |
| h12_t8_c8 | pin | ss | 0.306 | 0.266 | 201-203 | 72.6 | 89.6 | 3.5 |
| h12_t8_c8 | pin | tt | 0.326 | 0.316 | 214-215 | 66.8 | 89.3 | 4 |
| h6_t6_c12 | ideal | ss | 0.279 | 0.248 | 197 | 52.6 | 72.0 | 3.5 |
| h6_t6_c12 | ideal | tt | 0.310 | 0.306 | 211 | 49.8 | 73.2 | 4.5 |
| h8_t6_c6 | ideal | ss | 0.260 | 0.234 | 189-190 | 56.2 | 72.0 | 3.5 |
| h8_t6_c6 | ideal | tt | 0.295 | 0.294 | 206-207 | 53.4 | 71.9 | 4.5 |

- The bench is symmetric, so both edges read alike. Every tail lies inside 180 to 220 uA.
- A divider is two latches with the slave's Q_N fed back to the master's D, clocked through one
  `cml_buf` from an ideal clock at the pin level, started from a set state and run for 16 cycles.
  It divides when the last 8 have twice the clock's period within 10% and Q - Q_N reaches
  0.1 V each way. Above the last dividing clock every frequency failed, most with under 0.02 V
  left. h12_t8_c8 at 4 GHz at ss had the right period with 0.012 V of swing, so a period-only
  check would pass it (review round 3, S5).
- The figures agree with the plan's earlier study to within 2 ps and 0.02 V, except the held
  swing of h8_t8_c8 (0.172 V here, 0.194 V there).
- CK to Q depends on how long the state settled before the edge. With 0.3 ns in place of 1 ns,
  h8_t8_c8 read 68.4 ps at ss.
- Since commit 605d58a the study's latch carries the load of `doc/edges.md`. The figures above,
  taken with the older load, were not run again.
- Not run: a shift stage inside the latch, topologies with more than one tail, the DFF and the
  extracted latch. `cml_latch` is drawn and benched in its own issue, and its figures replace
  these.
