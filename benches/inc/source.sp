* The ECG preamplifier: differential source on pdiff, centred on VCM, 1 MOhm a side (doc/benches.md).
Bcm pcm 0 V = max(0, min(v(vcm), v(vdd)))
Esp psp pcm pdiff 0 0.5
Esn psn pcm pdiff 0 -0.5
Rsp psp inp 1Meg
Rsn psn inn 1Meg
