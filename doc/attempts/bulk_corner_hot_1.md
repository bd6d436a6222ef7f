# bulk_corner_hot, attempt 1 of 3: bulk units twice the area

A record of the row bulk_corner_hot (highest high-pass corner of the ten bulk networks at 70 C,
at most 0.4 Hz, design review R6), one of three attempts.

The corner is G_w / (2 pi C_w): C_w, the well's capacitance, is mostly its four C_B units; G_w
is the conductance of its four bulk chains, which carry the well's leakage (the pair's p+
junctions and the well's diode) and so conduct at least I_leak / (2 n UT) (two junctions in
series, each forward biased by it). Doubling C_B should halve the corner.

Run: qfg at ff_hot, 70 C (`signoff sim signoff/habgmc.toml qfg --corner ff_hot --at temp=70
--schematic -D view=schematic`), schematic core, in a scratch copy of commit 92d3cbd with the
change below. The circuit as it stands, same run: f_bulk 2.245 Hz, f_gate 0.148 Hz.

## Result

- f_bulk 1.168 Hz (0.52 of the circuit's); f_gate 0.148 Hz, unchanged.
- Well margin and weight at 70 C met (289.6 mV, eta 0.9957).
- Not run: ac (the larger units load the summing-node bridge, R3: attenuation falls, and every
  ladder capacitor would be re-sized), noise.
- Not adopted: the row is not met, and the units cost attenuation and area.

## The change (not applied to the design)

```diff
-XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
+XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
```
(and the same on the other seven bulk units, XCB2P to XCB4N)
