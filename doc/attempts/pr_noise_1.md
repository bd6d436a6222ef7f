# pr_noise, attempt 1 of 3: bulk units twice the capacitance

A record of the row pr_noise (junction shot noise of the pseudo-resistors, 1 to 250 Hz, at most
60 uVrms), one of three attempts; doc/notes.md ("mibd_ota: pfet_01v8 pseudo-resistors put the
noise over its row at ff_hot") has all three and the cause.

A junction noise current i_n at a well reaches a unit's input as i_n / (w C_B), at a gate as
i_n / (w C_G), whatever the node's total capacitance: larger unit capacitors divide it down. The
circuit before the attempts (commit cd9c0d7, pfet_01v8 pseudo-resistors, pair as drawn): C_G
0.30 pF, C_B 0.15 pF; noise at ff_hot 162.9 uVrms, vn_pr 118.7 (wells 90.3, gates 77.0).

Run: noise and qfg at ff_hot (70 C, 1.98 V), schematic core (`--schematic -D view=schematic`), on
that circuit with the change below.

## Result

- vn_pr 97.5 uVrms (wells 60.0, gates 76.8); vn 145.3 uVrms.
- f_gate 0.156 Hz, f_bulk 2.04 Hz; atten_db 56.9 at tt (ac, before the ladder was rescaled).
- Not adopted: vn_pr over the row; the gates' share is untouched.

## The change (not kept as such)

```diff
-XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
+XCB1P WP I1P sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
```
(and the same on the other seven bulk units, XCB2P to XCB4N)
