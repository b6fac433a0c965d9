# Headroom and the AND2

`cml_and2` is a series-gated AND2 (Y = A & B). A drives the upper pair at the pin level. B drives
the lower pair through a shift stage inside the cell, so every pin keeps the one CML level (high
at VDD, low one swing below). The cell is a row cell of 50 sites (24.00 um by 11.76 um,
282.2 um2) on `wucml_site`.

| port | direction | use |
|---|---|---|
| A, A_N | input | upper pair, CML level |
| B, B_N | input | shift stage, then the lower pair, CML level |
| Y, Y_N | output | Y = A & B |
| VBN, VBP | input | tail and load bias from `cml_bias`, on the template's Metal3 tracks |
| VDD, VSS | inout | rails |

## Circuit

- Output stage: the loads, upper pair and tail of `cml_buf` (4 um / 0.13 um PMOS loads on VBP,
  8 um / 0.13 um upper pair, 16 um / 0.5 um unit tail on VBN), with an 8 um / 0.13 um lower pair
  between the upper pair's common node P and the tail node T. The lower pair's B_N device goes
  straight to Y. The AND2 needs no series device, because it has three devices in its stack.
- Shift stage: a 4 um / 0.13 um pair on its own unit tail (16 um / 0.5 um on VBN), with rppd
  loads (0.5 um by 3.4 um) under a common rppd drop (0.5 um by 0.5 um) from VDD to the node C.
  Its outputs BS and BS_N drive the lower pair. The drop carries the whole 200 uA, so the shift
  and the swing are both ratios of like resistors times the mirrored current.
- At ss on the schematic the lower pair's gate sits 0.114 V below VDD when high, and the shift
  stage swings it by 0.35 V. The swing is wider than the pins' because at 0.3 V the lower pair's
  off device leaks enough to leave 0.242 V of output swing in the state A = B = 1 at ss (row
  ideal_pin_swing below).

`wucml sticks cml_and2 --show` prints the strips and both pull networks. The tail band holds both
unit tails in one strip and the two halves of the shift pair. The pair band holds the upper pair
and the two halves of the lower pair, the B_N half over the shift tail with its T diffusions
between the shift tail's S straps. The three rppd stand between the shift pair's halves, and C
joins their lower heads on Metal1. BS reaches the lower pair on the gate track and BS_N on the
second Metal2 track above the pair band. B and B_N are Metal2 pins on the VBN track, because the
shift pair's gates lie in the tail band.

## Study

`benches/headroom.py` runs each drive of the lower pair on one AND2 core. The core is fed by the
schematic `cml_bias` with its own VBN and VBP, never fixed voltages. A and B arrive through
`cml_buf` drivers, and Y drives one `cml_buf`. The deck holds each input state for 0.5 ns and
reads the swing (Y minus Y_N), the tail current and the tail node in each. The lower arc is
B to Y with A high, shift included. The upper arc is A to Y with B high. Both are measured at the
differential zero crossings. The table comes from `python3 benches/headroom.py --jobs 4` at commit
d3b8031 (17 s on 8 cores). Tail and tail node give the least and the greatest over the four
states, and the extra current is what the drive draws beside the core.

