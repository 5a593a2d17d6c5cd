# Square root, attempt 2: core at L 0.25 um with cascoded M3 and M4

cells/attempts/botrms_sqrt_v2.spice, kept out of the cell.

| corner | law, no fit (root_law) | from rest (root_settle) |
|---|---|---|
| tt | 0.54 dB | not settled after 20 us |
| ss_cold | 0.86 dB | not run |
| ss_hot | 0.55 dB | not run |
| ff_cold | 0.60 dB | not run |
| ff_hot | 0.50 dB | not run |

Runs: `signoff sim` of the law deck and the step deck on a private configuration, 2026-12-23.
The loop gain spreads 180:1 over 50 nA to 25 uA while the core's poles spread 20:1, so no fixed
compensation is both stable at 25 uA and fast at 35 nA.
