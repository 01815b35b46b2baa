# Level path, attempt 2: string nodes bootstrapped to VDD

Attempt 1 with a MIM capacitor from VDD to each string node, each sized to the node's share of the rail at 3.6 V, so that the string nodes follow a rail step instead of charging from the string current.

Exploration decks on the schematic: the step to the trigger plus 0.3 V takes 202 to 218 ns to reach 10 mA at ss_cold, against 20 ns. TAP sits on about 0.8 Mohm of rhigh with the body capacitance of RSER and RTAIL, which the capacitors do not bypass.
