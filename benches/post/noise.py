"""noise bench: BSIM4's .noise plus the MOS junction noise that it leaves out (R7, R21).

noise_spec.raw: .noise's output density, integrated over 1-250 Hz for vn_bsim. noise_op.raw: the operating point (every node voltage).
noise_h.raw: 20 AC plots, the transfer impedance h to the differential output of a current
injected at wp, wn, gp, gn of OTA 1, then OTA 2, ... (the deck's loop order).
Junctions: habgmc/qfnodes.py from the run's deck copy (run.sp: the cells' netlists and the kit's
model files that the run used). Each summing node's Norton noise is the sum of its chains'
(exact shot noise 2 q (I + 2 Is) of each junction at its bias); vn_pr is its integral through
|h|^2. Figures: vn_uvrms, vn_bsim_uvrms, vn_pr_uvrms, and vn_pr's parts by kind of junction
(their squares add up to vn_pr^2): bulk pseudo-resistors, gate pseudo-resistors, the pair's
junctions on its wells, the fast-settle switches' drains on the gates; and by node: wells, gates.
It also writes noise_spectrum.csv in the run folder (frequency, .noise's density, the junctions'
density, V/sqrt(Hz); 1 Hz to 112 kHz), which the datasheet plots.

vn_sampled_uvrms: the in-band noise that the ADC sees. The ADC samples the outputs at 1 kS/s, so
the density at every |f - m 1 kHz| lands on f; the figure adds to vn_uvrms, as powers, what folds
onto 1 to 250 Hz from 500 Hz to 100 kHz of both densities (.noise's and the junctions', each on
its own sweep; habgmc.measure.folded_noise_vrms, images only). It is an estimate from .noise: ngspice has no
periodic noise analysis, and the ADC's track and hold is in the deck only as its load in track
(switch on, 2 pF a side), not simulated as a sampler; the densities above 100 kHz and the ADC's
own sampled kT/C noise are not counted.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habgmc import measure as m  # noqa: E402
from habgmc.bench import BenchError, emit, main, plots, run_dir  # noqa: E402
from habgmc.qfnodes import OTAS, SUMMING, Run  # noqa: E402

KINDS = ("bulk", "gate", "pair", "fset")
FS = 1e3          # the ADC's sampling rate, S/s
F_MAX = 100e3     # the densities are folded from 1 Hz up to here (the deck's sweeps reach 112 kHz)


def vrms(freq, psd, h) -> float:
    """sqrt of the integral of psd |h|^2 over 1 to 250 Hz (psd in A^2/Hz, h in V/A)."""
    return m.integrate_noise_vrms(freq, psd * np.abs(h) ** 2, f_lo=1.0, f_hi=250.0)


def bsim_spectrum():
    """Frequency and .noise's output density (V/rtHz) from noise_spec.raw."""
    spec = plots("noise_spec.raw")[0]
    return spec.vec("frequency").real, spec.vec("onoise_spectrum").real


def write_spectrum(freq, s_pr, f_bsim, d_bsim) -> None:
    """noise_spectrum.csv: the junctions' density on the transfer impedances' frequencies, and
    .noise's density interpolated onto them (log-log; .noise steps on its own grid)."""
    if f_bsim[0] > freq[0] * (1 + 1e-9) or f_bsim[-1] < freq[-1] * (1 - 1e-9):
        raise BenchError(f"noise_spec.raw spans {f_bsim[0]:.4g} to {f_bsim[-1]:.4g} Hz, "
                         f"noise_h.raw {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    s_bsim = np.exp(np.interp(np.log(freq), np.log(f_bsim), np.log(d_bsim)))
    with open(run_dir() / "noise_spectrum.csv", "w") as fh:
        fh.write("# written by benches/post/noise.py: output noise density of the whole filter\n")
        fh.write("freq_hz,bsim_v_rthz,junctions_v_rthz\n")
        for f, a, b in zip(freq, s_bsim, np.sqrt(s_pr)):
            fh.write(f"{f:.6g},{a:.6g},{b:.6g}\n")


def run():
    f_bsim, d_bsim = bsim_spectrum()
    vn_bsim = m.integrate_noise_vrms(f_bsim, d_bsim ** 2, f_lo=1.0, f_hi=250.0)
    op = plots("noise_op.raw")[0]
    hs = plots("noise_h.raw")
    if len(hs) != OTAS * len(SUMMING):
        raise BenchError(f"noise_h.raw holds {len(hs)} plots, the deck writes {OTAS * len(SUMMING)}")
    freq = hs[0].vec("frequency").real
    cell = Run(run_dir() / "run.sp")
    parts = {k: 0.0 for k in KINDS}     # squares, V^2
    nodes = {"w": 0.0, "g": 0.0}
    per_node: dict[str, float] = {}     # "ota<k>.<node> <kind>": V^2, for the log
    per_ota = [0.0] * OTAS
    s_pr = np.zeros(len(freq))          # the junctions' output density, V^2/Hz
    idx = 0
    for k in range(1, OTAS + 1):
        for node in SUMMING:
            h = hs[idx].vec("h")
            idx += 1
            if len(h) != len(freq):
                raise BenchError(f"noise_h.raw plot {idx}: {len(h)} points, the first has {len(freq)}")
            for ch in cell.chains(k, op, node):
                v2 = vrms(freq, ch.psd, h) ** 2
                s_pr += ch.psd * np.abs(h) ** 2
                parts[ch.kind] += v2
                nodes[node[0]] += v2
                key = f"ota{k}.{node} {ch.kind}"
                per_node[key] = per_node.get(key, 0.0) + v2
                per_ota[k - 1] += v2
    vn_pr = float(np.sqrt(sum(parts.values())))
    write_spectrum(freq, s_pr, f_bsim, d_bsim)
    print("note: vn_pr by OTA: " + ", ".join(f"{k + 1}: {1e6 * np.sqrt(v2):.1f}"
                                              for k, v2 in enumerate(per_ota)) + " uVrms", file=sys.stderr)
    for key, v2 in sorted(per_node.items(), key=lambda kv: -kv[1])[:12]:
        print(f"note: {key} junctions: {1e6 * np.sqrt(v2):.2f} uVrms", file=sys.stderr)
    img_bsim = m.folded_noise_vrms(f_bsim, d_bsim ** 2, fs=FS, f_lo=1.0, f_hi=250.0, f_max=F_MAX,
                                   images_only=True)
    img_pr = m.folded_noise_vrms(freq, s_pr, fs=FS, f_lo=1.0, f_hi=250.0, f_max=F_MAX,
                                 images_only=True)
    print(f"note: vn_sampled: folded in from {FS / 2:g} Hz to {F_MAX / 1e3:g} kHz at {FS:g} S/s: "
          f".noise {1e6 * img_bsim:.1f} uVrms, junctions {1e6 * img_pr:.2f} uVrms", file=sys.stderr)
    vn_sampled = float(np.sqrt(vn_bsim ** 2 + vn_pr ** 2 + img_bsim ** 2 + img_pr ** 2))
    emit(vn_uvrms=1e6 * float(np.hypot(vn_bsim, vn_pr)), vn_bsim_uvrms=1e6 * vn_bsim,
         vn_pr_uvrms=1e6 * vn_pr, vn_sampled_uvrms=1e6 * vn_sampled,
         **{f"vn_pr_{k}_uvrms": 1e6 * float(np.sqrt(parts[k])) for k in KINDS},
         vn_pr_wells_uvrms=1e6 * float(np.sqrt(nodes["w"])),
         vn_pr_gates_uvrms=1e6 * float(np.sqrt(nodes["g"])))


main(run)
