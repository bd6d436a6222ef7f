# The model of the ladder

The model is a state-space description of habgmc's leapfrog ladder in Python (numpy, scipy):
five OTA integrators whose parameters are measured at the corner, each time it runs, on the
transistors in place. It answers what the transistor benches are slow at: the THD against input
amplitude, the amplitude of 1 % THD and the dynamic range, and it explains the -3 dB frequency
by its parts. The command bench `model` (benches/model.py) runs the block bench, fits the model
and prints its figures; `make sweep CORNER=tt` runs the long THD sweep on it.

Files: model/ladder.py (the equations, the linear and the time-domain solutions), model/fit.py
(the fit to the block bench, the netlist's topology), benches/model.sp (the block bench's
circuit), benches/model.py (the command bench), tools/thd_sweep.py (the sweep), tests/test_model.py.

## The equations

State: the differential voltages V_1..V_5 of the ladder nodes (VkP - VkN) and y, the buffer's
differential output at the pins. Input: u, the preamplifier's differential source voltage. For
node k, and for the buffer:

    sum_j C_kj dV_j/dt + c_k0 du/dt + [k = 5] c_f d(b V_5 - y)/dt
                                   = F_k(e_k) - g_k V_k - D_k(V_k) + i_n,k           (1)
    e_k = sum_j w_kj V_j + w_k0 u                                                    (2)
    F_k(e) = G_k v_k tanh(p_k(e / v_k)),  p_k(x) = x + a3_k x^3 + a5_k x^5           (3)
    dy/dt = 2 pi f_b (b V_5 - y)                                                     (4)

- e_k is OTA k's loop error. Each mibd_ota sums its four unit inputs as charge on its summing
  gate and well before one input pair, so the pair sees only the weighted sum: the nonlinearity
  acts on e_k, not on each unit. The weights w_kj are the signed unit counts of the netlist
  (OTA1: +2 on u, -1 on V1, -1 on V2; OTA2: +2 V1, -2 V3; OTA3: +2 V2, -2 V4; OTA4: +2 V3, -2 V5;
  OTA5: +2 V4, -2 V5), each scaled by its measured weight against the OTA's mean unit.
