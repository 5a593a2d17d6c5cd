# Design failures met, with cause and fix

One note a failure: what failed, its cause, its fix. Figures name the simulation that showed
them; "core bench" is the driver and squarer alone with ideal bias currents and an ideal vcm
(transient at tt, trapezoidal 10 ps, mean of v(msp) - v(msn) over the last 100 ns of 150-300 ns).

## First cut of the whole detector at the typical corner

### botrms_core (driver and squarer)

- **Input pair 3x over its current density; tail in triode.** Core bench, first run: pair source
  at 0.09 V, x swing nearly all on one side. Cause: in the kit's MOS PCell `w` is the total width
  over all fingers, and the pair was written as w=4u ng=2 for 0.53 mA (130 uA/um). Fix: every
  width in the cells is now the total width (pair w=10u ng=4 at 30 uA/um).
- **Squarer gave a third of the expected ms; x and the FVF output out of step.** Core bench:
  u = 0.29 mV where the square law promised about 1 mV; the FVF output sp swung 20 mVpp for
  7 mVpp at its gate. Cause: the FVF loop (25 uA, a long-L PMOS source on its inner node) was too
  slow at 2.4 GHz, so the quad's sources did not follow x. Fix: FVF at 50 uA, a short-L PMOS
  source and a small sink device (little C on the inner node): u = 0.76 mV, then 1.15 mV with
  the quad at L 0.25 and 10 kohm loads.
- **1 GHz read 1.21 dB above 2.4 GHz (flat_1g limit +-1 dB).** Core bench, -25 and -5 dBm at
  1 and 2.4 GHz. Cause: the RF poles (x node: 1 kohm against about 35 fF of quad gates at L 0.5;
  the FVF loop) droop 2.4 GHz against 1 GHz. Fix: quad and FVF input at L 0.25 (less C on x),
  short PMOS FVF sources (+0.72 dB left), then the input high-pass as a designed tilt, as the
  Architecture's flat budget allows: Rb 20 kohm -> 4 kohm (0.43 GHz, with a 1 pF bypass on the
  gate bias): +0.13 dB.
- **Saturation margin below zero in the FVF at -5 dBm.** Core bench with PSP's vds and vdss read
  over a -5 dBm transient: FVF input -46 mV, FVF sink -20 mV, driver tail -15 mV at tt. Cause:
  the single-ended drive leaves about 4x more swing on xn than on xp (the source nodes' C passes
  the input's common mode at 2.4 GHz), and the FVF's window (sink Vgs less two Vdsat) is narrow.
  Fix so far: a narrower FVF sink (higher Vgs: more room for the input device), vcm 0.90 V,
  pair source 0.27 V: least margin +25 mV at tt, still short of the 50 mV row. Open
  (signoff/pending): balancing the driver at RF is the fix at the cause.

### Whole detector (integration at tt)

- **-25 and -30 dBm read zero after trim.** cw at tt (signoff sim, first full run): law_m25
  -43.6 dB, law_m30 -71.6 dB, while -20 to -5 dBm were within 0.2 dB. Cause, from a 3 us run of
  the same reading with the root's nodes saved: at the trimmed codes with no input, i_sig is a
  little negative, the root's loop leaves regulation and its integrating node va runs to vdd
  (1.16 V); at -25 dBm, 57 nA then takes about 1.8 us to slew va back through the Miller
  capacitor, and the reading window (1.0 to 1.5 us) sees zero. Fix: an anti-windup clamp on va
  in botrms_sqrt (a replica of Mg sets where it stops); unit bench: 0.93 us to 0.1 dB after the
  step instead of 1.36 us, upper range unchanged.
- **Settled, -25 dBm still read -1.17 dB.** The same 3 us run settled at 43.8 mV: an ms offset of
  -0.24 u at the bottom of the range where the two-point fit said -0.07 u. Cause: the root reads
  low at its lowest currents once fitted through -20 and -10 dBm (its unit bench: -0.41 dB at
  50 nA), so the fit's intercept is optimistic by about 0.17 u. Fix: the routine aims the fitted
  intercept at +B_AIM_U = 0.17 u and judges the law with that deficit (trim(b_aim_u=...),
  law.B_AIM_U), a design constant like g; the fix at the cause is the root's low-current law.
  The aim now follows the trim temperature (the intercept's aim at the crossings, below).
- **The trim's curvature placeholder over-corrected the low end.** With stand-ins for the OTA,
  root and DAC, -30 dBm read -0.97 dB after trim. Cause: G_CURV = 4.2 (the budget edge) against
  a core compressing about half that, so the fit made a positive intercept and the trim
  removed it. Fix: G_CURV from the transistors at tt (4.4 /V^2, whole chain at slope 32,
  intercept 512).

### First look at the other corners (not designed for yet)

The blocks are sized at tt only; these come from the first whole `signoff run` (`.ci/run` on a
clean clone of commit a4cf3a3, 2026-12-22), read from the trim readings in its cw folders.
Each was left open for the corner work; none is fixed in the first cut.

- **ss_cold: the trim refuses the part (slope code 240 out of range).** Round 1 at slope 32 gave
  S = 2.77 V/V from the -20/-10 dBm pair; round 2 at slope 85 gave S = 2.60 V/V, lower, not
  higher. The intercept read +76 u at round 1's pre-offset code 1012 (two-point fit without g;
  +38 u at tt). Cause not isolated yet: a larger i_ref that lowers the output at 1.08 V, -40 C
  points at the root stage's headroom; its unit bench at ss_cold is the next run. Fix: open.
- **ss_hot: the trim refuses the measured intercept sensitivity.** 0.148 u a code measured
  between codes 1012 and 681, against 0.115 u a code estimated from S = 3.1 V/V; the offset at
  code 1012 read +82 u (two-point fit without g). Cause not isolated yet: the intercept DAC's
  step in u moves with the corner more than the estimate from S allows (second review, case 2),
  and the systematic offset moves too. Fix: open.

### Benches

- **Gear at 20-40 ps read the ms 7-25 % low.** Core bench at 5, 10, 20, 40 ps: the mean of
  v_ms fell with the step under gear (numerical damping of the 2.4 GHz swing), and would not
  fall alike at 1 GHz (a false flat_1g). Fix: trapezoidal at 20 ps, within 0.6 % of gear at
  5 ps at both frequencies, at a quarter of the cost.

### botrms_sqrt and botrms_dac (root stage, bias, slope DAC)

Unit decks at tt with ideal currents into iin and i_ref from botrms_dac (helper's scratch decks,
not committed; their figures are repeated by the whole-detector benches).

- **Wide PMOS fingers lost their weak-inversion current.** The kit's PMOS gave 0.15 uA/um at
  10 um a finger but 0.001 uA/um at 38 um, same Vsg. Fix: every PMOS finger <= 5 um; ratios
  set by finger count.
- **An NMOS translinear core and plain NMOS mirrors gave 5-15 % law and offset errors.** Cause:
  weak-inversion NMOS current moves about 1.3 % per 10 mV of Vds even at L 2 um (PMOS about
  0.1 %). Fix: a PMOS core, and cascodes that match Vds on every NMOS copy.
- **Parameter clash.** A deck-level `.param NG` collided with the device's `ng` (ngspice ignores
  case): "Undefined parameter [l]". Fix: renamed.