| row | corner | swing 00/01/11/10 (V) | tail (uA) | tail node (V) | lower arc fall/rise (ps) | upper arc rise/fall (ps) | extra current (uA) | lower gate high/low (V) |
|---|---|---|---|---|---|---|---|---|
| pin8 | tt | 0.365 0.319 0.269 0.357 | 213-221 | 0.432-0.498 | 32/59 | 36/27 | 0 | 1.198/0.894 |
| pin8 | ss | 0.359 0.305 0.218 0.341 | 201-209 | 0.317-0.381 | 31/63 | 41/26 | 0 | 1.077/0.793 |
| pin24 | tt | 0.415 0.316 0.277 0.385 | 216-228 | 0.477-0.577 | 33/95 | 42/30 | 0 | 1.198/0.899 |
| pin24 | ss | 0.407 0.304 0.219 0.373 | 205-216 | 0.365-0.466 | 29/104 | 50/28 | 0 | 1.077/0.796 |
| follower | tt | 0.086 0.069 0.068 0.084 | 75-90 | 0.041-0.051 | 49/80 | 27/27 | 107 | 0.577/0.321 |
| follower | ss | 0.033 0.023 0.023 0.030 | 24-33 | 0.015-0.021 | 65/121 | 43/44 | 101 | 0.466/0.233 |
| shift_pmos | tt | 0.211 0.176 0.198 0.218 | 159-176 | 0.116-0.149 | 76/103 | 27/27 | 197 | 0.757/0.283 |
| shift_pmos | ss | 0.249 0.211 0.214 0.250 | 164-177 | 0.156-0.183 | 86/115 | 30/30 | 182 | 0.812/0.250 |
| rc_shift | tt | 0.324 0.299 0.289 0.318 | 207-211 | 0.358-0.392 | 34/55 | 32/29 | 23 | 1.064/0.746 |
| rc_shift | ss | 0.313 0.273 0.243 0.301 | 190-197 | 0.239-0.273 | 34/59 | 35/29 | 22 | 0.936/0.646 |
| shift100 | tt | 0.344 0.309 0.311 0.339 | 210-216 | 0.394-0.438 | 77/100 | 32/30 | 109 | 1.125/0.719 |
| shift100 | ss | 0.335 0.285 0.283 0.328 | 195-202 | 0.269-0.313 | 81/109 | 33/31 | 103 | 0.992/0.588 |
| shift200 | tt | 0.336 0.306 0.304 0.330 | 209-214 | 0.381-0.420 | 59/76 | 32/30 | 213 | 1.102/0.733 |
| shift200 | ss | 0.324 0.280 0.269 0.317 | 193-200 | 0.256-0.294 | 61/84 | 34/31 | 200 | 0.966/0.616 |
| shift300 | tt | 0.318 0.295 0.295 0.314 | 206-209 | 0.343-0.374 | 53/69 | 31/30 | 312 | 1.044/0.639 |
| shift300 | ss | 0.300 0.260 0.256 0.295 | 186-193 | 0.217-0.247 | 56/78 | 32/31 | 289 | 0.905/0.537 |
| shift200_bleed | tt | 0.487 0.418 0.414 0.310 | 208-214 | 0.375-0.420 | 69/67 | 36/33 | 241 | 1.102/0.734 |
| shift200_bleed | ss | 0.449 0.360 0.345 0.294 | 192-200 | 0.251-0.294 | 70/73 | 37/33 | 227 | 0.966/0.617 |
| ideal | tt | 0.334 0.304 0.305 0.330 | 209-214 | 0.379-0.417 | 33/47 | 32/30 | 0 | 1.098/0.702 |
| ideal | ss | 0.328 0.282 0.274 0.321 | 194-201 | 0.261-0.301 | 33/50 | 33/31 | 0 | 0.976/0.607 |
| ideal_pin_swing | tt | 0.333 0.305 0.287 0.327 | 209-214 | 0.381-0.418 | 33/47 | 33/29 | 0 | 1.099/0.793 |
| ideal_pin_swing | ss | 0.326 0.285 0.242 0.313 | 195-201 | 0.266-0.304 | 32/50 | 36/29 | 0 | 0.977/0.693 |

The rows are these drives:

- pin8 and pin24 drive the lower pair at the pin level, 8 um and 24 um wide. With no shift the
  off device conducts. The state A = B = 1 swings 0.218 V at ss, and the states with B low swing
  up to 0.36 V (0.41 V with 24 um), above the 0.35 V bound at both corners.
- follower is an NMOS source follower (4 um, about 50 uA a side from VBN). It shifts the gate by
  about 0.6 V at ss, which leaves the tail node at 0.02 V. The tail then carries 24 to 33 uA and
  the output swings 0.03 V.
- shift_pmos is the shift stage with PMOS loads on VBP in place of rppd, with the drop that puts
  their sources about 0.15 V below VDD. It carried 182 uA at ss, not the 90 uA of review item
  R4, because the bias cell's VBP sits near 0.17 V there and gives the loads 0.76 V of gate drive.
  It fails for another reason: the PMOS loads swing the lower gate by 0.56 V, the low level
  starves both tails (164 to 177 uA), and the output swings 0.21 to 0.25 V.
- rc_shift is the resistive shift with a feed-forward capacitor of review item R3: 10 kohm of
  rppd a side, 250 fF across it and a 10 uA sink. The capacitor is ideal here. Even so, the
  state A = B = 1 swings 0.243 V at ss. A drawn cmim of that size costs about 170 um2 a side, and
  the sink's standing current through the driver's load moves the pin level with fanout. Neither
  cost is simulated here.
- shift100, shift200 and shift300 are the rppd shift stage at 100, 200 and 300 uA, with the load
  resistors scaled to keep the stage's swing. shift200_bleed adds a 2 um bleed on VBN at P.
- ideal scales the pin pair about VDD by 1.3 and moves it down by 0.1 V, with no delay and no
  load, which is what shift200 aims at. It bounds what any shift stage can reach with this core.
  ideal_pin_swing does the same at the pin's own 0.3 V swing.

