# Square root, attempts 4 and 5: the log-domain roots

Attempt 4 is cells/attempts/botrms_sqrt_v4.spice (runs of 2026-12-23); attempt 5 is the cell
grown from it (`signoff sim signoff/botrmsprobe.toml root` and `root_step`, 2026-12-24).

| corner | law, no fit, attempt 4 | from rest, attempt 4 | law, no fit, attempt 5 | from rest, attempt 5 |
|---|---|---|---|---|
| tt | 2.38 dB | 0.51 us | 1.54 dB | 0.75 us |
| ss_cold | 2.38 dB | 0.77 us | 1.75 dB | 0.74 us |
| ss_hot | 2.54 dB | 0.45 us | 1.70 dB | 0.96 us |
| ff_cold | 2.20 dB | 4.45 us | 1.33 dB | 0.55 us |
| ff_hot | 2.42 dB | 0.60 us | 1.70 dB | 0.68 us |

With no fit, moderate inversion of M2 and M4 at 25 uA and the rest clamp below about 100 nA set
the law. A weak-inversion core accurate to its law has its poles at 2 to 5 MHz at 35 nA, and
0.25 us from rest needs a crossing near 4 MHz; lower densities in M2 and M4 improve the law and
slow the step from rest past the readings' 1.0 us.
