# vco: ring nodes shorted to the band bits by a name clash

What failed: the first ring would not oscillate (a transient from the operating point stayed at
0.36 V on every node), and with an initial kick it swung only 0.24 to 0.50 V.
Cause: the ring's internal nodes were named a1..a3 and b1..b3; SPICE names are case-insensitive, so
b1, b2, b3 were the ports B1, B2, B3, and one side of the ring was tied to the band-bit sources.
Fix: ring nodes are ra1..ra3 and rb1..rb3; no internal node of a block may share a port's name.
