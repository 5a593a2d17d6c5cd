# Review table

Each finding of the design review of the plan (Design review, table DR1 to DR10), of the second
review of the plan (issue 4, cases R2.1 and R2.2; the issue names another file for them, and this table is the project's review table) and of later reviews; the test or run that
covers it; its status today. "Run" names a bench of `signoff/botrmsprobe.toml` or a pytest case
of `tests/`; the figures quoted come from the runs named in README's results table.

| id | finding, in short | test or run that covers it | status today |
|---|---|---|---|
| DR1 | Round 1 at power-on codes reads zero at -20 dBm for parts below -3.16 u of offset | `tests/test_trim.py::test_dr1_parts_at_every_offset_trim` (-4, -1.1, 0, +4 sigma, sigma = 10 u); the cw bench's round 1 at intercept 512 + IC_PRE; mismatch_yield (not built) | routine done, pytest passes; on transistors round 1 reads at code 1012 (+38.4 u at tt, CI run of 2026-12-22); mismatch_yield pending |
| DR2 | Quad sized for offset kills bandwidth; sized for bandwidth, offset needs a 10-bit intercept DAC | quad as separate instances (`cells/botrms_sqr.spice`, two a device, never m=); 10-bit intercept DAC in `cells/botrms_ota.spice`; cw prints its codes; the model bench prints each sample's offset and code (not built) | built; offset spread not simulated yet (mismatch: next issue); see R2.2 |
| DR3 | model_agree needs all five levels read again at the final codes | `benches/cw.py` reads -30 to -5 dBm at the final codes; law figures use only those | done in cw; model_agree itself pending (no model yet) |
| DR4 | A 6-bit slope DAC cannot cover the S spread | 7-bit slope DAC, i_ref = (21 + n) LSB (`cells/botrms_dac.spice`); `tests/test_law.py::test_slope_dac_law_reach_and_steps`; `tests/test_trim.py::test_slopes_at_both_ends_of_the_dac_reach_trim`; untrimmed S per corner against the reach (model bench, not built) | law and routine done; final slope codes 35 at tt, 17 ff_cold, 49 ff_hot; at ss_cold S falls as the code rises and the routine refuses the part (slope code 240), open (CI run of 2026-12-22, docs/failures.md) |
| DR5 | The -20/-10 fit turns compression into a false intercept | fit with the curvature constant g (`botrms/law.py`, `botrms/trim.py`); `tests/test_trim.py::test_dr5_*` (one listed miss at 2x g); law_m25, law_m5, law_m30 at every corner | routine done; G_CURV from the tt transistors; law_m25, law_m15, law_m5 within 1 dB at tt, ff_cold, ff_hot, no value at the ss corners (trim refused), open (CI run of 2026-12-22) |
| DR6 | CMy from vdd - IR leaves the FVF window at the corner ends | replica FVF in `cells/botrms_dac.spice` sets vcm from vss and Vth; the driver's CMFB follows it (`cells/botrms_drv.spice`); row sat_margin (`benches/sat_margin.sp`) at every corner | built; sat_margin 25.1 mV at tt, -68.3 mV at ff_hot, open on signoff/pending (CI run of 2026-12-22) |
| DR7 | An open-loop transconductor compresses at large ms | closed-loop V-to-I around R_VI (`cells/botrms_ota.spice`); row vi_lin (`benches/vi_lin.sp`) at every corner | built; vi_lin 0.16 % at tt, 1.79 % at ff_hot and 1.52 % at ss_cold, open on signoff/pending (CI run of 2026-12-22) |
| DR8 | RF poles droop 2.4 GHz against 1 GHz | quad and FVF at L 0.25, fast FVF, input high-pass as a designed tilt (`cells/botrms_drv.spice`); row flat_1g (`benches/flat.py`) at every corner | built; flat_1g +0.15 dB at tt, -0.23 ff_cold, -0.09 ff_hot, no value at the ss corners (trim refused); extracted core not drawn (CI run of 2026-12-22) |
| DR9 | CI time | one 1.5 us reading and one 3 us transient measured at tt; runs x cost / 8 in README; CI's own duration | measured: 607 s for a 3 us transient at tt; 96 min estimated for the whole of CI, over the 80 min budget (ci_time on signoff/pending); the CI run took 118.5 min (README, Simulation cost) |
| DR10 | signoff drops a row when one sample gives no value | TrimError carries a one-line `reason` not starting with "Error" (`tests/test_trim.py::test_a_refusal_carries_what_was_read` and the refusal cases); the planted fault that pushes a sample out of range comes with the model bench | routine side done; the model bench and its fault pending |
| R2.1 | Round 2 can clip the -20 dBm reading (sensitivity from S 6 % off) and ship a part reading zero at -25 dBm | round 1 measures the intercept sensitivity from a second -20 dBm reading; verification after the last code change (`botrms/trim.py`); `tests/test_trim.py::test_case1_*`, `test_verify_refuses_*`; cw verifies at every corner it trims; planted fault trim_sign | fixed (held for the plan: with the estimate from S alone the synthetic case clips, `test_case1_the_estimate_from_s_alone_would_clip_round_2`); on transistors round 1 measured 0.075 u a code at tt, and at ss_hot refused a measured 0.148 u a code against 0.115 estimated (CI run of 2026-12-22) |
| R2.2 | 10 intercept bits cannot give both the 0.1 u step at ss_hot and the +-(systematic + 4 sigma) range at ss_cold when u(ss_cold)/u(ss_hot) > 1.28 | rule written into `cells/botrms_ota.spice` and `docs/design.md`: systematic + 4 sigma <= 51 u(ss_hot) at every corner, the quad sized to it before layout; checked by the model bench's offsets and the corner u's | still open (signoff/pending): needs u at every corner and the offset spread (next issue); round 1's measured step: 0.075 u a code at tt and ff_hot, 0.043 ff_cold, 0.148 ss_hot (CI run of 2026-12-22), so the reach is +-38.5 u at tt and +-22 u at ff_cold, and the step at ss_hot is coarser than 0.1 u |