- **The root's loop oscillated** (15 MHz at i_sig 5 uA, phase margin -20 deg). Cause: a large
  output replica on the integrating node and a degenerated transconductance whose gain grows
  with current faster than the core's poles. Fix: a small replica (1.6 um fingers), a resistor
  zero in series with the Miller capacitor, the capacitor retuned (68 deg at 0.16 uA, 35 deg
  at 15 uA).
- **The loop saturated at 16-25 uA** (iin above 1 V). Cause: headroom of the mirror input and
  of the output-current mirror. Fix: wide cascodes, the mirror at L 1 um, the input amplifier
  at 20 uA.
- **Open: slope-code law off by up to 1.0 dB** against sqrt((21 + n)/53) (code 127 at 0.5 uA:
  +1.03 dB; at 5 uA: -0.63 dB). Cause: the core devices in moderate inversion at the largest
  i_ref and the smallest i_sig. Round 2's secant absorbs a smooth error; the fix at the cause is
  larger core units or a smaller slope LSB, retuning the loop.
- **Open: exponent error of the root**, gain falling about 0.1 dB a decade from 0.16 to 5 uA
  (core moderate inversion, output-mirror ratio drift about 2 %): -0.41 dB at -25 dBm after the
  two-point fit, against 0.25 dB in the Architecture's error budget.

### botrms_ota (averaging, closed-loop V-to-I, intercept DAC)

