"""model: the state-space model of the ladder (model/ladder.py), fitted at the run's corner and
code, as a command bench.

Every figure it prints is the model's, except f3db_ac_hz, the transistors'. The block bench is
the whole filter with its five ladder nodes held (benches/model.sp, its cells from
$SIGNOFF_NETLIST, so the extracted core where it is drawn, its models from $SIGNOFF_HEADER):
  held.sp   ac of the held ladder, one excitation at a time (the input, then d1 .. d5: the
            weights, capacitances, and the buffer's gain, pole and input on node 5), and a
            slow triangle on the forward net of each OTA in turn (its large-signal curve);
  noise.sp  .noise of each held node's unit current and of the pins (default solver, no KLU).
The ladder's topology (the signed unit counts of each OTA) is read from the netlist that the run
simulates: netlist/habgmc.sp and the cells' mibd_ota. ac.sp is benches/ac.sp's circuit at the
same corner and code, in this same command (benches share no results): f3db_ac_hz.

Prints: f3db_hz, f3db_ac_hz, f3db_err_pct (|f3db_hz / f3db_ac_hz - 1| in %), gain_db (10 Hz),
peak_db, thd_pct (100 mVpp at 10 Hz), a_thd1_mvpp (input amplitude of 1 % THD at 10 Hz),
vn_uvrms (output noise, 1 to 250 Hz), dr_db = 20 log10(output rms at 1 % THD / vn_rms).
Writes model_params.json (the fitted parameters) in the run folder, for tools/thd_sweep.py and
tools/size_ladder.py, and habgmc_top.sp, the copy of netlist/habgmc.sp that it simulated.
Exits non-zero when a simulation, a check or a fit fails.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from habgmc import measure as m  # noqa: E402
from habgmc import spice  # noqa: E402
from habgmc.bench import BenchError  # noqa: E402
from habgmc.deck import DeckError, circuit, env, simulate  # noqa: E402
from habgmc.rawfile import RawFileError  # noqa: E402
from model import fit  # noqa: E402
from model.ladder import N, FitError, ModelError  # noqa: E402

F_TRI = 40.0        # Hz: the triangle, far above the pseudo-resistor corners (<= 2.2 Hz)
A_IN = 1.0          # V differential on the input: a loop error of 2 V on OTA1's two units
A_FWD = 1.0         # V differential on an OTA's forward node: a loop error of 2 V on two units
# V differential on a node for its output: each side 0.6 V from VCM at 1.8 V and below, and
# 1.25 times as far again as the supply rises above 1.8 V (the 1 % THD point moves out with it)
A_NODE_18 = 1.2
TONE_HZ = 10.0
TONE_VPP = 0.1      # the thd row's 100 mVpp
NOISE_BAND = (1.0, 250.0)
CURRENTS = " ".join(f"v(n{k})" for k in range(1, N + 1))


def code_override() -> str:
    """The trim code of the run (--at code=N), else the decks' own .param code=8."""
    code = os.environ.get("SIGNOFF_CODE")
    return f".param code={code}\n" if code else ""


def node_amplitude() -> float:
    vdd = float(env("SIGNOFF_VDD"))
    return A_NODE_18 + 2.5 * max(0.0, vdd - 1.8)


def triangles(segments) -> str:
    """PWL points: 0 V, and two periods of the triangle 0 -> a -> -a -> 0 from each t0 of
    segments [(t0, a), ...]."""
    T = 1.0 / F_TRI
    pts = [(0.0, 0.0)]
    for t0, a in segments:
        if t0 > pts[-1][0]:
            pts.append((t0, 0.0))
        for p in range(2):
            b = t0 + p * T
            pts += [(b + T / 4, a), (b + 3 * T / 4, -a), (b + T, 0.0)]
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)


