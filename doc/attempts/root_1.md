# Square root, attempt 1: the first-cut root with lowered inputs

Closed-loop PMOS translinear root with a linear error detector (the cell until 2026-12-23).

| corner | law, no fit (root_law) | from rest (root_settle) |
|---|---|---|
| tt | 4.13 dB | 0.77 us |
| ss_cold | 7.37 dB | 0.25 us |
| ss_hot | 4.98 dB | 0.39 us |
| ff_cold | 4.47 dB | 4.71 us |
| ff_hot | 3.45 dB | 1.11 us |

Runs: the signoff run of 2026-12-23 on the tree with the split-tail driver (root, root_step).
The core rail sits 0.48 V under vdd and the sinks go to triode at ss_cold; the loop gain goes as
i_sig, slow at 35 nA and marginal at 25 uA.
