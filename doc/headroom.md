# Headroom and the AND2

`cml_and2` is a series-gated AND2 (Y = A & B). A drives the upper pair at the pin level. B drives
the lower pair through a shift stage inside the cell, so every pin keeps the one CML level (high
at VDD, low one swing below). The cell is a row cell of 79 sites (37.92 um by 11.76 um,
445.9 um2) on `wucml_site`.

This note holds the study that chose the first drive of the lower pair, shift200, at commit
7eaa705. `doc/speed.md` superseded that choice at commit 35c9a65, when the cell was redrawn for the
lower arc at ss, and it holds the cell's figures now. The Circuit section and the port table
describe the cell as drawn at commit 605d58a, which gave it the loads of `doc/edges.md`.

| port | direction | use | pin (`lef/cml_and2.lef`) |
|---|---|---|---|
| A, A_N | input | upper pair, CML level | Metal2 on the pair band's gate track, x = 17.5 to 20.3 um |
| B, B_N | input | shift stage, then the lower pair, CML level | Metal2 on the VBN track, x = 0.8 to 11.2 um |
| Y, Y_N | output | Y = A & B | Metal2 on c2a, Y at x = 11.9 to 18.6 um, Y_N at x = 18.9 to 21.9 um |
| VBN, VBP | input | tail and load bias from `cml_bias` | the template's Metal3 tracks, full width |
| VDD, VSS | inout | rails | the template's Metal1 rails, full width |

## Circuit

- Output stage: the loads and unit tail of `cml_buf`, a 6 um / 0.13 um upper pair of 3 fingers a
  side, and a lower pair between the upper pair's common node P and the tail node T. Each output
  is loaded by a 1 um / 0.13 um PMOS on VBP with an rppd of 0.5 um by 2.9 um beside it from VDD
  (`doc/edges.md`), and the tail is 16 um / 0.5 um on VBN. The lower pair's B device is
  8 um / 0.13 um (4 fingers) and its B_N device 4 um / 0.13 um (2 fingers). The B_N device goes
  straight to Y. The AND2 needs no series device, because it has three devices in its stack.
- The B_N device is half the B device so that it lets go of Y early when B rises, while the wide
  B device keeps P low and the swing up (`doc/speed.md`).
- Shift stage: a 6 um / 0.13 um pair (3 fingers a side) on a tail of 40 um / 0.5 um (20 fingers,
  2.5 unit tails, 500 uA) on VBN, with rppd loads (0.5 um by 1.4 um) under a common rppd drop
  (3 um by 0.5 um) from VDD to the node C. Its outputs BS and BS_N drive the lower pair. The drop
  carries the whole stage current, so the shift and the swing are both ratios of like resistors
  times the mirrored current. Each load carries up to 500 uA, 1.0 mA per um of width against the
  kit's rppd rating of 1.2 mA per um.
- The shift stage swings the lower gate wider than the pins' 0.3 V, because at the pins' swing
  the lower pair's off device leaks enough to leave 0.238 V of output swing in the state A = B = 1
  at ss (row ideal_pin_swing below, from the study at commit 7eaa705). In the row shift500_drawn
  of `benches/headroom.py` at commit 35c9a65, which is this cell on the schematic with its wiring
  lumped, the lower gate sits 0.088 V below VDD when high at ss and swings 0.335 V.
- In the `signoff run` at commit 35c9a65 the extracted cell's tail node sits at 0.245 and 0.246 V
  at ss in the two states with B low, where the narrow B_N device carries the tail, and at 0.260
  and 0.261 V with B high. The first two are under the 0.25 V knee that the Choice below used,
  although the swing and the tail stay inside their bounds.

