# Drawn front end

The cell `frontend` (chopper, amplifier, feedback string, gain switches and VCM decoupling) is drawn
by `layout/frontend.py` from IHP's PCells (library SG13_dev: nmos, pmos, rppd, rhigh, cmim). Every
wire is drawn by the script itself. `make layout` writes `build/layout/frontend.gds`, which is never
committed, and `klayout -zz -r layout/snapshot.py` renews the picture `doc/frontend_layout.png`.

![front-end layout](../frontend_layout.png)

## Floorplan

| Block | Place | Contents |
|---|---|---|
| chopper row | lower left | select and gain logic on VQ, chop drivers in the two reservoir wells, source select, balance, chop and bias switches |
| gain switches | right of the chopper row | g51 and g13 transmission gates, PMOS in a well on VCM |
| feedback string | over the chopper row | 63 rppd units in three serpentine rows, a dummy at each row end |
| amplifier | lower right | rows from the tail (bottom) to the gate capacitors of the bias diodes (top) |
| rbf, rbf2 | along the bottom edge | turned so that all four ends face the right edge |
| rres | over the string | bends standing upright, ends at the bottom |
| MIM bank | top | eleven capacitors, each 2 x 2 units |

In the chopper row the NMOS tops are aligned under a channel of Metal4 control tracks and the PMOS
bottoms over it, so every gate strap faces the channel. Source and drain buses run on Metal2 across
the devices, joins between rows on Metal3, and long runs on Metal4. Each capacitor's bottom plate
has a hole at its centre, where a Metal5 island under a TopVia1 takes the top plate down to Metal4,
so the bank is wired from underneath.

Matching is drawn as follows:

- The input pair (m1, m2) is one row of 52 fingers in common-centroid order, with a shorted dummy at
  each end.
- The mirror (mn1, mn2) is common-centroid, and the current sources (mp1, mp2) are split over two
  rows, the second the mirror image of the first.
- The string is made of equal 4 x 2 um units with a shorted dummy at both ends of every row. The
  dummies are tied to VSS.
- The chop and bias transmission gates are drawn alike, side by side, with amp_p on the inner
  stripes of both.

## Checks

| Check | Command |
|---|---|
| DRC, the kit's KLayout deck | `signoff run signoff/frontend.toml --only drc` |
| LVS | `signoff run signoff/frontend.toml --only lvs` |
| extracted netlist | `signoff extract signoff/frontend.toml frontend` |
| settling on the extracted layout | `signoff sim signoff/frontend.toml fe_step --corner typical` |

The script checks its own work before it writes the GDS: a finger count that differs from the table,
a finger width that is no multiple of 10 nm, or two nets whose drawn metal touches stops it with a
message.

## Results

All figures below come from the layout of commit 8431d47, the extracted ones with capacitance only. fe_step ran on commit 0856e5e, whose drawn geometry is the same.

| Item | Result | Run |
|---|---|---|
| DRC | no violation | `signoff run signoff/frontend.toml --only drc` |
| LVS against the committed schematics | fails, see "Wire loads in a drawn block" | `signoff run signoff/frontend.toml --only lvs` |
| LVS against the schematics without their cparasitic lines | 152 devices and 12 ports match | the same check on copies under `build/`, not committed |
| area | 93,021 um2 | LVS |
| wiring capacitance | 3,079 fF | extraction |
| fe_settle_drawn, typical | 656 ns (limit 900 ns), extracted layout | `signoff sim signoff/frontend.toml fe_step --corner typical` |

The schematic gave 561 ns at typical on the same bench, so the drawn wiring costs about 95 ns.
fe_step has not been run on the extracted layout at the slow and fast corners, and fe_loop, offset and
whole have not been run on it at all, because they belong to the models configuration once the front
end gets its layout key there.

## Resizing

Every size and count sits in the tables at the top of the script: MOS (kind, W, L and the fingers
drawn), STRING, RESISTORS and MIMS. A resize is a change of those numbers. LVS compares W and L only,
so the number of fingers drawn may differ from the schematic's ng (the gate capacitors db1, db2 and dbo
have fewer, wider fingers). The gain switches follow the chopper row and the amplifier follows the
gain switches, and inside the amplifier the side devices, ties, wells and exits follow the rows they
belong to. A trial resize (pair 32 + 32 fingers, tail 70, current sources 48 + 48, mirror 6 + 6, g51
30) came out without DRC errors and matched an equally edited copy of the schematics. After a resize,
run `make layout`, then DRC and LVS. A short reported by the script, or a DRC error, names the place
where blocks now meet.

## Open items

- The committed schematics must lose their wire loads before LVS can pass (see "Wire loads in a
  drawn block").
- CI builds no GDS: `.ci/run` runs `signoff run` on `signoff/frontend.toml` without `make layout`, so
  that run fails for lack of `build/layout/frontend.gds`.
- The bank sits beside the devices. Drawing it over the amplifier's PMOS rows and gate capacitors,
  which use no metal above Metal3 there, would save roughly a fifth of the area.
- Antenna rules are not run by the sign-off.
