# After an input overload: FSET from the SoC, and how soon the filter is back

habgmc's quasi-floating nodes (the ten summing gates, the ten pair wells, the pseudo-resistor
chain middles) hold their charge for seconds. An overload at the input moves them through the
input capacitors, and where a node is pushed past a junction it loses charge: when the overload
ends the node comes back displaced, and with FSET low it would drain at the network's corner
(0.1 to 2 Hz), far too slowly. The plan (architecture, "Operating points", start-up) has the SoC
raise FSET after an input overload, as after power-up. While FSET is high the input switches part
OTA1 from the pins and join its inputs, every pseudo-resistor conducts, and the gates are
switched to VQ.

## What the SoC gives, and what the filter promises

- FSET high for its one stated length, 10 ms (the pin table; benches/inc/fset.sp), once the
  overload is over. It may rise soon after
  (on the preamplifier's saturation flag) or late (when the ADC's codes have come back).
- 10 ms after FSET falls the filter is back to its offset and its gain: the output offset is
  within the offset row's +-5 mV and the 50 Hz gain within the gain row's 0 +- 0.5 dB.

The project rows overload_offset and overload_gain hold this at every corner (signoff
configuration); the overload bench prints the figures.

## The overload bench

The whole filter, every block as transistors and the core extracted, starts from the operating
point with FSET high, as the offset bench does, and runs with 100 mVpp of 50 Hz from the
preamplifier's 1 MOhm per side, the ADC's 2 pF sampling capacitors in track. Two events follow:

| event | the preamplifier's outputs, 10 ms | FSET (10 ms) rises | what it does to the filter |
|---|---|---|---|
| A, common mode | both at VSS (the larger swing from VCM: 1.13 to 1.2 V) | 1 ms after | OTA1's gates dip to 0.45 to 0.6 V below ground and its wells to ~0.45 V, past their junctions; when the pins come back the gates sit 0.21 to 0.28 V above VQ |
| B, differential | P at VDD, N at VSS (electrode pop, defibrillation) | 20 ms after | the ladder's nodes go to the rails and its common mode falls to 0.73 to 0.96 V; by the time FSET rises the ladder has come back and left gates up to 0.24 V above VQ (some 0.09 V below) and OTA1's P well up to VDD |

Event B's late FSET is the hard case for the gates: their charge then leaves through VQ, whose
follower, Nb, sinks only 0.5 nA; while FSET is high VQ is driven both ways (design review R27:
a copy of Nb and its sink ten times over, and a switched diode clamp, bias_trim). Both rails
were tried for the common-mode event (scratch, ss_cold): the VDD side moves the nodes less
(VDD - VCM is 0.4 to 0.85 V) and recovered as well; so did a 50 ms differential overload.

The deck's timing (benches/overload.sp):

```
   0 to 1 ms     FSET high from the operating point, falls at 1 ms (10 ns edge); the filter runs
                 with 100 mVpp differential at 50 Hz (cosine) centred on VCM
   11 to 21 ms   event A, a common-mode overload: both of the preamplifier's outputs at VSS
                 (a full-rail common-mode event, the larger swing from VCM), 10 us edges
   22 to 32 ms   FSET for t_fset (10 ms), 1 ms after the overload ends (the SoC on its
                 saturation flag)
   42 to 62 ms   window A: one 50 Hz period from 10 ms after FSET falls
   63 to 73 ms   event B, a differential overload: the P output at VDD, the N output at VSS
                 (electrode pop or defibrillation recovery); the ladder's nodes go to the rails
   93 to 103 ms  FSET for t_fset, 20 ms after the overload ends (the SoC waiting for the ADC's
                 codes): the ladder has come back by itself and lifted the summing gates above
                 VQ, so the gates' charge goes out through VQ
   113 to 133 ms window B (the run ends at 134 ms)
 The tone is off while an overload holds the outputs at the rails.
```

For each event one whole 50 Hz period from 10 ms after FSET falls gives the offset (its mean)
and the gain (correlated with the source). The bench reads the pins: with the ADC in track there
is no reset kick to leave out, and what it judges is set by the ladder's slow nodes, not by the
sampling, which the func bench covers. It also prints t_rec_ms, the time after FSET falls from
which the output stays within +-5 mV of the window's 50 Hz tone; the figures without a suffix
are the worse of the two events. About 25 s a corner on one core.

## Figures

Extracted core in all five OTAs, other blocks schematic, `signoff sim signoff/habgmc.toml
overload`, commit cdc294d; crossings through tools/crossings.toml (outside CI).

| corner | offset, mV | gain, dB | t_rec, ms (A / B) |
|---|---|---|---|
| tt | -0.400 | -0.063 | 3.54 / 3.34 |
| ss_cold | -0.162 | -0.081 | 4.38 / 4.03 |
| ff_hot | -0.565 | -0.074 | 2.87 / 2.72 |
| ss_cold_high (ss, 1.98 V, 0 C) | -0.141 | -0.076 | 4.33 / 4.03 |
| ff_cold (ff, 1.98 V, 0 C) | -0.242 | -0.060 | 3.37 / 3.22 |
| ss_hot (ss, 1.62 V, 70 C) | -0.364 | -0.073 | 3.65 / 3.45 |
| ff_hot_low (ff, 1.62 V, 70 C) | -0.474 | -0.077 | 2.88 / 2.73 |

In every run above the gates are within 2 mV of VQ and the wells within 2 mV of their level at
FSET's end 1.2 to 2.0 ms after FSET rises, in both events (a scratch reading of the same runs'
waveforms).

## What the bench does not cover

- A dip of the whole ladder's common mode to VSS, which the input does not reach (event B takes
  it to ~0.75 V): forced by a scratch deck (every ladder node sunk to VSS for 1 ms), it leaves
  the gates of OTAs 2-5 about 0.66 V above VQ. FSET then takes them to VQ within microseconds,
  but VQ itself rises to ~0.42 V and comes down only as fast as its clamp sinks: after 6 ms of
  FSET VQ and the gates are at 0.215 V at ss, 0 C (0.077 V above VQ's level), 0.164 V at tt
  (0.012 V above), and at VQ's level at ss, 70 C. The offset and the gain were still within
  their bands 10 ms after FSET (ss, 0 C: -0.11 mV, -0.08 dB; ss, 70 C: -0.40 mV, -0.07 dB); the
  gates' common mode then drains at the gate network's corner. The clamp is a diode-connected
  nfet, which conducts little once VQ is within ~0.2 V of its level at 0 C.
- The schematic view of the core: there ngspice stops 0.17 ms after FSET rises in event A at
  tt and ss_cold (time step too small at a gate chain middle, which VPR's fall drives to
  -0.27 V); ff_hot runs. CI runs the extracted core, which runs at every corner above.
