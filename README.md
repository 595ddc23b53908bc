# Edevo

Edevo is a dual-band LC VCO hard macro for the clock synthesizer of a multi-rate SerDes in SKY130. It tunes from 2.40 to 3.25 GHz in two bands held by two decoupled NMOS cross-coupled cores. Core 2's tank is the output in both bands. In the low band core 1 oscillates, and core 2, with its cross-coupling opened by a band switch, amplifies core 1's signal into its own inductors.

```
 vtune ──┬──────────────────────────────┬─────────
 L1 ══ tank 1 ── varactors      L2 ══ tank 2 ── varactors, Csw
        │  ╲── Cc ──► core 2 gates ◄── Cy ── band switch ── Cx ──┘
     core 1 ──── tail ◄─ mirror ─ iref ─► tail ──── core 2
 en, band ──► control logic            tank 2 ──► source follower ──► outp, outn
```

## Results

No row is met yet. The circuit is still in design and no bench has run in CI, so every row stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| band_low_edge | at most 2.40 GHz | none | none | none | no bench yet | pending |
| band_high_edge | at least 3.25 GHz | none | none | none | no bench yet | pending |
| band_overlap | at least 1% | none | none | none | no bench yet | pending |
| kvco | at most 1.2 GHz/V | none | none | none | no bench yet | pending |
| output_swing | at least 400 mVppd | none | none | none | no bench yet | pending |
| output_swing_mismatch | at least 400 mVppd | none | | | no bench yet | pending |
| supply_current | at most 12 mA | none | | | no bench yet | pending |
| startup | at most 200 ns | none | none | none | no bench yet | pending |
| function_typical | at most 200 ns | none | | | no bench yet | pending |
| function | at most 200 ns | none | none | none | no bench yet | pending |
| device_stress | at most 1.95 V | none | none | none | no bench yet | pending |
| phase_noise_2g5, phase_noise_3g125 | at most -108 dBc/Hz | none | none | none | no model yet | pending |
| model_agreement | at most 1.5% | none | none | none | no model yet | pending |
| logic rows | 0 failures, 0 unknowns, 0 violations, slack at least 0 | none | | | not built | pending |

## Use

`make test` runs the tests and `signoff run` on each configuration in `signoff/`. The project needs the `signoff` sign-off command, and only a last line of SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because every row is pending.

Not run yet: every bench, every corner, the mismatch samples, the crossings outside CI and the CPU-rate measurement.
