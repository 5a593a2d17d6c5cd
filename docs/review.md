# Review table

Each finding of the design review of the plan (Design review, table DR1 to DR10), of the second
review of the plan (issue 4, cases R2.1 and R2.2) and of later reviews; the test or run that
covers it; its status today. "Run" names a bench of `signoff/botrmsprobe.toml` or a pytest case
of `tests/`; the figures quoted come from the runs named in README's results table.

| id | finding, in short | test or run that covers it | status today |
|---|---|---|---|
| DR1 | Round 1 at power-on codes reads zero at -20 dBm for parts below -3.16 u of offset | `tests/test_trim.py::test_dr1_parts_at_every_offset_trim` (-4, -1.1, 0, +4 sigma, sigma = 10 u); the cw bench's round 1 at intercept 512 + IC_PRE; mismatch_yield (not built) | routine done, pytest passes; cw at tt trims from the pre-offset code (README results); mismatch_yield pending |
| DR2 | Quad sized for offset kills bandwidth; sized for bandwidth, offset needs a 10-bit intercept DAC | quad as separate instances (`cells/botrms_sqr.spice`, two a device, never m=); 10-bit intercept DAC in `cells/botrms_ota.spice`; cw prints its codes; the model bench prints each sample's offset and code (not built) | built; offset spread not simulated yet (mismatch: next issue); see R2.2 |
| DR3 | model_agree needs all five levels read again at the final codes | `benches/cw.py` reads -30 to -5 dBm at the final codes; law figures use only those | done in cw; model_agree itself pending (no model yet) |
| DR4 | A 6-bit slope DAC cannot cover the S spread | 7-bit slope DAC, i_ref = (21 + n) LSB (`cells/botrms_dac.spice`); `tests/test_law.py::test_slope_dac_law_reach_and_steps`; `tests/test_trim.py::test_slopes_at_both_ends_of_the_dac_reach_trim`; untrimmed S per corner against the reach (model bench, not built) | law and routine done; the circuit's code law is off the ideal by up to 1 dB (docs/failures.md), absorbed by round 2's secant at tt; corner spread pending |
| DR5 | The -20/-10 fit turns compression into a false intercept | fit with the curvature constant g (`botrms/law.py`, `botrms/trim.py`); `tests/test_trim.py::test_dr5_*` (one listed miss at 2x g); law_m25, law_m5, law_m30 at every corner | routine done; G_CURV set from the tt sweep (README); corners pending |
| DR6 | CMy from vdd - IR leaves the FVF window at the corner ends | replica FVF in `cells/botrms_dac.spice` sets vcm from vss and Vth; the driver's CMFB follows it (`cells/botrms_drv.spice`); row sat_margin (`benches/sat_margin.sp`) at every corner | built; sat_margin below 50 mV at tt (pending, with its figure) |
| DR7 | An open-loop transconductor compresses at large ms | closed-loop V-to-I around R_VI (`cells/botrms_ota.spice`); row vi_lin (`benches/vi_lin.sp`) at every corner | built; vi_lin figures in README |
| DR8 | RF poles droop 2.4 GHz against 1 GHz | quad and FVF at L 0.25, fast FVF, input high-pass as a designed tilt (`cells/botrms_drv.spice`); row flat_1g (`benches/flat.py`) at every corner | built; flat_1g at tt in README; corners pending |
| DR9 | CI time | one 1.5 us reading and one 3 us transient measured at tt; runs x cost / 8 in README; CI's own duration | measured (README) |
| DR10 | signoff drops a row when one sample gives no value | TrimError carries a one-line `reason` not starting with "Error" (`tests/test_trim.py::test_a_refusal_carries_what_was_read` and the refusal cases); the planted fault that pushes a sample out of range comes with the model bench | routine side done; the model bench and its fault pending |
| R2.1 | Round 2 can clip the -20 dBm reading (sensitivity from S 6 % off) and ship a part reading zero at -25 dBm | round 1 measures the intercept sensitivity from a second -20 dBm reading; verification after the last code change (`botrms/trim.py`); `tests/test_trim.py::test_case1_*`, `test_verify_refuses_*`; cw verifies at tt | fixed (held for the plan: with the estimate from S alone the synthetic case clips, `test_case1_the_estimate_from_s_alone_would_clip_round_2`) |
| R2.2 | 10 intercept bits cannot give both the 0.1 u step at ss_hot and the +-(systematic + 4 sigma) range at ss_cold when u(ss_cold)/u(ss_hot) > 1.28 | rule written into `cells/botrms_ota.spice` and `docs/design.md`: systematic + 4 sigma <= 51 u(ss_hot) at every corner, the quad sized to it before layout; checked by the model bench's offsets and the corner u's | still open (signoff/pending): needs u at every corner and the offset spread (next issue); at tt the DAC reaches +-38.5 u(tt) with a 0.075 u step (K_IC measured at tt) |
