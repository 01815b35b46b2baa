# Level path, attempt 3: narrower string devices

Attempt 1 with 0.3 um wide string devices and a shorter RTAIL, which raises the string current at the trigger and cuts the gate capacitance of each string node.

Exploration decks on the schematic: the step to the trigger plus 0.3 V takes 101 ns at ss_cold, the best of the three attempts, against 20 ns. The leakage at 3.3 V, 27 C, typical corner rises to 226 nA, over the locked 200 nA, because a string that loses about 1 V per e-fold of current carries 0.4 of its trigger current at 3.3 V.
