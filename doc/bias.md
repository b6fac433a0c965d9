# Bias cell

`cml_bias` turns a 50 uA reference current into the two bias voltages of every CML cell: VBN for
the tail gates and VBP for the PMOS triode loads. It is a row cell on `wucml_site`, 70 sites
(33.60 um) wide, and VBN and VBP leave on the template's own Metal3 tracks, so a row picks them
up by abutment. IREF is a Metal2 pin at track 36 (x = 17.52 um).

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
- The replica is the on half of `cml_buf`: its load (4 um / 0.13 um PMOS on VBP), its pair
  device with the gate on VDD, its series device and its unit tail. Its drain node R sits one
  swing below VDD.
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
(eight buffers fed by `cml_bias`, on the CDL) with the cells of commit 2466982. Those decks are studies, not
sign-off benches.

## Swing target

The target is a ratio of VDD. Two rppd segments of 2.4 um over three of 4.8 um (all 0.5 um wide)
divide VDD, and TGT sits 0.312 V below VDD at tt and 0.279 V below at ss on the schematic. A
ratio of like resistors does not move with the rppd spread, so the target follows VDD alone. We
chose it over IREF times rppd, which rises about 12% at ss, because the ratio also lowers the
swing where the headroom is least (1.08 V, 125 C). The divider draws about 110 uA at tt (1.2 V
over 10.7 kohm by the sheet resistance).

The replica reads 0.314 V at tt and 0.298 V at ss (table below). At ss that is 19 mV above the
schematic's target, and we read it as the amplifier's offset: VBP sits near 0.17 V there, so the
output's sink device works near its knee, and the loop gain falls to 14. Both corners keep at least 16 mV to the limits of
`bias_swing` (0.27 to 0.33 V).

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
operating point and a capacitor injects the test signal). The run below was made at commit
e915511 with the netlists that sign-off extracts for it.

| corner | cells | crossover (MHz) | phase margin (deg) | DC loop gain | replica gain | input gm (mS) | hand crossover (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 199 | 66 | 45 | 3.00 | 0.197 | 159 |
| tt | 64 | 66 | 82 | 45 | 3.00 | 0.197 | 46 |
| ss | 1 | 96 | 80 | 14 | 2.00 | 0.138 | 74 |
| ss | 64 | 33 | 89 | 14 | 2.00 | 0.138 | 22 |

The hand crossover is gm times the replica gain over 2 pi C. C is the decap plus two loads a
cell, each the gate area times Cox from the kit's oxide thickness (2.24 nm NMOS, 1.97 nm PMOS)
with both overlaps, and no wiring. It reads 20% to 33% below the simulated crossover, so the hand
capacitance is too large by that much. We expect the cause to be the inversion capacitance of a
2 nm oxide, which is below Cox, but we did not measure it apart. The comparison is close enough
to catch a factor of 2 in the load or in gm.

## Most cells fed

One `cml_bias` feeds at most 64 unit cells, a unit being two loads on VBP and one tail on VBN as
in `cml_buf`. The limit is set by settling, not by stability. Each unit adds about 23 fF on VBP
and, by gate area, about 130 fF of tail gate on VBN, which is driven through the filter. With 64
units a 10% step of IREF settles to 2% in 94 ns at tt and 119 ns at ss, with no overshoot. The
loop's crossover at 64 units (33 to 66 MHz) is a time constant of 2 to 5 ns, so the filter and
the tail gates on VBN set the time, not the loop. The project's row `bias_settle` bounds this at 200 ns, and a block with more units
takes a second `cml_bias`.

## Start-up

The bench starts with VDD, IREF and every node at zero, with no initial conditions. VDD ramps up
over 20 ns and IREF follows from 25 ns. The static figures are read at 390 ns and the step comes
at 400 ns, so the bench's tail and swing figures hold only if the start-up has settled by then.
The reference is a plain mirror fed by IREF, so it cannot rest at
zero current while IREF flows. If VBP starts high, the replica load is off, R falls, and the
amplifier pulls VBP down, so the loop has no second resting state that we could find by reasoning.
We did not search for one by simulation beyond the bench's start from zero.

## Measured figures

From `signoff run signoff/wucml.toml` on the netlists of `signoff extract`, with the benches
`benches/bias.sp` (run at commit e915511) and `benches/buf.sp` (run at commit 7eaa705, where the
buffer is driven through two `cml_buf` and drives one that drives another). Two values in a cell
are the two cases that the bench prints, and the row judges both.

| figure | row | tt | ss | limit |
|---|---|---|---|---|
| unit tail, drain 0.25 V / 0.37 V (uA) | `bias_tail` | 195.7 / 208.5 | 192.8 / 206.9 | 180 to 220 |
| replica swing (V) | `bias_swing` | 0.314 | 0.298 | 0.27 to 0.33 |
| VBP overshoot, 1 / 64 units (%) | `bias_overshoot` | 0 / 0 | 0 / 0 | at most 20 |
| VBP settling, 1 / 64 units (ns) | `bias_settle` | 6.3 / 93.8 | 8.9 / 119.0 | at most 200 |
| buffer swing, Y / Y_N (V) | `buf_swing` | 0.307 / 0.307 | 0.277 / 0.277 | 0.25 to 0.35 |
| buffer tail, A low / high (uA) | `buf_tail` | 208.8 / 208.9 | 192.9 / 192.9 | 180 to 220 |
| buffer delay, fall / rise (ps) | `buf_delay` | 31.6 / 31.7 | 33.6 / 33.7 | at most 40 |
| buffer tail against a three-device tail (%) | `buf_tail_match` | 0.18 | 0.05 | at most 5 |

The buffer bench starts from the DC operating point with A low, so its rising edge leaves a
settled state, and holds A high for 1 ns before the falling edge. Holding it for 2 ns moved the
falling delay by 0.02 ps at tt and 0.01 ps at ss (`signoff sim signoff/wucml.toml buf --at
hold=2n` at commit 7eaa705).

The supply current of `cml_bias` is 429 uA at tt and 389 uA at ss, IREF included (the loop run
above, at the operating point).

## Limits of what was checked

- The three-device tail is a bare unit tail with its drain at VDD - 0.83 V, the plan's ss budget
  for shift plus lower-pair VGS. `buf_tail_match` compares the buffer with it. The real
  comparison waits for `cml_and2` and its `and2_tail` row.
- The buffer's tail runs 4.4% above 200 uA at tt (208.8 uA), because its drain sits at 0.374 V
  there while the reference drain sits at 0.286 V.
- Mismatch was not simulated. The amplifier's input pair is 4 um by 0.5 um, and Monte Carlo on
  the bias cell is planned for the next release.