Unit decks at tt (helper's scratch decks, not committed); vi_lin is the committed bench.

- **The first draft latched at its operating point.** Single 48 um PMOS fold sources gave 4 uA
  where 12 uA was meant, and NMOS mirrors of 1.6 against 16 um width were 30 % off (narrow-width
  effects in the kit's models). Fix: identical fingers of at most 10 um, ratios by finger count.
- **Phase margin 28-44 deg, 1 % settling 240 ns.** Cause: a large 4/16 um fold mirror put a
  3.5 MHz pole-zero pair inside the loop, and Mo's gm moved 3.3x over 5-30 uA. Fix: 2/4 um fold
  mirror, a smaller Mo with a 2.3 kohm source resistor, Miller compensation 198 fF with 39 kohm
  zero: 49-76 deg over -50 mV to 0.5 V at tt.
- **Gain error 0.71 % in the first cut.** Cause: input pairs in moderate inversion (their own
  2/gm a third of the degeneration) and tails near triode at 0.5 V. Fix: weak-inversion 8/2 um
  pairs, fold nodes raised to vdd - 0.24 V, degeneration 149 -> 110 kohm: 0.16 % (vi_lin, tt).
- **Open: vi_lin 1.5 % at ss (1.08 V, -40 C) at 0.5 V.** Cause: the feedback gate ra =
  vdd - 0.1 - v_ms falls below Vgs plus the tail's Vdsat above about 0.45 V. Needs rr nearer vdd
  or lower-voltage tails (left for the corner work).
- **Open: vi_lin 1.8 % at ff (1.32 V, 85 C) at small v_ms.** Cause: the output PMOS mirror's
  diode-side cascode goes into triode at 5 uA (+1.4 % copy error); the cascode bias has a
  0.66-0.70 V window at tt serving both 5 and 30 uA. Needs a cascode bias that tracks the current.
- **Open: offset of the block, 5.3 mV sigma** (30 seeds, tt; about 5 u), from the degenerated
  input stage's low transconductance (6 uS): every current mismatch after it is divided by it.
  With the squarer's share this may not fit +-512 LSB at 4 sigma (second review, case 2).

### botrms/trim.py and botrms/law.py (first version, pytest on synthetic parts)

- **The intercept DAC's reach has no spare.** At the design K_IC the DAC reaches +-40.4 u, exactly
  4 sigma of 10 u: a -4 sigma part trims to code 1018, the same part with a sensitivity 6 % low
  needs code 1050 and is refused. A pre-offset of 400 codes (31.6 u) left -4 sigma parts clipped
  in round 1, so IC_PRE is 500. Fix at the cause: the second review's case 2 (the offset budgeted
  in volts against the DAC, or a wider DAC), with the corners (signoff/pending).
- **The slope DAC's step at code 0 is 0.202 dB**, over the Architecture's "<= 0.20 dB" (every
  other step <= 0.193 dB). Half a step, 0.101 dB, against the 0.10 dB row. Fix: none needed in
  the routine; the figure is stated as it is.
- **A fit that knows g but aims at S = 4.0 left -0.30 dB at -5 dBm** (over the 0.20 dB row).
  Fix: aim at s_target(g), which centres the compression error, and pick the code pair jointly
  (0.17 dB at -25 dBm, 0.14 dB at -5 dBm on the synthetic law).
- **A bowed intercept DAC (24 codes of quadratic bow) made two rounds miss on +3 sigma parts**
  and verification refused them; a third round fixes it, 10 codes of bow is fine with two.
  Fix: an intercept-DAC INL budget of about 10 codes for the OTA, or round 3 (a parameter).
- **Listed miss (pytest, xfail):** at twice the design g (0.6 dB raw at -5 dBm), the best fit
  leaves +-0.30 dB, above the budget's 0.20 dB compression row; the per-level sums still hold.

## The blocks at the corners

Figures are from the blocks' unit benches and the whole-detector benches, run with `signoff sim`
on 2026-12-23 at the corner named; "attempt" numbers count the recorded attempts at a rule.

### botrms_drv and botrms_sqr

- **Pair current set by (vdd - CM)/RL, 14:1 over the corners.** Cause: each load took the
  current that its drop allowed. Fix: the loads return to one top node that the CM loop drives
  through a PMOS from vdd, with the pair current set by one tail of 32 x ib_drv: 307 to 329 uA a
  side at every corner (drv).
- **A centre-tapped tail alone left xn swinging 3.5 times xp.** Cause: the tail's Cgd moved its
  gate, so at RF the tail looked like a low impedance. Fix: an RC filter on the tail gate and
  L 0.25 for the tail's output resistance: 1.36.
- **A long-L, low-density quad and follower input (to lower the CM) lost 10x of ms.** Cause: the
  follower no longer followed at 2.4 GHz. Fix: back to L 0.25.
- **A vcm from the replica alone spanned 0.67 V (ff_hot) to 0.88 V (ss_cold).** Cause: no level
  that tracks Vth fits both the top PMOS at ss and the pair and tail at ff_hot. Fix: vcm is
  0.70 of the replica level plus 0.30 of (vdd - Vsg). The replica rule of the Architecture is
  therefore met only in part.
- **1 GHz read 1.6 dB above 2.4 GHz with the new followers.** Cause: the followers' loop crosses
  near 0.9 GHz. Fix: a stronger designed input tilt (Rb 4 kohm to 1.56 kohm): flat within
  -0.14 to +0.55 dB over the corners (drv).
- **u spread 2.08x (ss_cold) and 0.50x (ff_hot) of tt, against 0.6x to 1.6x (attempt 2; the
  first cut gave 2x and 0.5x too).** Cause: the driver gain follows the poly resistance and
  1/gm, and the weak-inversion quad's squaring gain goes as 1/T^2. A follower bias rising with
  temperature (a delta-Vgs over rhigh) reached only 1.85x and 0.58x and took every margin down,
  so it was taken out.
- **Attempt 3: the spread is the poly corner, and the degeneration now cancels it.** The
  crossings showed u 1.95 times higher with wcs than with bcs passives at ss_cold, because u went
  as the cube of the rppd sheet (the driver's R_L squared with gm R_s at 0.25, times the squarer's
  load). Fix: one rhigh resistor between split tails with gm R_s / 2 = 0.75, where the gain's
  sensitivity to the rppd corner, 1 - 2.5 x / (1 + x), is near zero, and the pair sources set by a
  long-L diode in place of an rppd: u within 0.63x to 1.57x of tt (drv, 2026-12-23, with the
  squarer below).
- **That degeneration cost 2.9 dB of driver gain.** We won back 1.2 dB with Cc at 80 fF and a 6 %
  larger load. Half the pair current on twice the load put the x-node pole near 2.5 GHz
  (flat_db 1.48 dB); a pair twice as wide lost 0.5 dB to its capacitance; gm R_s / 2 = 0.6 left
  ss_cold at 1.62x.
- **An rppd source resistor with split tails left XM1 at -23 mV (ff_hot, wcs passives) and the
  tail at 43 mV (ss_cold, bcs passives).** Cause: the sources rose with the poly corner. Fix: the
  long-L NMOS diode, which also mends the two sat_margin crossings (-27 and 46 mV before).
- **A capacitor across the rhigh degeneration, to win back gain at 2.4 GHz, undid the spread.**
  150 fF lifted u at tt by 31 %, but 150 and 300 fF put ss_cold at 2.13x and 2.31x of tt (drv,
  private runs, 2026-12-23). Cause: at RF the capacitor bypasses the resistor whose spread cancels
  the loads', and its corner moves with the rhigh and MIM corners. Not kept; a 1 pF capacitor on
  the undriven gate g2 wins 0.46 dB without touching the spread (design notes, Results of
  botrms_core).
- **The ms offset was 18 u sigma, twice the plan's figure.** Cause: the follower does not track
  at 2.4 GHz, so the quad's own gm at sp loaded it and sp followed x at only -7.0 dB; the quad
  carries the whole core share of the offset (one group mismatched at a time, seeds 1 to 40,
  ss_cold). A quad four times wider lost 2.15 dB of driver gain to its gate capacitance, and four
  times the quad current on a quarter of the load starved the follower (u 0.19 mV). Fix: Min three
  times wider at its old current, so Min and the quad run at 0.86 uA/um and gm/ID 24, and loads of
  27 kohm for the same ms common mode: u 2.2x higher for 1.2x the offset in volts.

### botrms_ota

- **V-to-I unstable at ss_cold, 0.5 V (DR16).** Cause: Mo (3/2) with 2.3 kohm of degeneration
  and a high cascode bias left Mo and Mc in triode. Fix: Mo 32/2 without degeneration, the
  cascode bias from a replica of Mc on rppd: 57 to 78 deg at every corner (stability).
- **With the degeneration gone, the loop crossed at 130 MHz with -100 deg of margin.** Cause: the
  39 kohm zero resistor left a flat loop gain above 1. Fix: second stage at 23 uA, Rz 8 kohm,
  Cc 1.6 pF.
- **vi_lin 2.1 % at ff_hot, then 1.25 to 1.7 % at the slow corners.** Causes: pair 2's device
  near triode under the fold node, then the ra-side tail in triode. Fixes: fold sources 20/4 at
  gm/ID 17, and the tails on their own diode at 1/8 of the ib density: 0.16 to 0.54 % (vi_lin).
- **The pedestal read 3 % low (about -7 mV of offset).** Cause: the ib diode's Vds differed from
  its copy's. Fix: the ib diode cascoded.
- **The OTA's own offset sigma was 8 mV.** Cause: the output copy and fold mirror were small.
  Fix: 64 um^2 and 32 um^2: 4.3 mV.
- **Intercept DAC step and reach (second review, case 2; attempt 2).** The step is 47 to 59 uV
  at the OTA input over the corners, above 0.1 u at the smallest u the core allows (51 uV), and
  the reach is +-24 to +-30 mV against a core-and-OTA offset of -1.1 to +4.3 mV systematic and
  15.4 mV (ss_cold) and 16.7 mV (ff_cold) sigma over seeds 1 to 40 (offset, 2026-12-23).
  Cause: with u spread 4:1 over the corners, ten bits cannot hold 0.1 u at the smallest u and
  systematic + 4 sigma at the largest offset.
- **Intercept DAC reach, attempt 3.** With the squarer's offset-to-u ratio lowered 1.4x (above)
  and the DAC's mirror at 21:1 for a step of 0.1 u at 0.6x of the new tt u, the step is 58 to
  72 uV against 75 uV, and the reach 29.5 to 37.0 mV against a systematic + 4 sigma of 70 to 81 mV
  (offset at ss_cold and ff_cold over seeds 1 to 40 with the 16:1 mirror, 2026-12-23). Cause: the
  quad's own threshold mismatch, which only area cures, and area on x costs driver gain at
  2.4 GHz; about 5x the quad's area and 2 dB more driver gain would be needed. Open (icpt_reach
  on signoff/pending, three attempts).

