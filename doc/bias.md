# Bias cell

`cml_bias` turns a 50 uA reference current into the two bias voltages of every CML cell: VBN for
the tail gates and VBP for the load PMOS of every output. It is a row cell on `wucml_site`, 70
sites (33.60 um) wide, and VBN and VBP leave on the template's own Metal3 tracks, so a row picks
them up by abutment. IREF is a Metal2 pin at track 36 (x = 17.52 um).

| port | direction | use |
|---|---|---|
| IREF | input | 50 uA into the cell, from VDD |
| VBN | output | tail gate bias, unit tail 200 uA |
| VBP | output | load gate bias, swing 0.30 V nominal |
| VDD, VSS | inout | rails |

## Circuit

The cell has three parts: an NMOS reference, a replica half-circuit and an amplifier that holds
the replica's drop at the swing target.

- The reference is a 4 um / 0.5 um NMOS (two 2 um fingers) whose gate is IREF. IREF reaches its
  drain through three rppd segments (about 4.1 kohm from the sheet resistance), so the drain
  sits at 0.286 V (tt) and 0.301 V (ss) on the schematic instead of at VGS. That is the tail node of a three-device cell, so the 1:4 mirror into the 16 um / 0.5 um
  unit tail is exact where the tails work, at both corners. VBN is IREF filtered by two more rppd
  segments (about 2.4 kohm) and the tail gates of the row.
- The replica is the on half of `cml_buf`: its load, its pair device with the gate on VDD, its
  series device and its unit tail. The load is a 1 um / 0.13 um PMOS on VBP with an rppd of
  0.5 um by 2.9 um beside it from VDD to R, its body on VDD, as on every output (`doc/edges.md`).
  The rppd carries most of the current, so the loop trims only the PMOS's share. R sits one swing
  below VDD.
- The amplifier is a symmetrical OTA: an NMOS pair (4 um / 0.5 um) comparing R with the target
  TGT, PMOS diode loads mirrored 1:1 to the output (4 um / 0.3 um), an NMOS mirror for the sink
  side (4 um / 0.5 um), and a 2 um / 0.5 um tail on VBN (25 uA). Its output is VBP, the only
  high-impedance node of the loop.
- A PMOS decap of 16 um / 2 um (eight fingers) on VBP sets the loop's least load.

`cml_buf` holds its own tail drain with a series NMOS whose gate is on VDD (4 um / 0.13 um). No
tail of a sensible size kept its current within 5% between 0.25 V and 0.37 V on the schematic (a
16 um / 0.5 um tail moves by 6.5% at tt and 7.3% at ss in the bias bench below), so the
buffer's tail drain is held near the three-device value instead: 0.374 V at tt and 0.250 V at ss
on the schematic.

The schematic figures on this page come from `benches/chain_tt.sp` and `benches/chain_ss.sp`
(eight buffers fed by `cml_bias`, on the CDL) with the cells of commit 2466982, before the new
load and the raised target, and were not read again with them. Those decks are studies, not
sign-off benches.

## Swing target

The target is a ratio of VDD. Two rppd segments of 2.55 um over three of 4.8 um (all 0.5 um wide)
divide VDD. A ratio of like resistors does not move with the rppd spread, so the target follows
VDD alone. We chose it over IREF times rppd, which rises about 12% at ss, because the ratio also
lowers the swing where the headroom is least (1.08 V, 125 C). The divider draws about 110 uA at
tt (1.2 V over about 10.9 kohm by the sheet resistance).

The upper segments were 2.4 um until commit 605d58a, which lengthened them to raise the target by
5%. The rppd loads had lowered the swing at ss enough that the AND2 kept only 3 mV above 0.25 V in
the state A = B = 1 (`doc/edges.md`). With 2.4 um segments TGT sat 0.312 V below VDD at tt and
0.279 V below at ss on the schematic. We did not read TGT on the schematic with 2.55 um.

