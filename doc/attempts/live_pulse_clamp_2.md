# Live-rail pulses, attempt 2: a replica string feeding the cut

The landed detector with MCUT fed from a replica string that MFB cannot pull (its own RDET, three string devices and a tail diode), so that the cut follows the rail alone.

Exploration decks on the schematic: with the mirror at 20 times the replica current the pair never let go (184 mA at 3.6 V after a DC overvoltage at ff_hot). At 1.5 times it let go, but the replica charges as slowly as the level path, so the unpowered HBM rail reached 6.39 V at 50 ns at ss_hot and the function bench failed two steps at ss_cold. The standby current nearly doubled, to 0.169 uA at tt.