### botrms_dac

- **Slope DAC pass devices with 0.39 V of Vgs at ss_cold (DR11).** Cause: NMOS pass devices on an
  iref pin at 0.6 to 0.9 V. A PMOS pass needs the pin near 0.7 V at ss_cold, which leaves no room
  for the unit and its cascode under 1.08 V. Fix: NMOS pass and dump devices (L 1 um) and the
  root's iref input lowered to an NMOS diode with a low-voltage cascode (pin at 0.17 to 0.47 V):
  least overdrive 227 mV, i_ref within 0.06 to 0.96 % at codes 0, 32, 127 (dac).

### botrms/trim.py

- **The K_IC plausibility band refused ss_cold on a correct reading (7.52e-6 V^2 against a band
  up to 5.2e-6).** Cause: the band had been set from a run in which ss_cold and ff_hot stopped
  before their sensitivity was measured, so it did not cover the corners' spread as the design
  review asks (DR14). Fix: the band from the sensitivity measured at all five corners, 0.6x below
  and 1.6x above (signoff run, 2026-12-23); ss_cold now reaches the slope check and is refused
  there (slope code -7).

### botrms_sqrt

- **Attempt 1, the first-cut root with its inputs lowered.** Law error of I_o 3.5 to 7.4 dB over
  50 nA to 25 uA at codes 0, 32, 127 (root, offset anchored at 50 nA); from rest 0.25 to 4.7 us
  (root_step); the root's loop 8 to 45 deg, out of regulation at ss_cold above 3 to 8 uA
  (stability). Cause: the core rail r0 sits 0.48 V under vdd and g1 at 0.05 to 0.10 V at
  ss_cold, so the sinks are in triode; the loop gain grows with i_sig.