## Choice

We chose shift200. It is the only row that keeps every state's swing inside 0.25 to 0.35 V and
the tail inside 180 to 220 uA at both corners on the schematic while drawing one unit tail of
extra current. The tail node stays at or above 0.256 V at ss, the 0.25 V knee of the plan's
budget. In the state A = B = 1 at ss the shift (0.114 V) plus the lower pair's gate to source
voltage (0.966 V less the 0.256 V tail node) comes to 0.824 V, inside the budget's 0.83 V.
shift300 is faster but leaves 0.256 V of swing and a 186 uA tail at ss. shift100 is slower still
than shift200. The bleed of shift200_bleed slows the falling arc and pushes the swing to 0.49 V.

The cost against a cell whose lower pair runs at the pin level is:

- Current: a second unit tail, 200 uA at ss (213 uA at tt). The cell draws 400 uA, twice a
  `cml_buf`.
- Area: the shift stage's tail, the two halves of its pair and the three rppd fill the tail band
  from x = 7.7 um to 23.3 um, 15.6 um of the cell's 24.0 um. The cell is 282.2 um2, against
  101.6 um2 for `cml_buf`.
- Delay: on the rising lower arc at ss, shift200 takes 84 ps against 50 ps for the ideal shift,
  so the shift stage costs 34 ps.

## Extracted

The sign-off run at commit 19c212d simulated `benches/and2.sp` on the netlist of `signoff
extract` at tt and ss. The bench is the study's, with the drawn cell in place of the core, and
`wucml.char.arcs` names the worst edge and side state of each pair level.

| figure | tt | ss | limit |
|---|---|---|---|
| swing, states 00/01/11/10 (V) | 0.340 0.302 0.302 0.329 | 0.328 0.278 0.268 0.314 | 0.25 to 0.35 |
| tail (uA) | 208.6 to 214.4 | 192.9 to 200.3 | 180 to 220 |
| tail against the driven `cml_buf` (%) | 0.22 to 2.06 | 0.37 to 3.26 | at most 5 |
| upper arc, worst: A to Y rising, B high (ps) | 38.1 | 40.9 | at most 50 |
| lower arc, worst: B to Y rising, A high (ps) | 90.2 | 100.5 | at most 60 |

The lower arc's falling edge took 69.2 ps at tt and 73.6 ps at ss. The upper arc's falling edge
took 35.1 and 36.7 ps.

The bench and the study were checked against each other on the schematic at ss, with
`signoff sim signoff/wucml.toml and2 --corner ss --schematic` at commit 19c212d, which runs the
cell's CDL in place of the study's core. The bench gave swings of 0.269 to 0.326 V, lower arcs of
61.2 and 83.8 ps and upper arcs of 33.7 and 30.7 ps, as the shift200 row does to the last digit
it prints. The bench reads the tail current through a replica of the unit tail held at the
cell's tail node, and that replica read 192.95 to 200.22 uA, where the study's zero-volt source in
series with the core's tail read 193 to 200 uA.

## What is not met

No drive in the table meets the lower arc's 60 ps at ss with the swing in bounds, and
`and2_delay_lower` stays pending. The rising edge sets it. When B rises, the tail current moves
from the lower pair's B_N device, which feeds Y directly, to the B device, which must first pull
the node P down from where it floated while B was low, about a threshold below the high gate of the
upper pair, before the upper pair can take the current. Even with an ideal shift the core takes 50
ps at ss on the schematic. The closest rows were pin8 (63 ps, with 0.218 V of swing) and rc_shift
(59 ps, with an ideal 250 fF capacitor a side and 0.243 V of swing). The drawn cell takes 100.5 ps
extracted, 16.7 ps above its schematic (83.8 ps in the schematic run above). We did not split that
difference by net. The capacitor lines of the cell's `signoff extract` netlist at commit 19c212d
add up to 5.7 fF on T, 5.9 fF on Y, 4.2 fF on BS, 4.2 fF on P, 3.9 fF on BS_N and 2.1 fF on Y_N. An
earlier drawing at commit 093c78f, with the B_N half of the lower pair at the far right of the
cell, had 8.2 fF on Y and 9.3 fF on T and took 99.4 ps.

`cml_demo1` passes its chain through the AND2, enabled by the pins EN and EN_N. Its 13 stages
average 39.7 ps at ss in the same sign-off run, against the `demo1_stage_delay` bound of 40 ps.
Y is the slower wire of the AND2's output pair. It carries the lower pair's B_N drains besides
3.8 fF more wiring than Y_N, and in `cml_demo1` the pair's true wire lags by 8.4 ps at ss
(`doc/demo.md`).