In the sign-off run at commit 605d58a the replica reads 0.313 V at tt and 0.295 V at ss (table
below), and VBP sits at 0.563 V at tt and 0.314 V at ss before the bench's IREF step. Both corners
keep at least 16 mV to the limits of `bias_swing` (0.27 to 0.33 V). With the old replica (commit
e915511) the replica read 0.298 V at ss, 19 mV above the schematic's target of the time, and we
read that as the amplifier's offset: VBP sat near 0.17 V there, so the output's sink device worked
near its knee, and the loop gain fell to 14. VBP now sits higher at ss, but we did not read the
target or the loop gain again, so the offset with the new replica is not known.

## Loop and compensation

The loop runs from VBP through the replica load to R, through the amplifier and back to VBP. Its
dominant pole is VBP, loaded by the decap and by two loads in every cell that the bias feeds.
More cells lower the crossover and raise the phase margin, so the least load is the hard case,
and the decap sets it. The next poles are those of the amplifier's mirror nodes. With PMOS
mirrors of 4 um / 0.5 um and half this decap (commit 53be637), the study below gave 38 degrees of
margin with one cell at tt, which is why the mirrors are 0.3 um long and the decap has eight
fingers.

The open-loop gain is measured by `python -m wucml.char.loop` on the netlists of `signoff
extract`, with the replica load's gate broken from VBP (an inductor closes the loop for the
operating point and a capacitor injects the test signal). The first table was made at commit
e915511 with the netlists that sign-off extracts for it, on the old replica, whose load was a
4 um / 0.13 um PMOS alone.

