# Drawn front end

The cell `frontend` (chopper, amplifier, feedback string, gain switches, the gain-51 output
capacitor, the bias filters and the return-level network) is drawn by `layout/frontend.py` from
IHP's PCells (library SG13_dev: nmos, pmos, rppd, rhigh, cmim). Every wire is drawn by the script
itself. `make layout` writes `build/layout/frontend.gds`, which is never committed, and
`klayout -zz -r layout/snapshot.py` renews the picture `doc/frontend_layout.png`.

![front-end layout](../frontend_layout.png)

## Floorplan

| Block | Place | Contents |
|---|---|---|
| chopper row | lower left | select and gain logic on VQ, chop drivers in the two reservoir wells, source select, chop and bias switches |
| gain switches | right of the chopper row | g51 and g13 transmission gates with their PMOS in a well on VCM, then the gain-51 capacitor's switch scl and keeper kcl |
| feedback string | over the chopper row and the gain switches | 63 rppd units of 6 x 2 um in three serpentine rows, a dummy at each row end |
| rres | left edge, over the string | bends standing upright, ends at the bottom |
| side bank | over the string, right of rres | csrc (bottom plate on VCM through its own Metal4 line to the VCM riser), cvcm and cinn, then the reservoir caps, then cl1 and cl2 |
| amplifier | lower right | rows from the tail (bottom) to the gate capacitors of the bias diodes (top), see below |
| top bank | top | cl51a and cl51b, over them cc1, cc2 and ccx |
| bias column | top right | cft, cbf2 and cbf |
| rbf, rbf2, rft | along the bottom edge | turned so that all six ends face the right edge |

The amplifier is built in rows around a vertical axis.

| Row | Devices |
|---|---|
| tail | tail, 72 fingers, gate strap underneath |
| pair | m1 and m2 in one row of 100 fingers and two dummies, the tunnelling return ret on its right |
| side row | sinks of pb1 and pb2 on the left, the mirror on the axis, then mo, rso, rz, the sink of pbo, srt and mbias |
| folding | mcg1 and mcg2, 100 fingers each, each in a well on its source |
| cascodes | mpc1 and mpc2, each in a well on its source, with rpb2 on the left and rrt on the right |
| supply well | the bias diodes (pb1, the pr2 diode, pbo, prt with pcr) and the output load mpl |
| current sources | mp1 and mp2 shared over four rows of 36 fingers |
| gate capacitors | db1, db2, dbo and drt in five rows of 25 um fingers, a well tie over every row |

The NMOS tops of the chopper row are aligned under a channel of Metal4 control tracks and the PMOS
bottoms over it, so every gate strap faces the channel. Source and drain buses run on Metal2 across
the devices, joins between rows on Metal3, and long runs on Metal4. Each capacitor's bottom plate
has a hole at its centre, where a Metal5 island under a TopVia1 takes the top plate down to
Metal4, so the banks are wired from underneath. The nets of rbf, rbf2 and rft rise in Metal3 lanes
along the right edge to the amplifier and to the bias column.

rpb2 (110 um) and rrt (154 um) are drawn as 11 and 14 straight segments in series, joined on Metal1
at alternate ends. LVS adds the lengths of resistors in series. Each joint adds two end resistances,
which puts both resistors about 2.5 % above their schematic value and pb2 5 mV lower at typical.

Top plates of neighbouring capacitors couple a few fF across the 2 um gap between them. The bias
column is therefore 10 um from the top bank, and csrc 10 um from the reservoir caps above it (see
layout-bias-cap-coupling.md).

## Matching

- The input pair (m1, m2) is one row of 100 fingers in common-centroid order, with a shorted dummy
  at each end.
- The mirror (mn1, mn2) is common-centroid, and the current sources (mp1, mp2) share four rows,
  every second row the mirror image of the one below.
- The string is made of equal 6 x 2 um units with a shorted dummy at both ends of every row. The
  dummies are tied to VSS.
- Every MIM capacitor is drawn as 2 x 2 equal units.
- The chop and bias transmission gates are drawn alike, side by side, with amp_p on the inner
  stripes of both.

## Checks

| Check | Command |
|---|---|
| DRC, LVS and extraction while you work | `signoff run signoff/frontend.toml --only drc,lvs,pex` |
| extracted netlist | `signoff extract signoff/frontend.toml frontend` |
| settling on the extracted layout | `signoff sim signoff/frontend.toml fe_step --corner typical,slow,fast -j 3` |
| everything, with the layout fault | `signoff run signoff/frontend.toml` |

Run `make layout` first, because the sign-off reads the GDS and builds nothing. The script checks
its own work before it writes the GDS. A finger count that differs from the table, a finger width
that is no multiple of 10 nm, a resistor that does not split into equal segments, or two nets whose
drawn metal touches stops it with a message.

The layout fault `string_tap_off` (`tests/faults/string_tap_off.patch`) swaps the first two counts
of the string table, so tap51 sits two units above VCM. LVS must catch it.

## Results

All figures come from `signoff run signoff/frontend.toml` on commit 4f09569, the extracted ones
with capacitance only.

| Item | Result |
|---|---|
| DRC, the kit's deck and its maximal deck | no violation |
| LVS | 168 devices and 12 ports match |
| area | 219,672 um2, of which 88,928 um2 is MIM |
| wiring capacitance | 6,914 fF |
| fe_settle_drawn, extracted layout, typical | 779 ns (limit 900 ns) |
| fe_settle_drawn, extracted layout, slow | 802 ns |
| fe_settle_drawn, extracted layout, fast | 642 ns |
| layout fault string_tap_off | caught by LVS (xrl1 and xrl2 differ in length) |

The schematic without wire loads gave 599 ns at typical and 674 ns at fast on the same bench, and
its operating point failed at slow (`signoff sim signoff/frontend.toml fe_step --schematic` on commit
b43e681, see layout-schematic-operating-point.md). The drawn front end is 180 ns slower at
typical. Most of that is in the extracted devices themselves (see layout-wiring-capacitance.md).

## Resizing

Every size and count sits in the tables at the top of the script: MOS (kind, W, L and the fingers
drawn), SOURCE_ROWS, GATE_ROWS, STRING, RESISTORS, SEGMENTS, MIMS and the three banks. A resize is a
change of those numbers. LVS compares W and L only, so the number of fingers drawn may differ from
the schematic's ng (the gate capacitors have fewer, wider fingers). The gain switches follow the
chopper row, and the amplifier follows the gain switches, the string and the side bank. Inside the
amplifier the side devices, ties, wells and gate capacitor rows follow the rows they belong to. The
Metal3 links between the amplifier's rows sit at fixed offsets from its axis, so a row narrowed past
them needs new offsets. After a resize, run `make layout`, then DRC and LVS. A short reported by the script, or a DRC error,
names the place where blocks now meet.

## Open items

- The models configuration still runs the front end's rows on its schematic, which has no wire
  loads now, and fe_step's operating point fails there at the slow corner. The configuration must
  take the front end's layout.
- CI builds no GDS. `.ci/run` runs `signoff run` on `signoff/frontend.toml` without `make layout`,
  so that run fails for lack of `build/layout/frontend.gds`.
- The amplifier's supply well (193 x 197 um) carries Metal4 only for the output riser and the rraw
  run. Drawing MIM caps over it would save up to a sixth of the area.
- fe_loop, offset and whole have not been run on the extracted layout, so the phase margins and the
  residual offset of the drawn front end are unknown.
- Antenna rules are not run by the sign-off.
