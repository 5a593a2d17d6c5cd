Design review
=============

Every finding of the reviews of the plan: the first review (DR1 to DR10), the review of the
first cut at the corners (DR11 to DR20), the second review of the plan (R2.1, R2.2), the
review of the revised plan (DR21 to DR28) and the review of the corners and the model (DR29 to
DR43, with the additions from the trace of the model's noise deck), the rest state at trimmed
codes (DR44) and the law at fast, 1.08 V, 85 C (DR45). The test or run names a bench of
``signoff/botrmsprobe.toml``, a pytest case under ``tests/`` or a make target; each status
names the run that gave its figures. Run A is `signoff run signoff/botrmsprobe.toml` on the tree
of 2026-12-24 with the log-domain root, before the slope DAC's master was centred.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 20 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - DR1
     - Round 1 at power-on codes reads zero at -20 dBm for parts below -3.16 u of offset (15 % of parts at 3 u sigma).
     - serious
     - Round 1 starts at intercept 512 + 447, a pre-offset of about 24 u at S = 4; power-on 512 stays the untrimmed state.
     - tests/test_trim.py::test_dr1_parts_at_every_offset_trim; mismatch_yield (model bench)
     - routine done, pytest passes at -1.1 and 0 sigma; +-4 sigma parts are listed misses (intercept reach); every nominal corner trims on transistors and in the model (run A); mismatch_yield 17 of 40 (run A), open
   * - DR2
     - A quad sized for offset loads x with 100 to 220 fF; sized for bandwidth its offset is 6 to 10 u.
     - serious
     - Quad sized for bandwidth (2 um^2 a device, two separate instances each) at gm/ID 24 behind followers three times the quad's width; 10-bit intercept DAC.
     - cw prints its codes at every corner; the model bench's offset_mv and offset_u (seeds 1 to 40 at ss_cold); benches/offset.sp
     - ms offset of the nominal part 1.7 to 5.6 mV at the five corners (model, run A); over the seeds open with icpt_reach
   * - DR3
     - cw could not give model_agree from readings taken at other codes.
     - serious
     - cw reads -25 to -5 dBm again at the final codes (-30 dBm in make stretch); agreement uses only those.
     - cw's agree_db at its final codes; model_agree
     - agree_db 0.12 to 0.25 dB at every corner, all five levels read at cw's final codes (run A), met
   * - DR4
     - A 6-bit slope DAC cannot cover the spread of S.
     - serious
     - 7-bit slope DAC, i_ref = (21 + n) x 50 nA.
     - tests/test_law.py::test_slope_dac_law_reach_and_steps; dac (i_ref within 1 %); the model's s_reach_db; cw's r1_s
     - i_ref within 0.74 % at every code and corner (dac, 2026-12-24); the nominal ss_cold part trims at slope 13 to 14 (run A); 8 of the 40 ss_cold samples still fall outside the slope reach (mismatch_yield, open)
   * - DR5
     - The -20/-10 dBm fit turns compression at -5 dBm into a false intercept.
     - serious
     - The fit carries one curvature constant g on the RF term; the trim aims at s_target(g).
     - tests/test_trim.py::test_dr5_*; law_m25, law_m5, law_m30 at ff_cold
     - routine done; law_m5 -0.32 to -0.20 dB and law_m25 -0.10 to +0.99 dB at every corner (run A); the curvature constants stay open (routine_constants)
   * - DR6
     - A CM level set as vdd - IR leaves the FVF window at the corner ends.
     - serious
     - vcm from a device replica chain (70 %) and vdd - Vsg (30 %); followers level-shifted.
     - sat_margin and drv at every corner
     - sat_margin 52.5 to 145.8 mV at every corner (the signoff run of 2026-12-23 on the tree with the split-tail driver); 54.5 to 134.9 mV at the four crossings (make crossings, 2026-12-23); the vcm replica is 70 % device-referred, so the Architecture's rule holds in part (design notes)
   * - DR7
     - An open-loop transconductor compresses 7.7 % at 100 mV of ms.
     - serious
     - Closed-loop V-to-I around a poly resistor.
     - vi_lin at every corner
     - vi_lin 0.16 to 0.54 % at every corner (corner runs of 2026-12-23), met
   * - DR8
     - RF poles droop 2.4 GHz against 1 GHz by 0.7 to 1.1 dB.
     - serious
     - Every RF pole counted; the input high-pass is a designed tilt (Rb 1.46 kohm), the followers' bypass sets the rest.
     - flat_1g at every corner; drv's flat_db
     - flat_1g -0.07 dB at tt, +0.30 ss_hot, -0.47 ff_cold, -0.43 ff_hot; ss_cold refuses the trim (the signoff run of 2026-12-23 on the tree with the split-tail driver); drawn core not built
   * - DR9
     - CI time of 3 us transients, 545 to 1060 core-minutes.
     - serious
     - Readings of 1.0 us, a round's readings side by side, one-round codes for flat, step and two_tone.
     - CI's wall and user time in README
     - flat, step and two_tone take their codes from the model (about 50 s of CPU against about 400 s for a round of transients); the supply's four cases run side by side; 37.4 min and 276 min of user time (.ci/run on a clean clone of 067789e); see README
   * - DR10
     - signoff drops a row when one mismatch sample gives no value.
     - serious
     - A refused part is a failed sample with its reason on a line not starting with Error.
     - the model bench (pass = 0 with the reason on a line not starting with Error, exit 0); tests/test_trim.py refusal cases; the planted fault (not built)
     - done in the bench: 40 values at ss_cold, 17 pass and 23 refused or failed with their reasons (run A); the planted fault is not built yet (fault_dr10)
   * - DR11
     - Slope DAC pass switches with 0.39 V of Vgs at ss_cold: i_ref 1.18 uA at code 32.
     - serious
     - NMOS pass and dump devices at L 1 on an iref pin held at 0.17 to 0.47 V by the root's input.
     - dac (iref_err_pct, sw_ov_mv) at every corner
     - least overdrive 227 mV at ss_cold, i_ref within 0.96 % at every corner (corner runs of 2026-12-23), met
   * - DR12
     - Driver load current (vdd - vcm)/RL, 14:1 over the corners; gain 0.40 at ss_cold.
     - serious
     - Pair current from split tails of 16 x ib_drv each, degenerated by one rhigh resistor between the sources; loads return to one top node fed by the CM loop's PMOS.
     - drv (drv_pair, drv_cm, drv_gain, drv_top) and stab_cmfb at every corner
     - pair 323 to 334 uA a side, CM within 4.9 mV, gain -6.83 to -8.06 dB against -7.42 at tt, top PMOS 54 to 276 mV of margin (the signoff run of 2026-12-23 on the tree with the split-tail driver), met
   * - DR13
     - The root loses regulation at 1.08 V, -40 C above 5.5 uA; its law reads -1.1 to +1.8 dB.
     - serious
     - four recorded attempts (failure notes, botrms_sqrt): the cell in place, a reworked core, a log-domain error detector, the same with a folded error amplifier and a rest clamp; none meets both law and settling
     - root (root_law) at every corner; stab_root
     - the root regulates from 50 nA to 25 uA at every corner (root, 2026-12-24); root_law 1.33 to 1.75 dB, out of reach with three records; the law after the two-point fit is open (root_fit_low, root_fit_high)
   * - DR14
     - The intercept step scales with R_o; the estimate from S misses by 29 % at ss_hot.
     - serious
     - The routine trusts its measured sensitivity within a band set from the measured spread over corners.
     - cw prints measured and estimated sensitivity at every corner; the model's icpt_step_uv (model_icpt_step) and the planted fault dac_mirror
     - K_IC measured 2.62e-6 to 4.08e-6 V^2 at the corners that reach round 1's sensitivity reading; the model's step 57.1 to 71.1 uV against 57.8 to 72.4 uV on the unit bench (the signoff run of 2026-12-23 with the model bench), met
   * - DR15
     - The FVF sink's room closes at ff_hot (-68 mV at -5 dBm).
     - serious
     - Level-shifted followers; sink level from a replica; the driver balanced at RF (xn/xp 1.36).
     - sat_margin at every corner
     - sat_margin 56.9 mV at ff_hot, 52.5 at ss_hot (the signoff run of 2026-12-23 on the tree with the split-tail driver), met at the five corners; at the crossings 54.5 to 134.9 mV (make crossings, 2026-12-23), met
   * - DR16
     - The V-to-I loop is unstable at ss_cold, 0.5 V.
     - serious
     - Mo 32/2 without degeneration, cascode bias from a replica, Rz 8 kohm, Cc 1.6 pF.
     - stab_vi over -50 mV to 0.5 V, vi_lin, at every corner; planted fault ota_rz
     - stab_vi 58.8 to 78.4 deg at every corner, vi_lin met; the fault ota_rz reads -69 deg at tt (corner runs of 2026-12-23), met
   * - DR17
     - The root's loop has 12.6 to 41 deg at the ff corners.
     - serious
     - as DR13: the third and fourth attempts make the loop gain nearly constant (54 to 71 deg) but do not settle the readings
     - stab_root at codes 0 and 127
     - stab_root 55.9 to 70.9 deg at codes 0 and 127 at every corner (run A), met; gain margin 9.9 dB at ff_hot against the architecture's 10 dB
   * - DR18
     - The driver's CM loop has 21 to 38 deg and no loop gain at ss_cold.
     - serious
     - With the new CM loop, a 0.3 pF Miller capacitor across the top PMOS makes the dominant pole.
     - stab_cmfb at every corner
     - stab_cmfb 77.8 to 80.5 deg, DC gain 43 to 50 dB at every corner (corner runs of 2026-12-23), met
   * - DR19
     - Readings are not settled: the root starts from rest and slews 57 nA through its Miller capacitor.
     - serious
     - readings of 1.0 us with the settled check; averaging 64 to 97 ns; the root's settling from rest is open (DR13)
     - every reading's settled check; root_step
     - every reading settles inside its T at every level and corner (run A); root_settle out of reach, root_rest met
   * - DR20
     - CI took 118.5 of 120 min while two corners refused early.
     - serious
     - Readings of 1.0 us, rounds side by side, one-round codes for flat, step and two_tone.
     - CI's wall and user time in README
     - open: the clean-clone CI of 49eebf9 took 63.8 min and 472 CPU-min (README, ci_budget)
   * - DR21
     - A CM loop that steers a source beside each load cannot hold x.
     - serious
     - Both loads return to one top node driven by the CM loop through a PMOS.
     - drv and stab_cmfb at every corner
     - as DR12, met (corner runs of 2026-12-23)
   * - DR22
     - tau up to 250 ns cannot settle from rest in 0.8 us; a half-window test passes a 0.1 dB error.
     - serious
     - tau 64 to 97 ns; the settled test compares the window with one ending 0.2 us earlier.
     - ota_tau; every reading's settled check
     - ota_tau 62.8 to 95.0 ns; every reading settled at every corner (run A), met
   * - DR23
     - out reaches its ceiling at ss_cold in round 1 and the root loses regulation.
     - serious
     - R_o on a copy of I_o outside the loop; round 1 at slope 12; a reading at the ceiling is refused.
     - tests/test_trim.py::test_round_1_stays_under_the_ceiling_*, ::test_a_reading_at_the_ceiling_is_refused; stab_root
     - pytest passes; the root's loop in regulation up to out's ceiling at every corner (stab_root, run A), done
   * - DR24
     - The fit applies the compression to the pedestal too.
     - serious
     - Fit S^2 (x (1 - g x) + b); round 2's slope from its own S by the DAC law.
     - tests/test_trim.py::test_round_2_slope_from_its_own_s_on_a_compressed_part; tests/test_law.py::test_fit_two_point_*
     - pytest passes, done
   * - DR25
     - A V/R intercept unit cannot keep the step a fixed share of u.
     - minor
     - Withdrawn from the plan; the routine measures the sensitivity.
     - cw prints measured and estimated sensitivity
     - cw prints both at every corner that trims, done
   * - DR26
     - The error budget left V-to-I compression out at -25 dBm.
     - minor
     - Budget row 0.10 / 0.02 / 0.10 dB.
     - vi_lin; law_m25 at every corner
     - vi_lin 0.16 to 0.54 % (corner runs of 2026-12-23); law_m25 open (DR19)
   * - DR27
     - With one-round codes the benches need 4.6 CPU-hours.
     - minor
     - Budget 5 CPU-hours and 45 minutes; benches without RF take the circuit's own steps.
     - CI's wall and user time in README
     - see CI time in README
   * - DR28
     - u at 2x of tt leaves 0.6 dB of slope reach before mismatch.
     - minor
     - u within 0.6x to 1.6x of tt at every corner: the driver's degeneration in rhigh cancels the rppd corner (gm Rs / 2 = 0.75).
     - u_spread (drv) at every corner; cw's r1_s; the model's k_rf and s_untrimmed
     - u 0.64x to 1.57x of tt, met; the untrimmed S at ss_cold is 5.13 V/V at code 32 and the nominal part trims (model, run A)
   * - R2.1
     - Round 2 can clip the -20 dBm reading and ship a part reading zero at -25 dBm.
     - serious
     - Round 1 measures the intercept sensitivity; verification after the last code change.
     - tests/test_trim.py::test_case1_*, ::test_verify_refuses_*; planted fault trim_sign
     - fixed; pytest passes and the fault trim_sign is caught
   * - R2.2
     - Ten intercept bits cannot give both the step at the smallest u and the reach at the largest offset.
     - serious
     - Offset measured in volts against the DAC's reach at every corner.
     - icpt_dac, icpt_step, the model's offset over 40 seeds, benches/offset.sp
     - step 57.8 to 72.4 uV against 75.3 uV, met; reach +-29.5 to +-37.0 mV against systematic + 4 sigma of 69.1 mV from the model's seeds at ss_cold (.ci/run on a clean clone of a81a60e) and 70 to 81 mV from benches/offset.sp, open after three recorded attempts (icpt_reach)
   * - DR29
     - The root's linear error detector spreads its loop gain 180:1 over 50 nA to 25 uA: 8 deg at ff_hot, and the -25 dBm reading moves +5.4 to +8.3 dB between its windows at 1.0 us.
     - serious
     - The cell is now the log-domain root grown from the fourth attempt (core at lower densities, the pedestal 1 % under 5 uA, one bleed each side, the rest clamp's reference from the pedestal's master).
     - stab_root at every corner; root, root_step, root_rest, root_fit_low, root_fit_high at every corner; law_m25
     - stab_root 55.9 to 70.9 deg at every corner, law_m25 -0.10 to +0.99 dB at every corner (run A); root_rest 0.55 to 0.96 us, met; root_fit_low 0.53 to 1.57 dB and root_fit_high 0.32 to 0.50 dB, open (signoff/pending)
   * - DR30
     - A reading of about 1 us with the root at most 0.25 us cannot be met by a weak-inversion core that keeps its law.
     - serious
     - T per level and corner from the measured settling plus 0.3 us (make settling, bench.T_READ_US), at most 2.5 us; the root from rest within 1.0 us (own row root_rest); root_settle kept at 0.25 us with out_of_reach records.
     - every reading's settled check; root_rest; root_settle; make settling
     - every level settles inside its T at every corner (run A: law_m25 to law_m5 all have values); root_rest met; root_settle out of reach with three records (doc/attempts/)
   * - DR31
     - At 1.08 V, -40 C the root leaves regulation from 3 uA, round 1 reads S = 6.33 V/V and the trim is refused.
     - serious
     - The new root regulates from 50 nA to 25 uA or out's ceiling at codes 0 and 127 at every corner (iin 0.46 to 0.67 V at ss_cold).
     - root at ss_cold; law_m15 and mismatch_yield at ss_cold
     - law_m15 +0.38 dB and law_model 0.48 dB at ss_cold (run A); mismatch_yield has 40 values, 17 pass (open)
   * - DR32
     - Start-up takes 3.1 to 4.7 us: the OTA's nA bias legs and the root's rest.
     - serious
     - The OTA's three slow legs (vbp, vbt, vbd) carry four times their current at the same density; the root's clamp and bleeds come from the pedestal's master.
     - startup at every corner
     - startup 1.01 to 1.52 us at every corner (signoff sim startup, 2026-12-24; run A), met
   * - DR33
     - Ten bits of intercept at 0.1 u a step reach at most 51 u at u_spread's floor against 110 u of offset and pre-offset.
     - serious
     - Not built yet: the offset and noise work (the levers of the architecture's ms offset budget).
     - the offset run against icpt_dac's reach; mismatch_yield
     - open (icpt_reach on signoff/pending)
   * - DR34
     - Round 1's pre-offset passes every ms-domain compression; a secant carries it into round 2 and lands it 0.3 to 0.5 u low.
     - serious
     - Round 2's and round 3's intercepts from round 1's measured sensitivity; a third round wherever verification asks for it; cw closes its trim on its own readings at the final codes and prints the model's codes beside its own.
     - tests/test_trim.py::test_round_2_intercept_from_round_1_sensitivity_not_the_secant, ::test_verification_that_finds_the_law_off_takes_round_3_from_its_readings, ::test_follow_*; flat_1g and law_m25 at every corner
     - pytest passes; flat_1g -0.59 to +0.41 dB and law_m25 -0.10 to +0.99 dB at every corner (run A); ss_hot took a third round in cw
   * - DR35
     - CI with ss_cold trimming and longer readings: 354 to 397 CPU-min, 48 to 54 min of wall time.
     - serious
     - T per level and corner from the measured settling; the -30 dBm readings in make stretch; flat, step and two_tone from the model's codes; the budget kept in README.
     - the whole .ci/run on a clean clone, wall and user time in README
     - open: the clean-clone CI of 49eebf9 took 63.8 min and 472 CPU-min (README, ci_budget)
   * - DR36
     - A pre-offset of systematic + 4 sigma leaves a -4 sigma part with a negative systematic offset reading zero at -20 dBm.
     - minor
     - Not built yet: pre-offset 4 sigma - systematic + 3 u (the offset and noise work).
     - pytest of round 1 at -4 sigma with a negative systematic offset
     - open
   * - DR37
     - The driver's gain row (+-1.5 dB of tt) is wider than u's range allows.
     - minor
     - Not built yet: the driver's gain row follows u's range (the offset and noise work).
     - drv_gain and u_spread at every corner and the crossings
     - open; drv_gain and u_spread met at every corner on today's rows (signoff run below)
   * - DR38
     - The output noise at -25 dBm is 10 uV/sqrt(Hz) flat to 1 MHz; 58 % from the OTA's folding PMOS and 19 % from its tails through the 9 uS input.
     - serious
     - Not built yet: a V-to-I that does not buy its range with Gm (the offset and noise work).
     - the model's noise figure at every corner with its contributors; vi_lin
     - open (the model prints noise_est_uv, an estimate)
   * - DR39
     - The routine's stated 0.3 mV rms spends the error budget's whole noise row as one sigma.
     - serious
     - Not built yet: readings of about 0.1 mV rms and 2.3 uV/sqrt(Hz) at out at -20 dBm (the offset and noise work). Verification now carries a guard band of 2 sigma of the stated reading error.
     - the model's noise at -20 and -25 dBm; tests/test_reading_accuracy.py
     - open; the guard band: tests/test_trim.py::test_the_guard_band_is_two_sigma_of_the_stated_reading_error, tests/test_reading_accuracy.py (pytest passes)
   * - DR40
     - The quad's overdrive lever at fixed current and L raises sigma as fast as it lowers offset over u.
     - serious
     - Not built yet: the quad's channel length at constant area and current, after the seeds run on the core and the OTA apart (the offset and noise work).
     - the offset run split into core and OTA at ss_cold and ff_cold; flat_1g, sat_margin, drv_top
     - open
   * - DR41
     - The compression bound applied to the pre-offset misses round 1's measured b of up to 8 sigma + 3 u.
     - minor
     - Not built yet: the bound tested on round 1's measured b and round 1 correcting short (the offset and noise work); the third round that closes such a part is in the routine.
     - pytest at +2 and +3 sigma with compression at the budget's row
     - open
   * - DR42
     - The DAC's reach rule counted only the final code, not round 1's pre-offset.
     - minor
     - Not built yet: the reach rule counts round 1's pre-offset (the offset and noise work).
     - pytest of the routine at today's reach; the offset run against icpt_dac
     - open (icpt_reach)
   * - DR43
     - Three smallest-u corners were named; the step at 0.74 mV is 0.108 u.
     - minor
     - One reference: u_spread's floor (0.753 mV) sets the step (75.3 uV).
     - icpt_step and u_spread at every corner
     - icpt_step 57.9 to 72.4 uV and u_spread met at every corner (run A), done
   * - DR44
     - No input at trimmed codes: the rest clamp oscillates.
     - serious
     - Diode at c, four-to-one return into e.
     - stab_clamp, rest_pp (rest bench)
     - 57.1 to 67.5 deg, rest_pp under 0.0001 mV (CI of 56e02f2), met
   * - DR45
     - Fast, 1.08 V, 85 C: -25 dBm reads +1.02 dB after trim.
     - serious
     - The intercept's aim follows the trim temperature.
     - law_m25_lv, law_m15_lv, law_m5_lv, law_model_lv
     - +0.20 dB on transistors, model 0.33 dB (CI of 56e02f2), met