- G_k is the unit weight: the short-circuit current out of OUTP per volt of differential input
  on one unit (the architecture's G). F_k is the large-signal curve with F_k'(0) = G_k; G_k v_k
  is the current it saturates at.
- C is the capacitance of the held nodes (5 x 5): its diagonal is each node's whole differential
  capacitance (the floating MIM capacitors of netlist/habgmc.sp, the unit inputs that load the
  node, the cancellation pairs, the OTA's output, the cmfb, the buffer on node 5, wiring); off
  the diagonal, C_kj = tau_k T_kj + B_kj: tau_k T_kj is OTA k's excess phase on its unit from
  node j (about 12 us at tt: its internal poles), B_kj the bridge from node j to node k through
  the summing gate and well of an OTA that reads both (V1 to V3 through OTA2, for instance); c_0
  holds the bridges from the input. Before the bridges were cancelled (design review R28) they
  were 0.08 to 0.32 pF against node capacitances of 1.7 to 10.9 pF, and they set a stopband
  that fell at 20 dB a decade above 2 kHz. Each is now taken back by a capacitor pair in the top
  level (below, "Sizing the ladder"): what the model bench finds between the nodes at tt is the
  excess phase and under 0.0001 pF of bridge.
- g_k is the output conductance of node k with all its loads; D_k the knee of its output
  characteristic at large swings: sgn(V) I_k [ln(1 + e^((|V| - V_k)/V_s)) - ln(1 + e^(-V_k/V_s))],
  exponential below V_k (a side nearing its rail: the output sources leave saturation) and
  straight above.
- i_n,k is node k's noise current.
- b and f_b (4): the buffer's gain and pole, the two followers into the ADC's sampling
  capacitors in track and the 10 pF across the pins, fitted from the pins' voltage over the held
  node 5 as b / (1 + j f / f_b) (0.9944 and 1047 Hz at tt, extracted core). The followers'
  gates sit on node 5, their sources and bodies (tied) on the pins, so they draw
  c_f d(V_5 - y)/dt from node 5: c_f is their gate capacitance to source and body (85 fF
  differential at tt, 170 fF a side). The part c_f (1 - b) that does not move with the pole is
  in C_55; the term in (1) is the rest: nothing at low frequency, a conductance that grows as
  f^2 below f_b, and above it c_f b more capacitance. With the pole near 1 kHz this is what the
  fit of node 5 missed (doc/notes.md): taken as T - j w C, the held ac's real part on node 5
  (from -7.621 nS at 50 Hz to -7.347 nS at 1 kHz; model, tt, extracted core, 67667b8) put
  66 pS too little into node 5's conductance g_5, and its output characteristic D_5 then failed
  its fit. The linear response, the noise at the pins and the time-domain solution all carry (4).

Linearised (F_k(e) = G_k e, D_k = 0), with J = diag(G) W - diag(g) and j_0 = diag(G) w_0, in
z = (V, y):

    E dz/dt = J_z z + j_0 u - c_0 du/dt,   y = e_y^T z
    E   = [[C + b c_f e_5 e_5^T, -c_f e_5], [0, 1]]
    J_z = [[J, 0], [2 pi f_b b e_5^T, -2 pi f_b]]

(j_0 and c_0 with a 0 for y), and in the state x = z + E^-1 c_0 u, which takes the input's
derivative out:

    dx/dt = A x + B u,   y = Cy x + D u
    A = E^-1 J_z,   B = E^-1 (j_0 - J_z E^-1 c_0),   Cy = e_y^T,   D = -e_y^T E^-1 c_0

With no pole (f_b infinite) y = b V_5, z = V and e_y = b e_5.
With exact weights, no bridges, g = 0 and C_1 = g_1 G/wc, C_k = 2 g_k G/wc (k = 2..5, g the
Butterworth values 0.618, 1.618, 2, 1.618, 0.618), this is the fifth-order Butterworth response
(tests/test_model.py checks it against the analytic magnitude to 1e-4 dB).

## Sizing the ladder on the model (model/sizing.py, tools/size_ladder.py)

The held ladder's capacitance is linear in every capacitor between its held nets, and such a
capacitor changes nothing else that the bench measures. So one model run gives exactly the
matrix of any other set of top-level capacitors: the tool takes the stamps of the MIMs that the
run simulated (its copy of netlist/habgmc.sp, the kit's MIM law from the run's header) out of C
and c_0, and puts the new ones in. A capacitance c between net (k, s) and net (j, t) (s, t = +1
on P, -1 on N; node 0 the input) adds c/4 to C_kk and C_jj and -s t c/4 to C_kj and C_jk.

1. Bridges: tau_k and B_kj by least squares over every entry off the diagonal, a bridge on every
   pair of nets that one OTA's units read (from the netlist's topology): SP/SN-V1, SP/SN-V2 and
   V1-V2 through OTA1, V1-V3 (OTA2), V2-V4 (OTA3), V3-V5 (OTA4), V4-V5 (OTA5). A summing node
   joins P of one net to N of the other, B > 0, taken back by a P-to-P and N-to-N pair of 2 B a
   side; OTA1's V1-V2 bridge joins V1N to V2N (both its feedback units are negative), B < 0, and
   its pair is cross-coupled. Each pair adds B to both nodes' diagonals.
2. Node capacitors: the doubly terminated ladder is symmetric (g_1 = g_5, g_2 = g_4, equal
   terminations), and a reciprocal symmetric two-port's |H| does not change to first order when
   its elements change antisymmetrically (reversing the network maps the change onto its
   negative and leaves |H| as it was). The Jacobian of the prototype's |H| with respect to its
   five capacitors has two singular values near 0: C_1 can move along a valley, C_5 against it,
   while |H| stays within hundredths of a dB of the Butterworth (C_1 from 0.85 to 1.6 times
   g_1 G/wc kept the passband within 0.04 dB: a scratch scan on the model bench's run at tt,
   schematic core, c0626c5, bridges cancelled). A plain
   least-squares fit of the five therefore lands anywhere along it (doc/notes.md). The tool
   chooses C_1 and C_5 and fits C_2, C_3, C_4 so that the model's |H|, the buffer's pole and
   the followers' load included, lies on the Butterworth at 250 Hz from 10 Hz to 250 Hz and
   nowhere above it from 250 Hz to 750 Hz: the pole (near 1.05 kHz at tt) deepens the stopband,
   and the ladder is not asked to take that back (fitted to the Butterworth up to 750 Hz, it
   needed node 5 smaller than its loads: doc/notes.md). For each C_1 the C_5 that fits best,
   and of those the C_1 whose least node MIM is largest with the passband within 0.03 dB of the
   Butterworth to 0.8 f-3dB (PASS_TOL_DB). Nodes 1 and 5 are the small ones; the unit inputs and
   the pairs load both. With the stopband free to fall faster the fit of C_2 to C_4 has a
   second basin (C_2 and C_4 traded); it starts from three points and keeps the best. A
   doubly terminated passive ladder cannot rise above its DC gain to meet the pole's droop
   (0.14 dB at 200 Hz); the OTAs' excess phase (14 us at tt) lets the simulated one, and the
   passband then stays within hundredths of a dB (tests/test_sizing.py).
3. Sizes: each node's MIM is two anti-parallel halves, each pair two anti-parallel halves a
   side, squares on a 0.01 um grid; the tool prints the model's figures with the drawn sizes,
   and `--write` rewrites both capacitor sections of netlist/habgmc.sp and the planted fault
   tests/faults/bridge_cancel_cross.patch (its lines carry the pair's sizes). A second model run
   after `--write` is the check: its bridges are what the pairs leave, and the tool then moves
   no size by more than 0.01 um.

The bridges follow the unit inputs: the model bench at tt (schematic core) with the units of
b5565fd and the pairs of 4e8db77, sized for units 3 % smaller (3 % of each bridge left), gave
1.83 dB of shortfall from 2 to 4 f-3dB and 90.4 dB at 2.5 kHz, against 0.03 dB and 99.5 dB with
the pairs re-sized (the model's figures). Whenever the units,
the core's drawing (its extracted summing-node capacitance) or the buffer change, run the model
bench at tt and `tools/size_ladder.py RUN --write`, then the model bench again.

## The block bench: the held ladder

benches/model.sp is the whole filter (bias, five OTAs with their cmfbs, the capacitors, input
switches, preamplifier source, buffer, ADC load in track; the cells that the sign-off hands over,
so the extracted core in all five OTAs) with its five ladder nodes held: each side of node k is
held by an ideal source at VCM +- d_k/2, through an ammeter. The unit current of node k is
i_k = (i_P - i_N)/2, the differential current that the circuit delivers into the held node. With
every node held, each OTA sees only the voltages that the bench puts on its unit inputs, while
its bias, cmfb and loads are those it has in the filter: each OTA is measured in place, and the
five at once. benches/model.py runs three decks on this circuit and one on benches/ac.sp's:

1. **held.sp, ac** (KLU): one excitation at a time, u (the source's pdiff) and then d1..d5, 50 Hz
   to 1 kHz, ten points a decade. The currents give the admittance Y_kj(f) = T_kj - j w C_kj,
   fitted over 50 Hz to 1 kHz (above the pseudo-resistor corners, 0.1 to 2.2 Hz at 70 C; around
   the -3 dB frequency); a row that departs from that form by more than 2 % of its largest entry
   is an error. Node 5's own entry (d5 on node 5) is fitted with the followers' term,
   T_55 - j w C_55 - j w c_x (j f / f_b) / (1 + j f / f_b), c_x = b c_f, f_b from the buffer's
   fit below (a c_x under 0 is an error). The real part gives the weights: G_k is the mean
   |T_kj| per unit over OTA k's
   inputs other than its own node; an entry where the netlist has no unit must stay under 5 % of
   a unit, and every unit within 5 % of its count, or the bench fails (the bench is wired as the
   netlist says). A node's own units cannot be told from its output conductance in T_kk (OTA1
   and OTA5 read their own nodes): they are taken at the count, and g_k = G_k n_kk - T_kk
   carries the difference between forward and feedback units (rho, 1.0001 on the core bench),
   +-0.4 pS; the linear model uses T_kk exactly either way. The buffer's gain b and pole f_b:
   the pins' differential voltage over d5, fitted as b / (1 + j f / f_b) over the same band
   (1 / h is (1 + j f / f_b) / b: least squares on its real and imaginary parts; a misfit over
   1 % of b is an error).
2. **held.sp, slow triangles** (KLU, the same session): two periods of a 40 Hz triangle on each
   OTA's forward net in turn (u for OTA1, V1 for OTA2, ..., V4 for OTA5; 1 V differential, a
   loop error of +-2 V on two units), then on each node in turn (1.2 V differential, each side
   0.6 V from VCM) for its output characteristic. A DC sweep would not do: the gates and wells
   are quasi-floating, so at DC the weights are pseudo-resistor ratios, not the capacitive ones
   of the signal; 40 Hz is 18 times the highest network corner. Only the second period is used,
   and its rising and falling ramps are averaged at equal voltage, which cancels the capacitive
   current C dV/dt (it changes sign with the ramp). The node sweeps come last: swinging a node
   0.6 V a side makes the bulk pseudo-resistors of the OTAs that read it conduct and shifts their
   wells (an offset of 0.1 nA in OTA2's curve when V1 was swept to 0.7 V a side first).
   - F_k: i = G v tanh(p((e - e_os)/v)) + i_os, fitted by least squares. The offset (e_os 6 mV of
     loop error at tt, 18 mV at ff_hot, where the wells shift while the triangle runs) is fitted
     and left out: the model is of the differential signal. Residual limits 1 % rms and 3 % worst
     of the saturation current; the fitted slope at 0 must agree with the ac's G_k within 5 %
     (the swept curve reads 1 to 2 % low), and the curve is then scaled to G_k.
   - D_k: what node k draws when held at V_k, less its own units' F_k(n_kk V_k) and g_k V_k, odd
     part, fitted up to where it reaches the OTA's saturation current (no OTA can hold its node
     beyond that, and the model may not go there: at ss_cold, 1.62 V, that is 0.89 V).
3. **noise.sp** (default solver, which .noise needs): .noise of each i_k (current-controlled
   sources turn the ammeters' currents into a voltage, 1 V per A), 1 to 300 Hz, and of the pins
   with node 5 held (the buffer and the ADC's switches). The model takes the five nodes' noise as
   uncorrelated and puts |Z_5k(f)|^2 S_k(f) at the output, Z = (jwC - J)^-1 b; the bench's log
   gives each OTA's noise referred to its loop error by G_k (about 13 uV/rtHz at 10 Hz at tt).
4. **ac.sp**: benches/ac.sp's circuit at the same corner and code, the transistors' -3 dB
   frequency for model_agree, run in the same command (benches share no results).

The ladder's topology (which unit of which OTA sees which node, with its sign) is read from
netlist/habgmc.sp and the cells' mibd_ota ports (model/fit.py, topology()); the capacitors enter
through the held bench, which simulates the netlist's. A slip in the netlist therefore moves the
model twice: in its unit counts and in what the bench measures, and the two must agree.

## Figures

`model` prints, each the model's except f3db_ac_hz:

| figure | what |
|---|---|
| f3db_hz | -3 dB frequency of the linearised model, relative to its 10 Hz gain |
| f3db_ac_hz | the transistors' (benches/ac.sp at the same corner and code) |
| f3db_err_pct | abs(f3db_hz / f3db_ac_hz - 1), % (row model_agree, <= 5 %) |
| gain_db, peak_db | gain at 10 Hz; peaking above it (row model_gain, +-0.5 dB) |
| thd_pct | THD at 100 mVpp, 10 Hz, harmonics 2 to 9, time-domain solution of (1) to (3) |
| a_thd1_mvpp | input amplitude of 1 % THD at 10 Hz |
| vn_uvrms | output noise, 1 to 250 Hz |
| dr_db | 20 log10(output rms at 1 % THD / vn_rms) (stretch row dynamic_range, >= 55 dB) |

The time-domain solution (scipy's DOP853, relative tolerance 1e-10) starts on the linear
steady state, runs one period to settle and judges the next, resampled as the thd bench does.
The 1 % amplitude is found on a grid in log amplitude and refined by Brent's method. A tone
whose loop errors or node swings leave the bench's swept ranges is an error, not a figure.

## What the model leaves out

- Offsets and even-order distortion: the curves are odd, their offsets are dropped.
- Junction shot noise of the pseudo-resistors, the pair's junctions on its wells and the FSET
  switches, which BSIM4 does not model (the noise bench adds it as vn_pr_uvrms: 9.1 uVrms at tt,
  56.9 at ff_hot; noise, extracted core, commit 51a85ea). The model's noise is BSIM4's .noise
  only, so its dr_db at ff_hot is optimistic by about 1.1 dB (119.2 against 104.5 uVrms, the
  noise bench's and the model's, same commit).
- Correlation between the nodes' noise currents (a summing node's noise reaches its neighbours'
  nodes through the bridges, a few per cent of its share).
- The weights' frequency dependence below 50 Hz (the pseudo-resistor networks) and above 1 kHz.
- Interaction between the curves: F_k is swept with its node held at 0, D_k with the OTA's
  inputs at 0; large swings of both at once, and the wells that large swings shift, are not in
  the model. The buffer is linear (its gain, pole and the followers' gates, (4)).

## Runs

The model bench at code 8, extracted core, commit 51a85ea (the ladder re-sized with the buffer in
the model):

| corner | f3db_hz (model) | f3db_ac_hz | error | gain_db | peak_db | thd_pct, 100 mVpp | a_thd1_mvpp | vn_uvrms | dr_db |
|---|---|---|---|---|---|---|---|---|---|
| tt | 249.04 | 248.99 | 0.019 % | -0.071 | 0.023 | 0.00073 | 2274 | 101.4 | 77.9 |
| ss_cold | 206.97 | 207.03 | 0.026 % | -0.076 | 0.005 | 0.0013 | 1459 | 103.0 | 73.9 |
| ff_hot | 305.09 | 304.53 | 0.18 % | -0.091 | 0.045 | 0.00036 | 3208 | 104.5 | 80.6 |

The buffer in the same runs: b 0.99437, f_b 1047 Hz, c_f 85.2 fF (tt); 0.99420, 941 Hz, 85.7 fF
(ss_cold); 0.99452, 1168 Hz, 75.5 fF (ff_hot). Node 5's admittance fits within 0.13 to 0.15 % of
its row's largest entry (2 % allowed).

Earlier runs, before the output pole (sf_buffer's 10 pF across the pins): extracted core at
692ebc3 and c189bf7 (doc/notes.md, "The model of the ladder"): f3db_err_pct 0.025 (tt), 0.10
(ss_cold), 0.16 % (ff_hot), gain_db -0.081, -0.085, -0.108; schematic core with the bridges
cancelled, b5565fd, tt: f3db_hz 249.99 against 250.07 (0.032 %), the buffer's pole 11.6 kHz, its
gain 0.9932.

Checks against the transistors' THD (scratch copies of the thd bench at tt, extracted core):
0.181 % at 1.4 Vpp and 0.699 % at 2.2 Vpp, 10 Hz (model 0.227 and 0.894 %); 0.756 % at 100 mVpp,
100 Hz (model 0.746 %). The model is a little pessimistic at 10 Hz, close at 100 Hz. The sweep
(`make sweep CORNER=tt`, doc/thd_sweep.md) shows THD growing with frequency in the passband: the
loop errors grow as j w C_k V_k / G, so 100 mVpp at 100 Hz is at 0.75 %, which the thd row, at
10 Hz, does not see.