def held_deck(n, n0):
    """benches/model.sp's circuit with a triangle on each OTA's forward net in turn (its curve),
    then on each node in turn (its output characteristic: node_amplitude() swings each node near the
    rails, where the loads' junctions rectify and shift the OTAs that read it, so these come
    last and give no curve). Returns the body, the segments as (excitation, OTAs whose curve it
    sweeps, node whose output it sweeps or None, start time), and the end time."""
    body = circuit("model.sp")
    seg = 2.0 / F_TRI
    plan: dict[int, list[int]] = {}
    for k in range(N):
        plan.setdefault(fit.forward_source(n, n0, k), []).append(k)
    segments = [(j, otas, None, A_IN if j == 0 else A_FWD) for j, otas in sorted(plan.items())]
    a_node = node_amplitude()
    segments += [(j, [], j, a_node) for j in range(1, N + 1)]
    per_source: dict[int, list] = {}
    out = []
    for s, (j, otas, node, a) in enumerate(segments):
        per_source.setdefault(j, []).append((s * seg, a))
        out.append((j, otas, node, s * seg))
    for j, segs in per_source.items():
        line = "Vdiff pdiff 0 dc 0 ac 0" if j == 0 else f"Vd{j} d{j} 0 dc 0 ac 0"
        if body.count(f"\n{line}\n") != 1:
            raise BenchError(f"benches/model.sp: no line '{line}'")
        body = body.replace(f"\n{line}\n", f"\n{line} pwl({triangles(segs)})\n")
    return body, out, len(segments) * seg