- **Attempt 2, a reworked core kept out of the cell** (core at L 0.25, a 30x output copy, M3 and
  M4 cascoded, the rail held 0.15 V under vdd, 2 pF Miller plus 3 pF switched in at high I_o).
  In regulation from 50 nA to 25 uA at every corner and code, law 0.50 to 0.86 dB, but not
  settled from rest after 20 us at tt and 31.7 to 58.7 deg of margin. Cause: the loop gain goes
  as i_sig over the transconductor's degeneration voltage, 180:1 over the range, while the core's
  poles spread 20:1, so no fixed compensation is both stable at 25 uA and fast at 57 nA.
- **A switched extra Miller capacitor on the cell in place** lifted ff_hot from 11 to 66 deg but
  made a slow pole-zero pair with its switch's subthreshold resistance (tt settling 0.77 us to
  4.3 us). Taken out.
- **A cascode bias of the I_o mirror taken from va gave the loop the wrong sign at DC.** Cause:
  the mirror copies sat at about 3 UT of Vds. Fix: a stacked-diode mirror.
- **A 24 kohm zero resistor flattened the loop gain at 21 dB above its zero.** Fix: cut to about
  1/gm of the error amplifier.
- **Attempt 4, a log-domain root with a folded error amplifier and a rest clamp, kept out of the
  cell** (cells/attempts/botrms_sqrt_v4.spice). The root's loop meets 54 to 71 deg at every
  corner and regulates from 50 nA to 25 uA, the law is 2.2 to 2.5 dB, from rest 0.45 to 0.77 us
  (root, root_step and loop decks, 2026-12-23). In the whole detector the -10 dBm reading of trim
  round 2 at tt moved 0.032 dB between its windows at 1 us, where the cell's root had settled:
  out's tail has a time constant of about 0.11 us at every level, because the log-domain loop
  crosses at 1.0 to 2.3 MHz over the whole range. Cause: the core's poles at 35 nA cap the
  crossing, and a constant crossing that low slows every reading. Kept out, so that the readings
  that settle today still do; stab_root and root_settle stay open.

## The model and the CI budget

### botrms/model.py

- **A DC current into the input gate starved the gate bias.** Pulling more than about 20 uA out
  of the input gate through its 1.46 kohm resistor took it from the bias node, whose source
  gives 20 uA, and the core's DC sweep fell to zero on the negative side (x and v_ms about 0
  below -40 mV). Fix: a current from the reference gate into the input gate, so the bias node
  carries none of it.
- **The intercept DAC summed from bit weights was 13 LSB wrong at the middle code.** The bits
  measured one at a time from code 0 added up 45 nA away from code 512 at tt, because the V-to-I
  loop around them does not superpose; the model trim then aimed at the wrong code. Fix: the
  DAC's current is taken at each code that a reading asks for, from an operating point of the
  whole detector.

- **The third trim round in cw lost every figure at tt.** With round 3 on, cw read -20 dBm at the
  round-2 codes (slope 39, intercept 489) inside the trim; that reading moved -0.26 dB between its
  windows at 1.0 us, and an unsettled reading stops the trim, so tt gave no law figure at all
  (signoff run of 2026-12-23 with the model, stopped early). Cause: at those codes -20 dBm sits
  near the root's floor, where the root is slow from rest (root_settle). Fix: round 3 stays on in
  the model's trims, where it lands the intercept 5 codes higher, and off in cw.