`wucml sticks cml_and2 --show` prints the strips and both pull networks. The tail band holds, from
the left, the B_N half of the shift pair (x = 0.5 um), the three rppd, the B half (x = 10.2 um) and
one strip of 28 fingers on VBN. That strip holds the core's unit tail (8 fingers, from x = 12.5 um)
and then the shift tail (20 fingers, to x = 37.4 um), so the shift pair sits at the left of the
cell and its tail at the right, joined by S on a Metal2 channel track. The pair band holds the B_N
half of the lower pair, its B half and the upper pair, from x = 12.5 um to 20.6 um over the core's
tail. The two load PMOS stand above the upper pair (x = 18.2 um), and the load rppd of Y and Y_N
stand at x = 11.75 um and 21.5 um, rising from c2a into the NWell band. The three rppd of the shift
stage stand between the shift pair's halves, C joins their lower heads on Metal1, and the drop's
upper head meets VDD. BS reaches the lower pair on the gate track and BS_N on the second Metal2
track above the pair band (c2b). Both run about 10 um. B and B_N are Metal2 pins on the VBN track,
because the shift pair's gates lie in the tail band.

## Study

`benches/headroom.py` runs each drive of the lower pair on one AND2 core. The core is fed by the
schematic `cml_bias` with its own VBN and VBP, never fixed voltages. A and B each arrive through
two `cml_buf` in series, and Y drives a `cml_buf` that drives another, as in a chain. Each edge is
timed on a chain of its own that starts from the DC operating point of the state before the edge,
so every arc leaves a settled state (see Holding B low below). The deck reads the swing (Y minus
Y_N), the tail current and the tail node in each state just before its edge. The lower arc is
B to Y with A high, shift included. The upper arc is A to Y with B high. Both are measured at the
differential zero crossings. The glitch is how far Y minus Y_N moves toward zero when B switches
with A low, where Y must stay low. The table comes from `python3 benches/headroom.py --jobs 4` at
commit 7eaa705 (34 s on 8 cores). Tail and tail node give the least and the greatest over the
four states. The extra current is what the drive draws beside the core, averaged over the four
states.

