# bulk_corner_hot, attempt 3 of 3: attempts 1 and 2 together

A record of the row bulk_corner_hot (at most 0.4 Hz at 70 C, design review R6), one of three
attempts: bulk units twice the area and three pseudo-resistors in series per bulk input.

Run: qfg at ff_hot, 70 C, schematic core, in a scratch copy of commit 92d3cbd with both changes
(attempt 1's units, attempt 2's chains and its qfnodes list). The circuit as it stands, same run:
f_bulk 2.245 Hz, well margin 289 mV.

## Result

- f_bulk 0.816 Hz (0.36 of the circuit's); f_gate 0.148 Hz; well margin 233 mV at 70 C (the third
  device's drop), eta 0.9906.
- Not adopted: the row is not met, with units that cost attenuation (R3) and 16 more wells per
  OTA.

## What would meet it

The corner must fall by 5.6 from the circuit's: with the chains forward biased by the well's
leakage, only less leakage into each well (less p+ sidewall and well area on the pair, or a pair
outside floating wells) or a well capacitance five times larger would do it; the second costs the
attenuation row through the summing-node bridge. The plan's 0.4 Hz was set for the lvt design's
leakage (design review R19).
