* The ECG preamplifier as habgmc's input sees it: a differential source centred on the filter's
* own VCM (the preamplifier takes VCM as its output common mode), 1 MOhm output resistance per
* side. The bench sets the differential voltage on node pdiff (V, differential, source-side).
* Like any amplifier output, its common mode stays within its supplies (0 to VDD): at power-up,
* before habgmc's bias is valid, VCM is undefined and an unclamped copy of it, fed back through
* the input switches' channels, made VCM settle at -0.4 V (doc/notes.md).
Bcm pcm 0 V = max(0, min(v(vcm), v(vdd)))
Esp psp pcm pdiff 0 0.5
Esn psn pcm pdiff 0 -0.5
Rsp psp inp 1Meg
Rsn psn inn 1Meg