| row | corner | swing 00/01/11/10 (V) | tail (uA) | tail node (V) | lower arc fall/rise (ps) | upper arc rise/fall (ps) | extra current (uA) | lower gate high/low (V) | glitch with A low, B rise/fall (V) |
|---|---|---|---|---|---|---|---|---|---|
| pin8 | tt | 0.359 0.327 0.274 0.355 | 214-220 | 0.431-0.499 | 30/59 | 36/27 | 0 | 1.199/0.892 | 0.169/0.008 |
| pin8 | ss | 0.354 0.308 0.214 0.338 | 202-208 | 0.316-0.381 | 28/65 | 43/25 | 0 | 1.076/0.796 | 0.145/0.005 |
| pin24 | tt | 0.391 0.342 0.293 0.389 | 218-226 | 0.475-0.579 | 31/97 | 44/30 | 0 | 1.199/0.892 | 0.218/0.017 |
| pin24 | ss | 0.386 0.323 0.221 0.381 | 206-215 | 0.363-0.466 | 24/106 | 54/28 | 0 | 1.076/0.796 | 0.193/0.010 |
| follower | tt | 0.085 0.069 0.068 0.085 | 75-90 | 0.041-0.051 | 50/89 | 26/26 | 107 | 0.577/0.319 | 0.065/0.008 |
| follower | ss | 0.032 0.023 0.022 0.031 | 24-32 | 0.015-0.021 | 68/149 | 42/43 | 101 | 0.465/0.236 | 0.028/0.007 |
| shift_pmos | tt | 0.215 0.196 0.196 0.215 | 166-174 | 0.131-0.149 | 73/123 | 27/27 | 196 | 0.758/0.289 | 0.204/0.107 |
| shift_pmos | ss | 0.243 0.209 0.209 0.243 | 163-174 | 0.154-0.177 | 86/136 | 30/29 | 181 | 0.807/0.253 | 0.226/0.110 |
| rc_shift | tt | 0.321 0.303 0.294 0.319 | 208-211 | 0.361-0.394 | 34/58 | 32/29 | 23 | 1.069/0.738 | 0.164/0.014 |
| rc_shift | ss | 0.310 0.274 0.245 0.301 | 191-197 | 0.241-0.274 | 33/62 | 35/29 | 22 | 0.939/0.645 | 0.139/0.005 |
| shift100 | tt | 0.337 0.314 0.312 0.337 | 211-215 | 0.394-0.439 | 78/105 | 31/30 | 109 | 1.124/0.718 | 0.200/0.019 |
| shift100 | ss | 0.328 0.285 0.280 0.327 | 196-201 | 0.268-0.313 | 82/114 | 33/31 | 103 | 0.990/0.588 | 0.194/0.015 |
| shift200 | tt | 0.331 0.310 0.306 0.330 | 210-213 | 0.381-0.421 | 58/79 | 32/29 | 213 | 1.102/0.732 | 0.192/0.016 |
| shift200 | ss | 0.319 0.279 0.267 0.316 | 194-199 | 0.254-0.293 | 61/86 | 34/30 | 200 | 0.964/0.617 | 0.175/0.009 |
| shift300 | tt | 0.314 0.297 0.296 0.314 | 206-209 | 0.344-0.374 | 52/74 | 31/29 | 312 | 1.044/0.638 | 0.201/0.028 |
| shift300 | ss | 0.295 0.259 0.253 0.293 | 186-192 | 0.215-0.246 | 55/81 | 32/30 | 289 | 0.902/0.538 | 0.183/0.018 |
| shift200_bleed | tt | 0.480 0.429 0.422 0.305 | 209-213 | 0.375-0.421 | 69/67 | 36/33 | 241 | 1.102/0.732 | 0.171/0.016 |
| shift200_bleed | ss | 0.442 0.361 0.343 0.290 | 193-199 | 0.249-0.293 | 70/74 | 37/33 | 227 | 0.964/0.617 | 0.170/0.009 |
| ideal | tt | 0.330 0.309 0.307 0.329 | 209-213 | 0.379-0.418 | 32/51 | 31/30 | 0 | 1.098/0.699 | 0.198/0.025 |
| ideal | ss | 0.323 0.282 0.272 0.320 | 194-200 | 0.260-0.301 | 33/54 | 33/31 | 0 | 0.974/0.611 | 0.178/0.014 |
| ideal_pin_swing | tt | 0.330 0.310 0.290 0.326 | 209-213 | 0.381-0.419 | 33/50 | 32/29 | 0 | 1.099/0.792 | 0.164/0.013 |
| ideal_pin_swing | ss | 0.324 0.286 0.238 0.310 | 195-200 | 0.265-0.304 | 32/55 | 36/28 | 0 | 0.976/0.696 | 0.142/0.007 |

The rows are these drives:

- pin8 and pin24 drive the lower pair at the pin level, 8 um and 24 um wide. With no shift the
  off device conducts. The state A = B = 1 swings 0.214 V at ss, and the states with B low swing
  up to 0.36 V (0.39 V with 24 um), above the 0.35 V bound at both corners.
- follower is an NMOS source follower (4 um, about 50 uA a side from VBN). It shifts the gate by
  about 0.6 V at ss, which leaves the tail node at 0.02 V. The tail then carries 24 to 32 uA and
  the output swings 0.03 V.
- shift_pmos is the shift stage with PMOS loads on VBP in place of rppd, with the drop that puts
  their sources about 0.15 V below VDD. It carried 181 uA at ss, not the 90 uA of review item
  R4, because the bias cell's VBP sits near 0.17 V there and gives the loads 0.76 V of gate drive.
  It fails for another reason: the PMOS loads swing the lower gate by 0.56 V, the low level
  starves both tails (163 to 174 uA), and the output swings 0.21 to 0.24 V.
- rc_shift is the resistive shift with a feed-forward capacitor of review item R3: 10 kohm of
  rppd a side, 250 fF across it and a 10 uA sink. The capacitor is ideal here. Even so, the
  state A = B = 1 swings 0.245 V at ss. A drawn cmim of that size costs about 170 um2 a side, and
  the sink's standing current through the driver's load moves the pin level with fanout. Neither
  cost is simulated here.
- shift100, shift200 and shift300 are the rppd shift stage at 100, 200 and 300 uA, with the load
  resistors scaled to keep the stage's swing. shift200_bleed adds a 2 um bleed on VBN at P.