| corner | cells | crossover (MHz) | phase margin (deg) | DC loop gain | replica gain | input gm (mS) | hand crossover (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 199 | 66 | 45 | 3.00 | 0.197 | 159 |
| tt | 64 | 66 | 82 | 45 | 3.00 | 0.197 | 46 |
| ss | 1 | 96 | 80 | 14 | 2.00 | 0.138 | 74 |
| ss | 64 | 33 | 89 | 14 | 2.00 | 0.138 | 22 |

The second table is of the replica of commit 605d58a, whose load is a 1 um / 0.13 um PMOS with an
rppd beside it (`doc/edges.md`), from `python -m wucml.char.loop` at commit b4a4850 on the netlists
that `make liberty` extracted there.

| corner | cells | crossover (MHz) | phase margin (deg) | DC loop gain | replica gain | input gm (mS) | hand crossover (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 14 | 106 | 3 | 0.19 | 0.208 | 11 |
| tt | 64 | 9 | 106 | 3 | 0.19 | 0.208 | 7 |
| ss | 1 | 11 | 110 | 3 | 0.23 | 0.144 | 9 |
| ss | 64 | 8 | 110 | 3 | 0.23 | 0.144 | 6 |

The loop is now far from its stability limit, but its DC gain fell from 45 (tt) and 14 (ss) to 3.
The rppd carries most of the load current and VBP moves only the narrow PMOS's share, so the
replica gain fell from 2 to 3 down to 0.2. A gain of 3 leaves a quarter of any error of the
replica's drop uncorrected, so the swing now follows the rppd's spread more than the target. At tt
and ss the replica still reads 0.313 V and 0.295 V, inside `bias_swing`, but other corners of the
rppd were not run. The crossover of 8 to 14 MHz is also why one cell now settles in 25.6 ns at tt
where it took 6.3 ns.

The hand crossover is gm times the replica gain over 2 pi C. C is the decap plus two loads a
cell, each the gate area times Cox from the kit's oxide thickness (2.24 nm NMOS, 1.97 nm PMOS)
with both overlaps, and no wiring. It reads 20% to 33% below the simulated crossover, so the hand
capacitance is too large by that much. We expect the cause to be the inversion capacitance of a
2 nm oxide, which is below Cox, but we did not measure it apart. The comparison is close enough
to catch a factor of 2 in the load or in gm.

## Most cells fed

One `cml_bias` feeds at most 64 unit cells, a unit being two loads on VBP and one tail on VBN as in
`cml_buf`. The limit is set by settling, not by stability. Each unit adds, by gate area, about
130 fF of tail gate on VBN, which is driven through the filter. On VBP each unit added about 23 fF
with the old 4 um load PMOS, and the 1 um PMOS has a quarter of that gate area. In the sign-off run
at commit 605d58a, with 64 units a 10% step of IREF settles to 2% in 100.7 ns at tt and 130.2 ns at
ss, with no overshoot (93.8 and 119.0 ns at commit e915511). With the old replica the loop's
crossover at 64 units (33 to 66 MHz) was a time constant of 2 to 5 ns, so the filter and the tail
gates on VBN set the time, not the loop. With the new replica a single unit settles in 25.6 ns at
tt and 34.1 ns at ss, where it took 6.3 and 8.9 ns, which points to a slower loop. We did not
measure the loop. The project's row `bias_settle` bounds this at 200 ns, and a block with more
units takes a second `cml_bias`.

## Start-up

The bench starts with VDD, IREF and every node at zero, with no initial conditions. VDD ramps up
over 20 ns and IREF follows from 25 ns. The static figures are read at 390 ns and the step comes
at 400 ns, so the bench's tail and swing figures hold only if the start-up has settled by then.
The reference is a plain mirror fed by IREF, so it cannot rest at
zero current while IREF flows. If VBP starts high, the replica load is off, R falls, and the
amplifier pulls VBP down, so the loop has no second resting state that we could find by reasoning.
We did not search for one by simulation beyond the bench's start from zero.

## Measured figures

From `signoff run signoff/wucml.toml` at commit 605d58a on the netlists of `signoff extract`,
with the benches `benches/bias.sp` and `benches/buf.sp` (where the buffer is driven through two
`cml_buf` and drives one that drives another). Two values in a cell are the two cases that the
bench prints, and the row judges both.

| figure | row | tt | ss | limit |
|---|---|---|---|---|
| unit tail, drain 0.25 V / 0.37 V (uA) | `bias_tail` | 195.7 / 208.5 | 192.8 / 206.9 | 180 to 220 |
| replica swing (V) | `bias_swing` | 0.313 | 0.295 | 0.27 to 0.33 |
| VBP overshoot, 1 / 64 units (%) | `bias_overshoot` | 0 / 0 | 0 / 0 | at most 20 |
| VBP settling, 1 / 64 units (ns) | `bias_settle` | 25.6 / 100.7 | 34.1 / 130.2 | at most 200 |
| buffer swing, Y / Y_N (V) | `buf_swing` | 0.309 / 0.309 | 0.280 / 0.280 | 0.25 to 0.35 |
| buffer tail, A low / high (uA) | `buf_tail` | 208.8 / 208.9 | 192.8 / 192.8 | 180 to 220 |
| buffer delay, fall / rise (ps) | `buf_delay` | 30.4 / 30.4 | 32.3 / 32.3 | at most 40 |
| buffer tail against a three-device tail (%) | `buf_tail_match` | 0.17 | 0.02 | at most 5 |

The buffer bench starts from the DC operating point with A low, so its rising edge leaves a
settled state, and holds A high for 1 ns before the falling edge. Holding it for 2 ns moved the
falling delay by 0.02 ps at tt and 0.01 ps at ss (`signoff sim signoff/wucml.toml buf --at
hold=2n` at commit 7eaa705). That check was not repeated with the new load.

The supply current of `cml_bias` was 429 uA at tt and 389 uA at ss, IREF included, in the loop run
above at commit e915511, at the operating point. It was not measured again with the new replica
and the longer divider.

## Limits of what was checked

- The three-device tail is a bare unit tail with its drain at VDD - 0.83 V, the plan's ss budget
  for shift plus lower-pair VGS. `buf_tail_match` compares the buffer with it. The real
  comparison waits for `cml_and2` and its `and2_tail` row.
- The buffer's tail runs 4.4% above 200 uA at tt (208.8 uA), because its drain sits at 0.374 V
  there while the reference drain sits at 0.286 V.
- Mismatch was not simulated. The amplifier's input pair is 4 um by 0.5 um, and Monte Carlo on
  the bias cell is planned for the next release.
