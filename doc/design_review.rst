Design review
=============

Every finding of the reviews of the plan: the first review (DR1 to DR10), the review of the
first cut at the corners (DR11 to DR20), the second review of the plan (R2.1, R2.2) and the
review of the revised plan (DR21 to DR28). The test or run names a bench of
``signoff/botrmsprobe.toml``, a pytest case under ``tests/`` or a make target; each status
names the run that gave its figures.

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
     - tests/test_trim.py::test_dr1_parts_at_every_offset_trim; mismatch_yield (model bench, not built)
     - routine done, pytest passes at -1.1 and 0 sigma; +-4 sigma parts are listed misses (intercept reach); on transistors round 1 reads at code 959 at every corner (corner runs of 2026-12-23); mismatch_yield not built
   * - DR2
     - A quad sized for offset loads x with 100 to 220 fF; sized for bandwidth its offset is 6 to 10 u.
     - serious
     - Quad sized for bandwidth (2 um^2 a device, two separate instances each); 10-bit intercept DAC.
     - cw prints its codes at every corner; benches/offset.sp (seeds 1 to 40); the model bench (not built)
     - quad built to 2 um^2 a device; offset sigma 15.4 mV (ss_cold) and 16.7 mV (ff_cold) over seeds 1 to 40, the core's share 14 to 15.5 mV; open with icpt_reach
   * - DR3
     - cw could not give model_agree from readings taken at other codes.
     - serious
     - cw reads -30 to -5 dBm again at the final codes; agreement uses only those.
     - cw at every corner; model_agree (model not built)
     - cw reads every level at the final codes; model_agree not built
   * - DR4
     - A 6-bit slope DAC cannot cover the spread of S.
     - serious
     - 7-bit slope DAC, i_ref = (21 + n) x 50 nA.
     - tests/test_law.py::test_slope_dac_law_reach_and_steps; dac (i_ref within 1 %); cw's r1_s at every corner against the reach
     - i_ref within 0.06 to 0.96 % at every corner (dac); untrimmed S +5.7 dB at ss_cold and -5.3 dB at ff_hot from target, beyond the DAC's -4.0 / +4.5 dB, so both corners refuse the trim (corner runs of 2026-12-23); open with u_spread
   * - DR5
     - The -20/-10 dBm fit turns compression at -5 dBm into a false intercept.
     - serious
     - The fit carries one curvature constant g on the RF term; the trim aims at s_target(g).
     - tests/test_trim.py::test_dr5_*; law_m25, law_m5, law_m30 at ff_cold
     - routine done; law_m5 -0.39 dB at tt, -0.18 ss_hot, -0.35 ff_cold (corner runs of 2026-12-23); law_m25 no value (root), open
   * - DR6
     - A CM level set as vdd - IR leaves the FVF window at the corner ends.
     - serious
     - vcm from a device replica chain (70 %) and vdd - Vsg (30 %); followers level-shifted.
     - sat_margin and drv at every corner
     - sat_margin 57.6 to 139.5 mV at every corner (corner runs of 2026-12-23), short at three crossings (make crossings); the vcm replica is 70 % device-referred, so the Architecture's rule holds in part (design notes)
   * - DR7
     - An open-loop transconductor compresses 7.7 % at 100 mV of ms.
     - serious
     - Closed-loop V-to-I around a poly resistor.
     - vi_lin at every corner
     - vi_lin 0.16 to 0.54 % at every corner (corner runs of 2026-12-23), met
   * - DR8
     - RF poles droop 2.4 GHz against 1 GHz by 0.7 to 1.1 dB.
     - serious
     - Every RF pole counted; the input high-pass is a designed tilt (Rb 1.56 kohm).
     - flat_1g at every corner; drv's flat_db
     - flat_1g +0.21 dB at tt, +0.43 ss_hot, -0.09 ff_cold; ss_cold and ff_hot refuse the trim (corner runs of 2026-12-23); drawn core not built
   * - DR9
     - CI time of 3 us transients, 545 to 1060 core-minutes.
     - serious
     - Readings of 1.0 us, a round's readings side by side, one-round codes for flat, step and two_tone.
     - CI's wall and user time in README
     - see CI time in README
   * - DR10
     - signoff drops a row when one mismatch sample gives no value.
     - serious
     - A refused part is a failed sample with its reason on a line not starting with Error.
     - tests/test_trim.py refusal cases; the planted fault with the model bench (not built)
     - routine side done; model bench and its fault not built
   * - DR11
     - Slope DAC pass switches with 0.39 V of Vgs at ss_cold: i_ref 1.18 uA at code 32.
     - serious
     - NMOS pass and dump devices at L 1 on an iref pin held at 0.17 to 0.47 V by the root's input.
     - dac (iref_err_pct, sw_ov_mv) at every corner
     - least overdrive 227 mV at ss_cold, i_ref within 0.96 % at every corner (corner runs of 2026-12-23), met
   * - DR12
     - Driver load current (vdd - vcm)/RL, 14:1 over the corners; gain 0.40 at ss_cold.
     - serious
     - Pair current from one tail of 32 x ib_drv; loads return to one top node fed by the CM loop's PMOS.
     - drv (drv_pair, drv_cm, drv_gain, drv_top) and stab_cmfb at every corner
     - pair 307 to 329 uA a side, CM within 4.6 mV, gain -3.79 to -6.66 dB against -5.20 at tt, top PMOS 70 to 287 mV of margin (corner runs of 2026-12-23), met
   * - DR13
     - The root loses regulation at 1.08 V, -40 C above 5.5 uA; its law reads -1.1 to +1.8 dB.
     - serious
     - three recorded attempts (failure notes, botrms_sqrt): the cell in place, a reworked core, a log-domain error detector; none meets both law and settling
     - root (root_law) at every corner; stab_root
     - open: root_law 3.45 to 7.37 dB (corner runs of 2026-12-23); best attempt 0.45 to 1.20 dB
   * - DR14
     - The intercept step scales with R_o; the estimate from S misses by 29 % at ss_hot.
     - serious
     - The routine trusts its measured sensitivity within a band set from the measured spread over corners.
     - cw prints measured and estimated sensitivity at every corner
     - measured 0.074 u a code at tt, 0.089 ss_hot, 0.059 ff_cold against 0.105, 0.098, 0.101 estimated from S; K_IC band 1.26e-6 to 5.2e-6 V^2 from that spread (corner runs of 2026-12-23), done
   * - DR15
     - The FVF sink's room closes at ff_hot (-68 mV at -5 dBm).
     - serious
     - Level-shifted followers; sink level from a replica; the driver balanced at RF (xn/xp 1.36).
     - sat_margin at every corner
     - sat_margin 75.7 mV at ff_hot, 57.6 at ss_hot (corner runs of 2026-12-23), met at the five corners; at the crossings -27.1 mV at ff_hot with wcs passives and 25.2 mV at ff_hot, 1.08 V (make crossings, 2026-12-23), open
   * - DR16
     - The V-to-I loop is unstable at ss_cold, 0.5 V.
     - serious
     - Mo 32/2 without degeneration, cascode bias from a replica, Rz 8 kohm, Cc 1.6 pF.
     - stab_vi over -50 mV to 0.5 V, vi_lin, at every corner; planted fault ota_rz
     - stab_vi 58.8 to 78.4 deg at every corner, vi_lin met; the fault ota_rz reads -69 deg at tt (corner runs of 2026-12-23), met
   * - DR17
     - The root's loop has 12.6 to 41 deg at the ff corners.
     - serious
     - as DR13: the third attempt makes the loop gain nearly constant (61 to 70 deg) but does not settle from rest
     - stab_root at codes 0 and 127
     - open: stab_root 8.0 deg at ff_hot and no crossing where the root leaves regulation (corner runs of 2026-12-23)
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
     - open: -25 dBm readings unsettled at every corner that trims (+2.6 to +4.2 dB between windows), root_settle 0.25 to 4.71 us (corner runs of 2026-12-23)
   * - DR20
     - CI took 118.5 of 120 min while two corners refused early.
     - serious
     - Readings of 1.0 us, rounds side by side, one-round codes for flat, step and two_tone.
     - CI's wall and user time in README
     - see CI time in README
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
     - ota_tau 64.0 to 96.8 ns (corner runs of 2026-12-23); the settled check is in every reading, met for the averaging; the root is open (DR19)
   * - DR23
     - out reaches its ceiling at ss_cold in round 1 and the root loses regulation.
     - serious
     - R_o on a copy of I_o outside the loop; round 1 at slope 12; a reading at the ceiling is refused.
     - tests/test_trim.py::test_round_1_stays_under_the_ceiling_*, ::test_a_reading_at_the_ceiling_is_refused; stab_root
     - pytest passes; the root's loop in regulation up to out's ceiling is open (DR17)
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
     - u within 0.6x to 1.6x of tt at every corner.
     - u_spread (drv) at every corner; cw's r1_s
     - open: u 2.08x of tt at ss_cold and 0.50x at ff_hot (corner runs of 2026-12-23); two recorded attempts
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
     - icpt_dac, icpt_step, benches/offset.sp
     - open: step 47 to 59 uV against 51 uV, reach +-24 to +-30 mV against systematic + 4 sigma of 63 to 71 mV (corner runs of 2026-12-23)