### botrms_dac (slope DAC reach)

- **A fixed part of 10 LSB for 21, to reach ss_cold's S.** The slope DAC's reach, 148/21 in
  i_ref, leaves ss_cold's untrimmed S 1.9 dB above the target at code 0. With 10 LSB, round 2 at
  ss_cold still asked for code -1 (S = 4.33 V/V at 10 LSB against 4.07, model bench), because
  the root's S stops following sqrt(i_ref) below about 20 LSB. Round 1 had to move to 16 LSB to
  keep the highest trimmable part under out's ceiling, and there the model's trims at tt, ss_hot
  and ff_hot landed 2.5 to 5.2 dB low at -20 dBm. i_ref also read 1.11 % high at ff_hot, code 0
  (dac), against its 1 % rule, with the iref pin at 0.14 V. Cause: the root's law at low i_ref
  (root_law). Reverted to 21 LSB; ss_cold stays refused.

### Benches

- **The supply deck counted ibias twice.** Its 20 uA came from each copy's vdd source and was
  added again to the mean, so 1.286 mA read 20 uA high. Fix: the supply bench runs its four
  cases as decks of their own, each with ibias drawn from vdd and nothing added (1.266 mA at tt,
  signoff sim supply, 2026-12-23).

## Start-up from the supply ramp

- **Start-up 3.3 to 4.5 us, or no value, with the fourth root in place.** The OTA's output
  current was still 0.64 uA high at 2 us at tt (5.68 uA against 5.04 uA). Cause: the bias legs
  vbp (5.2 uA against about 1000 um of L 4 gate) and vbt (2.6 uA against 4600 um^2 of L 16
  gate) settle with time constants near 0.5 us, and at rest the root reads i_ms to about
  10 nA. Fix: four times the diode current at the same density in both legs.
- **vbd outside 5 mV for the whole 6 us.** Cause: the ramp left vbd near vdd and Mnbd's 2.5 uA
  slewed about 100 pF of unit gates. A ramp-charged injector alone (0.2 pF from vdd onto the gate
  of an NMOS pull-down, emptied by a four-unit copy of the DAC current) brought vbd in from
  below, but the 81-unit master in weak inversion then crept up with a time constant of about
  1.3 us, and the OTA's current was still 7 nA low at 3 us at ss_hot. Fix: a master of 324 units
  at 10.4 uA.
- **The injector broke the stability bench's DC sweep.** With the 324-unit master in place the
  injector changed the start-up figure by under 0.05 us at tt, ss_hot and ff_hot, and the
  v_ms sweep of the V-to-I loop stopped at ss_cold (timestep too small at 16.5 uA of injection).
  Either change alone converged. Fix: the injector was taken out.
- **ss_cold and ff_cold still miss with the OTA settled.** Cause: the fourth root's rest
  clamp is active at the operating point there, and with an ideal input current the root alone
  does not settle in 6 us. Open, with the root.
- **The stability bench gives no value at ff_cold with the fourth root in place.** Its v_ms
  sweep for the root loop at slope code 127 stops at 26.25 uA of injection (timestep too small),
  with the first-cut OTA as well. With the cell's root it runs and stab_vi reads 58.5 deg there.
  Open, with the root.

## The square root at every corner

The cell started from the fourth attempt (cells/attempts/botrms_sqrt_v4.spice). Runs of
2026-12-24, `signoff sim signoff/botrmsprobe.toml root` and `root_step`, with the stimulus placed
at the root's zero.

- **Attempt 5, the fourth attempt under the two-point fit.** fit_low 0.99 dB and fit_high 0.70 dB
  at tt, 0.76 to 1.28 dB and 0.63 to 0.89 dB at the other corners. Cause: M4 carries up to 9 uA in
  16 um and M2 up to 3.7 uA, both in moderate inversion, and the table solve of the loop gives
  0.77 dB for that sizing. Fix: i_ref / 4 into M2 and i_sig / 2 into M4 with M1 and M3 twice as
  wide, which keeps I_o and the gain (0.53 / 0.38 dB at tt, still over the rows).
- **Attempt 6, i_sig / 4 into M4 (M1 and M3 at 48 um, M4 at 18 um, four input diode units).**
  fit 0.37 / 0.17 dB at tt, but from rest 0.94 us at tt and 2.18 us at ss_cold with 24 nA bleeds,
  1.50 us at tt (25 % overshoot) with 8 nA, and 1.16 to 1.22 us with 1.6 pF of Miller capacitance.
  Cause: 64 um of gate on g1 and g3 and a quarter of i_sig on the return side, so the loop gain at
  35 nA is cut by I4 / (I4 + b) and the core's poles drop. Not kept.
- **Bleeds of 24 and 12 nA in the cell's core.** With 24 nA the step from rest at ss_cold was an
  overdamped tail (1.33 us); with 12 nA ss_hot overshot by 10 % and took 1.20 us. Fix: 16 nA and
  Mfl shortened from 20 to 16 um, which raises the rest current (worst 0.96 us at ss_hot).