- ideal scales the pin pair about VDD by 1.3 and moves it down by 0.1 V, with no delay and no
  load, which is what shift200 aims at. It bounds what any shift stage can reach with this core.
  ideal_pin_swing does the same at the pin's own 0.3 V swing.

## Choice

This was the choice at commit 7eaa705, and the figures below are the cell of that time.
`doc/speed.md` replaced it at commit 35c9a65 with a 500 uA shift stage and a B_N device half the B
device.

We chose shift200. It is the only row that keeps every state's swing inside 0.25 to 0.35 V and
the tail inside 180 to 220 uA at both corners on the schematic while drawing one unit tail of
extra current. The tail node stays at or above 0.254 V at ss, above the 0.25 V knee of the stack
budget. In the state A = B = 1 at ss the shift (0.116 V) plus the lower pair's gate to source
voltage (0.964 V less the 0.254 V tail node) comes to 0.826 V, inside the budget's 0.83 V.
shift300 is faster but leaves 0.253 V of swing and a 186 uA tail at ss, and draws one and a half
unit tails. shift100 is slower still than shift200. The bleed of shift200_bleed slows the falling
arc and pushes the swing to 0.48 V.

The cost against a cell whose lower pair runs at the pin level is:

- Current: a second unit tail, 200 uA at ss (213 uA at tt). The cell draws 400 uA, twice a
  `cml_buf`.
- Area: the shift stage's tail, the two halves of its pair and the three rppd fill the tail band
  from x = 7.7 um to 23.3 um, 15.6 um of the cell's 24.0 um. The cell is 282.2 um2, against
  101.6 um2 for `cml_buf`.
- Delay: on the rising lower arc at ss, shift200 takes 86 ps against 54 ps for the ideal shift,
  so the shift stage costs 32 ps.

## Extracted at commit 7eaa705

This section and the two below it record the cell as drawn at commit 7eaa705, with the shift200
drive and 50 sites. The cell as now drawn, with its extracted figures at commit 35c9a65, is in
`doc/speed.md`.

The sign-off run at commit 7eaa705 simulated `benches/and2.sp` on the netlist of `signoff
extract` at tt and ss. The bench is the study's, with the drawn cell in place of the core, and
`wucml.char.arcs` names the worst edge and side state of each pair level.

| figure | tt | ss | limit |
|---|---|---|---|
| swing, states 00/01/11/10 (V) | 0.331 0.310 0.306 0.330 | 0.319 0.279 0.267 0.316 | 0.25 to 0.35 |
| tail (uA) | 209.5 to 213.1 | 193.5 to 199.0 | 180 to 220 |
| tail against the driven `cml_buf` (%) | 0.33 to 2.03 | 0.33 to 3.12 | at most 5 |
| upper arc, worst: A to Y rising, B high (ps) | 38.2 | 41.3 | at most 50 |
| lower arc, worst: B to Y rising, A high (ps) | 94.4 | 104.3 | at most 60 |
| glitch with A low: Y minus Y_N as B rises, from and nearest zero (V) | -0.331, -0.146 | -0.319, -0.152 | |
| glitch with A low: Y minus Y_N as B falls, from and nearest zero (V) | -0.310, -0.297 | -0.279, -0.273 | |

The lower arc's falling edge took 68.8 ps at tt and 73.2 ps at ss. The upper arc's falling edge
took 34.7 and 36.5 ps.

The bench and the study were checked against each other on the schematic at ss, with
`signoff sim signoff/wucml.toml and2 --corner ss --schematic` at commit 7eaa705, which runs the
cell's CDL in place of the study's core. The bench gave swings of 0.267 to 0.319 V, lower arcs of
60.8 and 86.6 ps, upper arcs of 33.7 and 30.4 ps and glitches of 0.176 and 0.009 V, as the
shift200 row does to the last digit it prints. The bench reads the tail current through a
replica of the unit tail held at the cell's tail node, and that replica read 193.5 to 199.0 uA,
where the study's zero-volt source in series with the core's tail read 194 to 199 uA.

