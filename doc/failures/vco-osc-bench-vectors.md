# osc: the bench lost its tables between transients

What failed: benches/osc.sp stopped with "vector nmax is not available", "&vh: no such variable" and
then "indexing a scalar (fb)".
Cause: ngspice keeps a vector made after an analysis in that analysis's plot, and the next transient
makes a new current plot, so the schedule and results made after the first transient vanished. Vectors
made before any analysis live in the 'const' plot and survive. And vector names are case-insensitive:
a scalar fb replaced the vector fB.
Fix: every vector the bench carries across transients is made before the first one (the block at the
top of the control section); the scalars were renamed (fsa, fsb, tsA, tsB).