def main():
    netlist = spice.read(ROOT / "netlist" / "habgmc.sp")
    cells = spice.read(env("SIGNOFF_NETLIST"))
    n, n0 = fit.topology(netlist, cells)
    code = code_override()

    # ---- the held ladder: ac, then the slow triangles ----
    body, segments, t_end = held_deck(n, n0)
    sources = ["vdiff"] + [f"vd{j}" for j in range(1, N + 1)]
    control = ("set appendwrite\n"
               + "".join(f"alter {s} ac = 1\nac dec 10 10 1k\n"
                         f"write held_ac.raw {CURRENTS} v(outp) v(outn)\nalter {s} ac = 0\n"
                         for s in sources)
               + f"save {CURRENTS} v(pdiff) " + " ".join(f"v(d{j})" for j in range(1, N + 1))
               + f"\ntran 50u {t_end:.9g} 0 50u\nwrite held_tran.raw\n")
    (ac, tran), _ = simulate("model", "held", body, control, code,
                             raws=("held_ac.raw", "held_tran.raw"))
    tran = tran[0]
    run = Path(env("SIGNOFF_DIR"))
    # the buffer's gain and pole: the pins over d5 (excitation 5, 1 V), over the fit band; then
    # the admittances, node 5's with the followers' gates that the pole bootstraps
    p5 = ac[N]
    b, fb = fit.buffer(p5.vec("frequency").real, p5.vec("v(outp)") - p5.vec("v(outn)"))
    T, C, cx, f_ac, Y, err = fit.admittance(ac, fb=fb)

    t = tran.vec("time").real
    sweeps = [None] * N
    outputs = [None] * N
    T_seg = 2.0 / F_TRI
    for j, otas, node, t0 in segments:
        win = (t >= t0 + T_seg / 2) & (t <= t0 + T_seg)   # the second period
        x = tran.vec("v(pdiff)" if j == 0 else f"v(d{j})").real[win]
        for k in otas:
            sweeps[k] = (x, tran.vec(f"v(n{k + 1})").real[win], j)
        if node is not None:
            outputs[node - 1] = (x, tran.vec(f"v(n{node})").real[win])

    # ---- noise of each held node's current, and of the pins (default solver) ----
    nbody = re.sub(r"(?mi)^\.options\s+klu\s*$", "", circuit("model.sp"))
    # each .noise makes two plots, noise<2i-1> (the spectra) and noise<2i> (the integrals)
    ncontrol = "set appendwrite\n" + "".join(
        f"noise v({out}) vdiff dec 20 {NOISE_BAND[0]:g} {1.2 * NOISE_BAND[1]:g}\n"
        f"setplot noise{2 * i + 1}\nwrite noise.raw onoise_spectrum\n"
        for i, out in enumerate([f"n{k}" for k in range(1, N + 1)] + ["outp,outn"]))
    nplots, _ = simulate("model", "noise", nbody, ncontrol, code)
    if len(nplots) != N + 1:
        raise BenchError(f"noise.raw holds {len(nplots)} plots, expected {N + 1}")
    nf = nplots[0].vec("frequency").real
    dens = [p.vec("onoise_spectrum").real ** 2 for p in nplots]

    lad = fit.ladder(n, n0, T, C, b, sweeps, outputs, nf, np.array(dens[:N]), dens[N], fb, cx / b)
    (run / "model_params.json").write_text(lad.to_json())
    # the top level that this run simulated, beside its parameters (tools/size_ladder.py)
    (run / "habgmc_top.sp").write_text((ROOT / "netlist" / "habgmc.sp").read_text())

    # ---- the transistors' ac at the same corner and code ----
    acp, _ = simulate("model", "ac", circuit("ac.sp"),
                      "ac dec 50 10 2k\nwrite ac.raw v(outp) v(outn) v(psp) v(psn)", code)
    pa = acp[0]
    h = (pa.vec("v(outp)") - pa.vec("v(outn)")) / (pa.vec("v(psp)") - pa.vec("v(psn)"))
    f3db_ac = m.f3db(pa.vec("frequency").real, h, 10.0)

    # ---- the model's figures ----
    f3db = lad.f3db_hz()
    thd = lad.thd_pct(TONE_VPP / 2, TONE_HZ)
    a1 = lad.amplitude_at_thd(1.0, TONE_HZ)
    vn = lad.noise_vrms(*NOISE_BAND)
    out_rms = abs(lad.response(TONE_HZ)[0]) * a1 / math.sqrt(2)
    figures = dict(f3db_hz=f3db, f3db_ac_hz=f3db_ac, f3db_err_pct=100 * abs(f3db / f3db_ac - 1),
                   gain_db=lad.gain_db(), peak_db=lad.peak_db(), thd_pct=thd,
                   a_thd1_mvpp=2e3 * a1, vn_uvrms=1e6 * vn, dr_db=20 * math.log10(out_rms / vn))

    log = sys.stderr
    print("model: note: every figure below is the model's (model/ladder.py fitted to the held ladder "
          "at this corner), except f3db_ac_hz, the transistors' ac", file=log)
    for k in range(N):
        c = lad.curves[k]
        print(f"model: note: OTA {k + 1}: G {1e9 * c.G:.4f} nS, saturates at {1e9 * c.i_sat:.4f} nA, "
              f"curve fit {100 * c.fit_rms:.2f} % rms, swept to {c.e_max:.2f} V, offset left out "
              f"{1e3 * c.e_os:.1f} mV; "
              f"g {1e12 * lad.g[k]:.4f} pS, {1e9 * lad.outs[k].d_max:.4f} nA more at "
              f"{lad.outs[k].v_max:.2f} V; C_kk {1e12 * lad.C[k, k]:.4f} pF; "
              f"Y fit {100 * err[k]:.2f} %; noise at 10 Hz "
              f"{1e9 * math.sqrt(np.interp(10.0, nf, dens[k])) / c.G:.1f} nV/rtHz at the loop error",
              file=log)
    print("model: note: W = " + np.array2string(lad.W, precision=4).replace("\n", ""), file=log)
    print(f"model: note: buffer gain {b:.5f}, pole {fb:.4g} Hz, followers' gates on node 5 "
          f"{1e15 * lad.cf:.2f} fF; C (pF) = "
          + np.array2string(1e12 * lad.C, precision=4).replace("\n", ""), file=log)
    for k, v in figures.items():
        if not math.isfinite(v):
            raise m.MeasureError(f"{k} is not finite ({v})")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, BenchError, DeckError, RawFileError, FitError, ModelError,
            spice.SpiceError, OSError) as e:
        raise SystemExit(f"model: {type(e).__name__}: {e}")
