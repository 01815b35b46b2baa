# Live-rail pulses, attempt 1: string from VDD

The detector of level path attempt 1 (a string from VDD with rhigh RSER and RTAIL at its foot and a sense pair on TAP), run on the release bench over pulses of 230 to 500 V through 1.5 kohm on a rail held at 3.6 V through 10 ohm.

Exploration decks on the schematic: pulses of 230 to 300 V never fire the clamp, and 350 to 500 V fire it after 65 to 106 ns, so the rail stands above 5.0 V at 50 ns. After a pulse the charge left on the string nodes holds TAP up, and the clamp pulls the rail to 1.5 to 2.7 V for up to 270 ns.