### Holding B low

While B is low with A high, no current flows through the upper pair, and the node P between the
pairs floats. It creeps up toward a threshold below the upper pair's high gate for tens of ns,
and the further it has risen, the longer B takes to pull it down when it rises. The bias loop
also takes tens of ns to settle after an edge. The bench therefore times every edge from the DC
operating point of the state before it. Before commit 7eaa705 it held B low for about 1 ns, drove
each input from one `cml_buf` and left its load buffer unloaded, and read 90.2 ps at tt and
100.5 ps at ss (sign-off run at commit 19c212d).

`benches/and2_hold_tt.sp` and `benches/and2_hold_ss.sp` time the same edge on the same chain after
B was held low for 0.5 to 32 ns, starting from the settled state A = B = 1. They were run from
`benches/` on the netlists that `signoff extract` wrote at commit 7eaa705.

| B held low (ns) | lower arc, tt (ps) | node P, tt (V) | lower arc, ss (ps) | node P, ss (V) |
|---|---|---|---|---|
| 0.5 | 89.6 | 0.762 | 101.0 | 0.654 |
| 1 | 91.1 | 0.792 | 102.7 | 0.684 |
| 2 | 92.3 | 0.813 | 103.7 | 0.700 |
| 4 | 93.3 | 0.829 | 104.0 | 0.706 |
| 8 | 93.9 | 0.839 | 104.1 | 0.706 |
| 16 | 94.2 | 0.843 | 104.2 | 0.706 |
| 32 | 94.2 | 0.843 | 104.2 | 0.706 |
| operating point (`and2` bench) | 94.4 | | 104.3 | |

The figure grows toward the bench's and moves by less than 0.05 ps between 16 and 32 ns. The
bench's own `hold` parameter only moves the edge in time, and `signoff sim signoff/wucml.toml
and2 --at hold=1n` at commit 7eaa705 printed every figure as with the default 0.1 ns, at tt and
at ss.

### Glitch with A low

When B rises with A low, Y must stay low. The tail current moves from the B_N device, which
feeds Y directly, to the B device, which feeds Y through P and the upper pair's A_N device. Until
B has pulled P down from where it floated, neither path carries the whole current, Y rises, and
the load buffer's output follows. Y minus Y_N moved from -0.331 V to -0.146 V at tt and from
-0.319 V to -0.152 V at ss, so the output kept less than half its swing for a moment. The study
shows a move of 0.14 to 0.23 V at ss for every drive but the follower, whose output hardly swings,
because the move comes from P and not from the drive. When B falls with A low, the output moves
by 0.013 V at tt and 0.007 V at ss. No row of the specification bounds the glitch, and we have not
simulated what it does to a latch that samples Y.

## What is not met

`and2_delay_lower` stays pending. In the `signoff run` at commit 605d58a the extracted cell reads
62.4 ps at ss and 59.8 ps at tt against the limit of 60 ps, so the row is met at tt and not at ss.
At ss the falling edge sets it (62.42 ps), and the rising edge takes 62.39 ps. At tt the rising
edge sets it, and the falling edge takes 56.5 ps. At commit 35c9a65, before the loads of
`doc/edges.md`, the cell read 64.8 ps at ss and 59.4 ps at tt (`doc/speed.md`). No drive in the
table above meets 60 ps at ss with the swing in bounds, and `doc/speed.md` gives the levers tried
since and the bound that the unit operating point sets.

`cml_demo1` passes its chain through the AND2, enabled by the pins EN and EN_N. Its 13 stages
average 38.6 ps at ss in the sign-off run at commit 605d58a, against the `demo1_stage_delay` bound
of 40 ps. Y is the slower wire of the AND2's output pair. It carries the B_N device's drains
besides 2.2 fF more wiring than Y_N (4.18 against 1.99 fF, `signoff extract` at commit 605d58a),
and in `cml_demo1` the pair's true wire lags by 7.5 ps at tt and 8.1 ps at ss (`doc/demo.md`).
