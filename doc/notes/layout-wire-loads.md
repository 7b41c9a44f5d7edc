# Wire loads in a drawn block

A drawn block gets its wiring from the extraction, so its schematics must hold no estimated wire
loads. The sign-off treats a cparasitic instance as an ideal capacitor, and LVS refuses a schematic
that holds one with "the schematic holds ideal elements, which can't be drawn".

The 17 cparasitic instances of the front end (4 in the chopper, 9 in the amplifier and 4 in the
frontend cell) have been removed. LVS of the drawn front end now matches 168 devices and 12 ports,
and `signoff extract` writes `build/extracted/frontend.spice`.

The models configuration still simulates the front end's schematic, which now carries no wiring at
all. It must take the block's layout, so that its benches keep simulating wiring. Until then its
front-end rows leave the wiring out, and fe_step's operating point fails there at the slow corner
(see layout-schematic-operating-point.md).