- **Rest clamp with Mfl at 1 um by 14 um.** From rest 0.95 us or less at every corner,
  but fit_low read 2.24 dB at ff_hot: the clamp held I_o at code 0 and 36 nA (I_o about 138 nA).
  With Mfl at 1 um by 16 um it still reads 1.57 dB there, because the reference is 131 nA at tt
  and 145 to 157 nA at ff_hot, above the 135 nA of I_o at code 0 and 36 nA. A clamp whose
  threshold follows sqrt(i_ref) would let go at every code; not built.
- **A clamp on a half-size copy of M4 (threshold in I4, the same at every code).** Its nA reference
  spread from 1 nA (ss_cold) to 13 nA (ff_hot), so from rest took up to 1.55 us and fit_low 1.45 dB
  at ff_hot. Reverted to the copy of Mg.
- **A 40 kohm zero resistor in series with the Miller capacitor.** ss_cold from rest rose to
  1.31 us. Left out.
- **The whole-detector DC sweep at code 127 stopped converging at tt** (stability, 25.25 uA
  injected) with M1 and M3 at 32 um. Cause: va fell towards 0.3 V at 25 uA, because Mg carries
  9.6 uA through 20 kohm. Fix: Rs and Rso cut to 12 kohm and 0.4 kohm, so va keeps room.
- **The same bench still gives no value at ss_cold and ff_cold.** The v_ms sweep at ss_cold stops
  at 17 uA injected, where iin passes 0.7 V and the core leaves regulation, and the code-127
  sweep at ff_cold stops at 26 uA. Twice-wide log diodes (to lower iin at the top) did not change
  either. Fix, in the bench: the v_ms sweeps run from 0 outward and stop 25 % past their
  targets, and root points whose out is over the ceiling in the sweep are left out; stab_root
  then reads 70.9 deg at ss_cold and 56.9 deg at ff_cold (`signoff sim ... stability`,
  2026-12-24).

## Readings, the model and the slope DAC with the new root

Runs of 2026-12-24 on the tree with the root and the OTA's start-up legs merged.

- **The model's DC deck failed at ss_cold** (make settling): the OTA sweep, a current from msn
  to msp up to 18 uA, stopped converging at 16.8 uA, where v_ms is far past any reading and the
  root leaves regulation. Fix: the sweep stops at 13 uA (v_ms about 0.65 V).
- **The new root's iref input took dac_iref to 1.0008 % at ff_hot, code 32** (signoff run of
  this tree, run A on the pending list), against 0.96 % with the earlier root. Cause: Mri went
  from 4 um in two fingers to 8 um in four, so the iref pin sat 45 mV lower (0.186 V) and the
  DAC's PMOS cascodes saw more Vds. A pin lifted back with 1 um fingers gave 0.96 % but took
  dac_switch to 193.7 mV at ss_cold, and 1.5 um fingers gave 0.98 % and 262 mV, but moved the
  root's fit_low at ff_hot from 1.57 to 1.69 dB and the model's law at ff_hot from 0.96 to
  0.975 dB, too close to 1 dB. Fix: the root kept as it was, and the slope DAC's master copy
  Mn2 made 0.25 % narrow, which centres the i_ref error over the corners (-0.59 to +0.74 %,
  `signoff sim signoff/botrmsprobe.toml dac`).
- **Four mismatch samples were refused because the model could not compose a reading** (run A
  and the clean-clone CI of 30e8ef6). Three failed at -30 dBm, a stretch level that the sample's
  pass does not use, and one at -20 dBm, 0.06 uA under the root sweep, which started 0.6 uA under
  the pedestal. Fix: the sample is judged on -25 to -5 dBm alone, a miss below -25 dBm gives no
  stretch figure, and the root sweep runs from 1.5 uA under the pedestal in 20 nA steps
  (`signoff sim signoff/botrmsprobe.toml model --corner tt --samples 0`: codes unchanged, law
  0.576 dB against 0.574 dB before).

## The CI budget

