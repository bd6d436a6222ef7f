# habgmc benches

What each bench does and prints; the decks (benches/*.sp) carry a one-line title and short
comments, the post scripts (benches/post/*.py) the details of what they read. Every deck
includes netlist/habgmc.sp and pieces from benches/inc/; the sign-off supplies the kit's models,
the corner, the seed and the cells (schematic, or the drawn core extracted from its layout).
Each bench is a [[bench]] of signoff/habgmc.toml; one bench at one corner runs with
`signoff sim signoff/habgmc.toml BENCH --corner tt`.

## Shared pieces (benches/inc/)

- pins.sp: the trim pins from `.param code` (CODE = 8 T3 + 4 T2 + 2 T1 + T0), static CMOS levels
  through 1 kOhm each.
- ref.sp: IREF, the SoC's 2 nA PTAT reference (2 nA x T / 300.15 K), sourced from VDD into the
  pin with 1 TOhm of output resistance; node irefen (0 to 1) switches it on.
- fset.sp: FSET's one length, `.param t_fset` (10 ms), which the pin table states: func, qfg,
  overload and wake raise FSET for it, and their posts fail a run whose FSET pulse is not that long
  (habgmc/fset.py). The offset and blocker benches start from the operating point with FSET high,
  where every gate and well already sits at its FSET level, and release it at 1 ms: a start from
  a DC state, not a pulse of the SoC's sequence.
- ref.sp also holds the SoC source's compliance: a diode from the pin to VDD, so that in
  power-down, where the filter parts the pin from its reference, the current returns to VDD.
- source.sp: the ECG preamplifier as the filter sees it, a differential source on node pdiff
  centred on the filter's own VCM, 1 MOhm a side. Its common mode is clamped within its supplies,
  as any amplifier output's is: before the bias is valid VCM is undefined, and an unclamped copy
  of it, fed back through the input switches' channels, settled VCM at -0.4 V (doc/notes.md).
- adc.sp: one side of the SAR ADC's input: a kit transmission gate (nfet W 1, pfet W 2, L 0.15)
  from the pin to the 2 pF sampling capacitor, closed while CLK is high (track), and a second one
  that resets the capacitor to the ADC's nominal common mode VREF while RST is high (late in
  hold). The capacitor is the ADC's, outside the IP.
- core_parasitics_schematic.sp and core_parasitics_extracted.sp: what one drawn core's netlist
  leaves out, placed on its labelled nets (R13, R22): the n-well-to-substrate diode of every
  floating n-well (areas and perimeters read off the layout), and, on schematic runs only, the
  core's estimated wire loads (Magic extracts the real ones and the wells' capacitance, so the
  extracted view's diodes carry no capacitance). `[vars] view` in signoff/habgmc.toml chooses.
- core_wells.sp and core_wells_core.sp: those pieces once per OTA, for decks that instantiate
  habgmc (X1) or habgmc_core. A misspelt hierarchical name makes ngspice create a new floating
  node, so each deck writes the vectors of $wells at its operating point to wells.raw and its
  post fails the run where a diode node is not a real well (habgmc/wells.py).

## func (benches/func.sp, post func.py)

The main function from power-up: the whole filter, every block as transistors, driving the SAR
ADC's sampled 2 pF load per side.

```
0 to 1 ms    VDD ramps from 0 to its corner value (1 Ohm source)
5 ms         IREF (2 nA PTAT) arrives, 10 us edge
10 to 20 ms  FSET high for its one length, t_fset = 10 ms (benches/inc/fset.sp: pseudo-resistors
             and gate switches conduct, VQ driven both ways); it falls at a crest of the
             50 Hz tone, the worst instant for a frozen offset
from 0       100 mVpp differential at 50 Hz (cosine) plus a 100 mVpp 2.5 kHz interferer from the
             preamplifier's 1 MOhm per side, centred on the filter's VCM
ADC          1 kS/s: track for 0.5 ms, the sampling edge at k ms + 0.5 ms (10 ns edges), hold,
             and reset to VREF = 0.75 V from k + 0.9 to k + 0.99 ms
40 to 80 ms  the measuring window: two whole periods of 50 Hz, 40 held samples
after 82 ms  the DC operating point with FSET low (the levels the gates and wells walk to)
```

Prints gain_db (held samples over the source at the same instants, correlated at 50 Hz; R9),
reject_db (2.5 kHz at the pins, below its input), t_settle_ms (every gate and well of the five
OTAs within 5 mV of its mean over the run's last 20 ms, means over one 50 Hz period: a lower
bound wherever the nodes still walk then), settle_dc_mv (the largest distance of a gate's or
well's mean over the last 20 ms from its level at the DC operating point with FSET low, printed
only where the kit's junctions, not gmin, hold that operating point: at 70 C; R15), gmin_ratio,
settle_err_pct (rms residual of the held samples against the 50 Hz fit, over its amplitude: an
upper bound on the track-phase settling error), offset_mv (mean of the held differential
samples), out_cm_v (mean common mode at the output pins) and gate_vq_mv (the largest distance
of a summing gate, 1 us before FSI falls through VDD/2, from VQ's level, its mean over the run's
last 5 ms with FSET low: row fset_release, R27; habgmc/fset.py, which also checks FSET's one
pulse against its stated length).

## qfg (benches/qfg.sp, post qfg.py)

The quasi-floating nodes of the five OTAs in place (R5, R6, R15, R20).

- The order of the analyses: the power-up transient at gmin 1e-17 S first, from a fresh
  circuit and integrated by Gear (func's power-up: VDD ramp, IREF at 5 ms, FSET from 6 to 20 ms,
  no input; 40 ms, saving only the wells, gates and pair sources of the five OTAs), then gmin
  back to 1e-14 S
  for the operating point and the ac sweeps (the sources at their DC values: FSET low, IREF on).
- Well margin, V_well - V_S on the labelled nets wp, wn, s (at least 0.1 V), read twice: at the
  operating point, and at the end of the power-up transient (read at 40 ms), whose gmin of
  1e-17 S lies below the kit's junction currents at 0 C. No operating point is found below gmin
  1e-15 S at 0 C, and at 0 and 27 C the configuration's gmin across every junction carries more
  than the junctions and sets the wells' level (doc/notes.md): the post counts the operating
  point's margin only where the junctions outweigh gmin at every well (70 C: gmin_ratio), and the
  transient's always. vws_min_mv is the least of ten; vws_ramp_mv and vws_op_mv are printed too.
- eta, the DC input weight of a well: the share of its DC conductance that leads to its inputs,
  from the junctions of its four bulk chains at their bias (each found by its nets in the cell's
  netlist that the run simulates, the kit's junction parameters, links combined as series
  conductances; habgmc/qfnodes.py); the cut-off channels are left out (5e-25 S against 1e-13 S
  of junction at tt, 27 C). R5: about 1 when the pseudo-resistors hold the well.
- Corners: from 0.1 mHz to 100 Hz, a 1 A AC current injected in common mode into both wells of
  one OTA, then into both of its gates, gives each node's impedance in place. Common mode,
  because a differential injection is taken up by the ladder's own loop, which hides the network;
  the output common mode is held by the cmfb. The corner (phase of Z at -45 degrees) is the
  network's high-pass corner: f_bulk_hz and f_gate_hz are the highest of ten, f_low_hz the higher
  of the two (R6: gate at most 0.1 Hz, bulk at most 0.4 Hz at 70 C).

## ripple (benches/ripple.sp, post ripple.py)

VDD carries a 20 mV peak-to-peak, 32 kHz square (5 ns edges) around its corner value, as the radio
and the microcontroller leave it. Two transients from one operating point (the square is two
pulses that are 0 V at t = 0: R14), 12 ms each, with and without the ripple, no input, the ADC in
track. shift_uv is the mean difference of the differential output at the pins over 7 to 12 ms
(160 whole ripple periods, after the loops have settled), inband_uv its rms below 250 Hz.

## ac (benches/ac.sp, post ac.py)

Small-signal response of the whole filter at the trim code (default 8), the ADC in track, from
1 Hz to 100 kHz at 50 points a decade, after the well check at the operating point.
H = (v(outp) - v(outn)) / (v(psp) - v(psn)): the differential output at the pins over the
preamplifier's differential source voltage. Prints gain_db (10 Hz), atten_db (2.5 kHz below the
10 Hz gain), peak_db (above it), f3db_hz, alias_db, the least attenuation from 750 Hz to
10 kHz, the band that folds onto 0 to 250 Hz at the ADC's 1 kS/s (R16), and the stopband's shape
(design review R28):
- shortfall_db (row stopband_shape, at most 2 dB): the largest excess of |H| over the ideal
  fifth-order Butterworth at the run's own f-3dB and 10 Hz gain, from 2 to 4 times f-3dB (every
  sweep point in the band and its two edges). Above 0 the stopband falls short of a fifth order
  (the summing-node bridges did that: 17.36 dB; ac, tt, schematic core, c0626c5); below 0 it
  falls faster (the output pole: -5.45, -5.21, -5.66 dB; ac, tt, ss_cold, ff_hot, extracted
  core, 51a85ea).
- atten_deep_db: the least attenuation from 2.5 kHz to 100 kHz, where a floor or a feedthrough
  would show.
The same deck runs as ac_mc, with 20 fixed-seed mismatch samples a corner: the rows on the
samples (gain_mismatch, peak_mismatch, and atten_deep on atten_deep_db, at least 80 dB at every
corner) judge the worst of the 20, and `signoff sim signoff/habgmc.toml ac_mc --corner tt`
prints every figure, atten_deep_db among them, for each sample.

## model (benches/model.py, a command bench)

The state-space model of the ladder (doc/model.md has its equations, fits and figures), fitted at
the run's corner and code on the transistors in place. benches/model.sp is the whole filter with
its five ladder nodes held by ideal sources (cells from $SIGNOFF_NETLIST, so the extracted core,
models from $SIGNOFF_HEADER); on it the command runs the held ladder's ac (the input, then each
node, 50 Hz to 1 kHz: each OTA's weights and the capacitance matrix), slow triangles on each
OTA's forward net and on each node (the large-signal curves), .noise of each node's unit current
and of the pins, and benches/ac.sp's circuit for the transistors' f-3dB. The buffer is in the
model as its gain b and pole f_b, fitted from the pins over the held node 5 as
b / (1 + j f / f_b), and the followers' gates as a capacitance c_f on node 5 that draws
c_f d(V_5 - y)/dt (their sources and bodies follow the pins, y, with the pole), fitted with
node 5's own admittance. Prints f3db_hz (model), f3db_ac_hz (transistors), f3db_err_pct (row
model_agree), gain_db (row model_gain), peak_db, thd_pct, a_thd1_mvpp, vn_uvrms and dr_db; the
log gives b, f_b and c_f. It writes model_params.json (the fitted model, read by
tools/thd_sweep.py and tools/size_ladder.py) and habgmc_top.sp, the copy of netlist/habgmc.sp
that it simulated, so that tools/size_ladder.py takes out the stamps of the capacitors that the
run really had. A failed simulation, check or fit exits non-zero.

## trim (benches/trim.py, a command bench)

The trim search as the SoC would run it at test: at the corner's process, 27 C and 1.8 V, all 16
codes in one ngspice session (alterparam code, reset: the mismatch sample stays); the code whose
f-3dB lies nearest 250 Hz is chosen; then that code at the row's temperature and supply. The deck
is ac.sp's circuit with the cells from $SIGNOFF_NETLIST and the models from $SIGNOFF_HEADER.
Prints code, f3db_27_hz, f3db_hz and the well check's figures; writes trim_search.csv (every
code's f-3dB) for the datasheet's trim table.

## power (benches/power.sp, post power.py)

Supply current and power from a transient (never from .op): 20 ms from the operating point, the
mean over 10 to 20 ms. The deck instantiates habgmc_core with its three supplies on three sources
at the same voltage (bias, buffer, and the rest) so that each block's current is read apart.
Prints supply_na, power_nw, bias_na, buffer_na, ota_cmfb_na and ota_cmfb_each_na.

## psrr (benches/psrr.sp, post psrr.py)

Two AC runs at 100 Hz in one session, the differential gain (1 V on the source) and the supply
gain (1 V on VDD), both as differential output at the pins; psrr_db = 20 log10(A_dm / A_dd).
One mismatch sample a run: the sign-off runs 20 fixed seeds at each corner.

## thd (benches/thd.sp, post thd.py)

100 mVpp differential at 10 Hz from the operating point (FSET low), 0.3 s; THD over the last two
whole periods (0.1 to 0.3 s), harmonics 2 to 9, at the output pins.

## noise (benches/noise.sp, post noise.py)

Default solver (KLU breaks .noise). Two parts, added as powers:
1. .noise from the preamplifier's source: all that BSIM4 and the kit's diodes model. The sweep
   runs 20 points a decade to 115 kHz, on the same points below 251 Hz as a sweep to 260 Hz; the
   post integrates onoise_spectrum over exactly 1 to 250 Hz (.noise stops at the last point
   below its end frequency: doc/notes.md).
2. The MOS junctions on the quasi-floating nodes (R7, R21), which BSIM4 leaves silent: the
   pseudo-resistors', the pair's junctions on its wells and the fast-settle switches' drains on
   the gates. The deck writes the operating point and, for the two wells and two summing gates
   of each OTA, the transfer impedance to the differential output of a 1 A AC current injected
   at the node (1 Hz to 100 kHz, 20 points a decade). The post finds each junction by its nets
   in the cell's netlist that the run simulates, takes its parameters from the kit's model files
   of the run's corner, and adds the exact shot noise 2 q (I + 2 Is) at its bias, chains
   combined as series conductances, through |H|^2.
Prints vn_uvrms, vn_bsim_uvrms, vn_pr_uvrms and vn_pr's parts by kind of junction and by node;
writes noise_spectrum.csv (1 Hz to 100 kHz) for the datasheet.

It also prints vn_sampled_uvrms (row noise_sampled, design review R25), the in-band noise that
the ADC sees: it samples the outputs at 1 kS/s, so the output density at every |f - m x 1 kHz|
lands on f in its band. The figure is vn_uvrms with, added as power, what both densities
(.noise's and the junctions') put into 1 to 250 Hz from the images of 1 to 100 kHz: the bands
m kHz - 250 Hz to m kHz - 1 Hz and m kHz + 1 Hz to m kHz + 250 Hz (habgmc.measure.
folded_noise_vrms; between sweep points each density is taken as a power law, integrated
exactly). It is an estimate from .noise: ngspice has no periodic noise analysis, and the ADC's
track and hold is in the deck only as its load in track (switch on, 2 pF a side), not
simulated as a sampler. Left out: the densities above 100 kHz (the output pole is near 1 kHz:
941 to 1168 Hz over the three corners in the model bench's fit at 51a85ea) and the ADC's own
sampled kT/C noise. The post's log gives the folded parts of .noise and of the
junctions.

## stb (benches/stb.sp, post stb.py)

The common-mode loop of each of the five OTAs, broken in place on the wire from its cmfb's output
(CMOk, a pfet diode of about 70 MOhm) to its OTA's CMC input (about 0.5 pF) by Middlebrook's
double injection, so that both sides keep their loading and operating point: a series voltage
source (Tv = -v(cmok)/v(xk)), a shunt current source (Ti = i(vinjk)/i(vlk)) and a 0 V ammeter.
Ten AC analyses; T = (Tv Ti - 1)/(Tv + Ti + 2). Prints pm_deg (worst of five), pm1_deg to
pm5_deg, ugf_hz.

## offset (benches/offset.sp, post offset.py)

The differential output offset with zero input after fast settle, mismatch as the run's sample.
The run starts from the operating point with FSET high (pseudo-resistors conducting, gates at VQ,
OTA1's inputs joined); FSET falls at 1 ms, the input switches reconnect the preamplifier (zero
differential, centred on VCM) and the ladder settles with the charge of the gates and wells
frozen. Prints offset_mv (mean over 15 to 20 ms), drift_mv (that less the mean over 10 to 15 ms;
the post fails the run when the ladder has not settled) and inj_mv (the step that the release of
FSET leaves).

## core (benches/core.sp, post core.py; signoff/mibd_ota.toml)

The drawn core alone, extracted, in OTA3's place: bias from the real bias_trim at code 8, output
common mode from its own cmfb, C3 across its outputs, every unit input at VCM. At 10 Hz one unit
input at a time carries 1 V AC; OUTP and OUTN are joined through a 0 V source, whose current is
the differential short-circuit current. Prints G of each unit and side, rho (feedback over
forward unit weight, the worst pair) and g_ns, with the well check.

## overload (benches/overload.sp, post overload.py)

The filter after two input overloads through the preamplifier's 1 MOhm (both outputs at VSS;
P at VDD and N at VSS), each followed by 5 ms of FSET; offset_mv and gain_db in one 50 Hz period
from 10 ms after FSET falls, the worse of the two events, and t_rec_ms. doc/overload.md has the
timing, the terms the SoC gives and the figures.

## blocker (benches/blocker.sp, post blocker.py)

A large tone out of band (design review R26): out of band OTA1's loop error is the input itself,
and a large tone there compresses its subthreshold pair and with it the in-band gain, while the
ADC sees the tone itself only as far down as the stopband puts it. The whole filter, the ADC
sampling at 1 kS/s on the func bench's edges (benches/inc/adc_clock.sp, whose clocks start at
their DC values so that the transient starts from the operating point it is given: doc/notes.md).

```
0 to 1 ms     FSET high from the operating point, as the offset and overload benches start: the
              gates and wells at the levels that the SoC's FSET leaves (at 0 and 27 C the
              operating point with FSET low is gmin's, doc/notes.md); the inputs rejoin the pins
              when it falls
from 2 ms     100 mVpp differential at 50 Hz and blocker_vpp differential at 2.5 kHz (.param,
              0.5 V; --at blocker_vpp=0.3 runs another), both sines from 0 V, from the
              preamplifier's 1 MOhm per side (benches/inc/source.sp)
22 to 42 ms   the judged window: one whole 50 Hz period, 20 held samples
```

Two transients from the one operating point (both tones are 0 V at t = 0, as the ripple bench
runs its two), with the tone and then without it (alter). Prints gain_db (row blocker, 0 +- 0.5 dB
at every corner): the held samples over the source at the same instants, correlated at 50 Hz, as
func's gain_db (habgmc/measure.py); gain_clean_db, the same without the tone; loss_db =
gain_clean_db - gain_db; blocker_mvpp, the 2.5 kHz tone measured at the source over the window
(the amplitude that ran). At 1 kS/s the tone folds onto 500 Hz, which whole 50 Hz periods of held
samples do not see. The post fails when the second transient's source still carries the tone.
About 2 minutes a corner on one core. Settling: in a scratch copy run to 162 ms at tt the window's
gain is within 0.004 dB, its loss within 0.001 dB, of the last period's (doc/notes.md).
`make blocker-sweep` runs the bench at six amplitudes at tt and writes doc/blocker_sweep.md, the
tone that costs 0.1 dB, which the datasheet shows.

## pd (benches/pd.sp, post pd.py)

Power-down: the whole filter with PD high from its operating point, every trim bit high
(code 15), IREF on (from the bias supply, with the SoC source's compliance to that supply), FSET
low for 2 ms and then high, the preamplifier's 50 Hz tone on, the ADC tracking. The supplies are
split as in the power bench (habgmc_core: VDD for the OTAs, cmfbs and input switch, VDDB for the
bias, VDDF for the buffer). pd_na is the larger mean supply current of the two windows, 1 to 2 ms
(FSET low) and 3 to 4 ms (FSET high), as the power bench takes its figure; with pd_bias_na,
pd_buffer_na and pd_ota_cmfb_na, pin_leak_pa (the current through the preamplifier's 1 MOhm,
the larger side), out_mv and vcm_mv (the output pins and VCM, which power-down takes to VSS).
Row pd_current; the planted fault pd_reference_on (the reference's input switch on VDD) aims
here.

## wake (benches/wake.sp, post wake.py)

The wake sequence of the pin table, from the operating point with PD high (where a long
power-down leaves every node: the ladder, VQ, VCM and the outputs at VSS, the gates at VQ):

```
0.4 ms               PD falls; IREF turns on (10 us edge); FSET rises
0.4 to 10.4 ms       FSET high for t_fset: the bias starts (about 2.6 ms at ss_cold), the
                     ladder's common mode rises to VCM, VQ takes the gates to its level
10.4 ms              FSET falls, at a crest of the 50 Hz tone
20.4 to 40.4 ms      the judged window: the ADC's held samples (1 kS/s, as func), one whole
                     period of 50 Hz from 10 ms after FSET falls
```

Gear integrates the transient (the trapezoidal rule stopped on a bulk chain of OTA1). Prints
wake_gain_db (held samples over the source's, correlated at 50 Hz), wake_offset_mv (their mean),
gate_vq_mv (the largest distance of a summing gate from VQ's level as FSI falls, read as the func
bench reads it) and t_fset_ms.
Rows wake_gain and wake_offset.
