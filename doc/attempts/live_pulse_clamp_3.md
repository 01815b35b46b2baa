# Live-rail pulses, attempt 3: a diode under the pair

The landed detector with a diode-connected sg13_hv NMOS under MFB and MFBB, so that the pair needs about 1.2 V on GATE to hold.

Exploration decks on the schematic: the pair let go after every DC overvoltage at ff_hot, but on the live rail it relaxed instead of regulating, and the 1 kV pulse on the live 3.6 V rail left 6.3 to 6.5 V at 50 ns at ss_cold and ss_hot.