- **CI failed with cw at ss_hot not finished after 45 minutes** (the project's CI of b710058,
  4159 s). The same tree took 55.4 min on a clean clone here, with cw at ss_hot done in 35 min.
  Cause: cw's chain at ss_hot is four stages of readings (round 1, round 2, the levels, round 3's
  levels), and every stage ran three times slower than alone because about 25 ngspice runs
  shared the 8 cores. The CI machine is about a quarter slower again. First fix tried: the
  benches without such a chain (model, stability, supply, flat, two_tone) at nice 3. In the
  clean-clone CI of 23ae2a2 cw at ss_hot still took 35 min, because cw's own readings at the five
  corners (15 to 25 ngspice runs a stage) fill the cores by themselves; the nice was taken out.
  Fix: cw's guard against a hung run is 75 min, and the model's part costs less (gate sweep in
  4 uA steps, the root's coarse sweep in 2 uA steps). The CPU budget itself stays open
  (ci_budget).
- **Halving the averaging capacitor does not shorten the readings.** With C_D at 0.46 pF
  (`signoff sim signoff/botrmsprobe.toml settling` at tt and ss_cold on a copy of the tree,
  2026-12-24) the settling at tt moved
  from 1.09 / 0.77 / 0.87 / 0.99 / 1.14 us (-25 to -5 dBm) to 1.07 / 0.83 / 0.74 / 0.92 / 1.09 us,
  and at ss_cold from 1.09 / 1.12 / 1.21 / 1.34 / 1.48 us to 0.94 / 1.02 / 1.14 / 1.29 / 1.44 us.
  Cause: the tail of a high-level reading at ss_cold decays with about 145 ns, slower than the
  averaging's 97 ns, so the root's loop at the top of its range sets it. Not adopted: T would
  fall by 0.05 us or less at most levels.

## The rest clamp's loop

- **With no input at the trimmed codes out rang by 12 to 57 mV peak-to-peak at tt, ss_cold and
  ff_cold** (a 20 us transient from the operating point, cw's codes), and the clamp's loop,
  broken at XMce's gate, had -27 to -15 deg at the five corners (`signoff sim
  signoff/botrmsprobe.toml rest` on the earlier cell, 2026-12-25). No bench had broken that loop:
  the stability bench breaks the root at XMg with intercept 512, where the clamp is let go, and
  the startup deck runs at the power-on codes. Cause: Mgk and the sink Mfs met at c, a
  high-impedance node that only parasitics load, so c integrated as well as e behind the Miller
  capacitor, and with no zero the phase at the crossing passed -180 deg. Fix: a diode Mcd at c
  and a mirror Mce of four times it into e, so c is a low-impedance node and the loop has one
  integrator: 57 to 68 deg, and out holds within 0.0001 mV peak-to-peak.
- **A series R-C from c to vdd (27 kohm, 0.63 pF)** gave 85, 66 and 72 deg at the trimmed codes
  at tt, ss_cold and ff_cold, but 21 to 38 deg at slope code 127 and intercept 0, and the root
  from rest took 1.43 to 2.10 us (root_rest is 1 us), because c had to charge 0.63 pF before the
  clamp let go. With 1 Mohm and 0.3 pF (ideal parts) the margin fell to 46 deg at ff_cold. Not kept.
- **The shortfall returned into the input diode a instead of e.** With mirrors of one half and
  one third the margin was 26 and 49 deg at code 127, because the root's gain from a to I_o goes
  as i_ref. A mirror of one quarter kept 58 deg, but Mg rested lower and the root from rest took
  1.003 us at ss_hot. Not kept.
- **A clamp on a copy of M4 (its threshold in I4, the same at every slope code)** gave -29 deg
  at code 0 and rested out at up to 44 mV at the trimmed codes, near the -25 dBm reading. Not kept.
- **A leaky return device.** Mcd 2 um and Mce 8 um wide at 0.5 um leaked 2.4 nA into e at
  ff_hot with the clamp let go, which moved out by +0.7 % at 90 nA in root_step. Fix: 0.5 um and
  2 um wide at 1 um, 0.4 nA.
- **From rest the new clamp is 0.01 to 0.02 us slower at four corners** (root_rest 0.57 to
  0.98 us against 0.55 to 0.96 us), because Mg rests I_e / 4 under its reference where the old
  clamp held it at the reference. A reference 7 and 10 % higher gave nearly the old figures back
  but took root_fit_low at tt from 0.53 to 0.64 and 0.79 dB, and five times the shortfall took
  the margin to 48 deg. Left as it is; the -25 dBm readings from rest stay within bench.T_READ_US.

## The intercept's aim at the crossings

- **The law at -25 dBm read +1.02 dB after trim with fast transistors at 1.08 V and 85 C**
  (cw at ff_hot with vdd 1.08 V, codes 85 and 438, 2026-12-25), and +0.98 dB at ff_hot. The
  corners paired fast transistors with 1.32 V only, and the crossings run reached this one with
  the blocks' own benches alone. Cause: the routine aimed the fitted intercept at a fixed +0.17 u,
  taken at tt, where the chain reads low at -25 dBm. At -40 C it reads lower and at 85 C not at
  all, so at 85 C the lift was left over (+0.77 dB with continuous codes in the model), and one
  intercept step more took it past 1 dB. Fix: the aim follows the trim temperature, +0.20 u at
  -40 C to -0.03 u at 85 C (law.b_aim_u). On transistors -25 dBm now reads +0.20 dB there and
  +0.13 dB at ff_cold (cw, 2026-12-25), and the model's 40 samples at ss_cold pass 19 times
  against 17 with the fixed aim.
- **A single aim of +0.11 u** (the one that balances the model's continuous -25 dBm errors over
  the five corners and both crossings) still left -0.56 dB at ss_cold with 1.32 V and +0.57 dB
  at ff_hot before the DAC's half step, and took ff_cold from -0.14 to -0.43 dB. Not kept.
