# OTA bias with a zero-current state

To make the PMOS source bias follow VDD more closely, its NMOS leg was cascoded from ncas. The OTA then settled with every current near zero, because ncas comes from a PMOS fed by pbias, and pbias needs the cascoded leg, so the bias formed a loop with a second stable state. The cascode was removed. pbias is now tied to VDD by a 2 pF capacitor instead, and every OTA bias again comes straight from IBIAS.

A second try, with the NMOS mirrors moved to weak inversion, shifted the copy ratios so far that the cascode branch fell to 0.7 uA and the phase margin to 59 degrees. It was undone as well.
