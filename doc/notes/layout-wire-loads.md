# Wire loads in a drawn block

LVS of the drawn front end fails with "the schematic holds ideal elements, which can't be drawn",
naming the 17 cparasitic instances of the front end's schematics (4 in the chopper, 9 in the
amplifier, 4 in the frontend cell). The sign-off treats a cparasitic instance as an ideal capacitor,
and an ideal element can't be drawn, so no layout can match a schematic that holds one.

The estimated wire loads stand in for the wiring until a block is drawn. Once it is drawn, the
extraction gives the real wiring, so the block's schematics must drop their cparasitic lines, and the
models configuration must take the block's layout, so that its benches keep simulating wiring. The
same layout matches the schematics once the cparasitic lines are removed (152 devices and 12 ports,
checked on copies under `build/`).

Until both changes are made, `signoff run signoff/frontend.toml` fails its LVS check, and
`signoff extract` refuses to write `build/extracted/frontend.spice`. The extraction used by the
benches (`signoff sim`) is written anyway, because it needs only the ports.
