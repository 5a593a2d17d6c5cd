# botrmsprobe: design notes

The detector squares the tap voltage in a Gilbert quad driven by a degenerated pair, averages the
mean square (ms) with an RC, turns it into a current in a closed-loop V-to-I, and takes the square
root against the slope DAC's reference current. Offsets add in the ms domain, so
`out^2 = S^2 (Vrms^2 (1 - g Vrms^2) + b)`: the slope code sets S and the intercept code sets b.
Below, **u** is the ms signal at the OTA input at -25 dBm at the corner in question.

These notes hold each block's operating-point rules, equations and headroom sums; the failures met
on the way are in the failure notes, and the review findings in the design review table. Paths
under build/ name the scratch configurations and decks that the design runs used; they are not
committed, and their figures stand as recorded here. The two root candidates that did not replace
the cell are kept in cells/attempts/.

## Interfaces

| net | from | to | what |
|---|---|---|---|
| ib_drv, ib_sqr, ib_ota, ib_sqrt | botrms_dac | each block's bias diode | 20, 10, 10, 10 uA sourced in |
| vcm | botrms_dac (replica) | botrms_drv | target of the x common mode, only gates load it |
| msp, msn | botrms_sqr | botrms_ota | ms as a differential voltage on the squarer's 27 kohm loads, CM vdd - 0.28 to 0.46 V |
| ims | botrms_ota | botrms_sqrt | i_ms = 5 uA + v_ms / 20 kohm + (code - 512) I_LSB, iin held at 0.3 to 0.7 V |
| iref | botrms_dac | botrms_sqrt | (21 + n) x 50 nA sourced in, pin at 0.17 to 0.47 V |
| out | botrms_sqrt | pin | K sqrt(i_sig i_ref) into 2 pF, 0.50 V at 5 uA and code 32 |

Codes are static pins (logic 1 = vdd): sl[6:0] binary, power-on 32; ic[9:0] offset binary,
power-on 512 adds nothing.

## Readings and trim

A reading is a transient from the operating point without RF, read as the mean of out over its
last 0.1 us (240 cycles at 2.4 GHz). It counts only when the mean over the window that ends
0.2 us earlier agrees within 0.01 dB. Its length T is set per corner and level in
bench.T_READ_US: the measured settling of that level from rest (`make settling`, the earliest T
from which every longer reading on a 2.5 us waveform is settled) plus 0.3 us, and at most 2.5 us.
For a first-order averaging from rest the two windows differ by about
4.34 e^(-(T - 0.25 us)/tau) (1 - e^(-0.2 us/tau)) dB, so tau = 97 ns needs T >= 0.86 us before
the root's own settling from rest is added. The two-tone readings last 2.0 us and average over
their last 1.0 us.

Measured settling of each level from rest at the model's codes (`make settling`: `signoff sim
signoff/botrmsprobe.toml settling` at each corner, 2026-12-24; ss_cold after the model's OTA
sweep was cut to 13 uA, the rest on the tree before that change, whose cells are the same), and
the T that the benches use:

| corner | codes | -25 dBm | -20 dBm | -15 dBm | -10 dBm | -5 dBm | T, -25 / -20 / -15 / -10 / -5 dBm |
|---|---|---|---|---|---|---|---|
| tt | 37, 475 | 1.09 us | 0.77 us | 0.87 us | 0.99 us | 1.14 us | 1.40 / 1.10 / 1.20 / 1.30 / 1.45 us |
| ss_cold | 13, 486 | 1.09 us | 1.12 us | 1.21 us | 1.34 us | 1.48 us | 1.40 / 1.45 / 1.55 / 1.65 / 1.80 us |
| ss_hot | 38, 474 | 1.37 us | 0.93 us | 1.03 us | 1.16 us | 1.31 us | 1.70 / 1.25 / 1.35 / 1.50 / 1.65 us |
| ff_cold | 36, 482 | 1.00 us | 0.72 us | 0.75 us | 0.85 us | 0.98 us | 1.35 / 1.05 / 1.05 / 1.20 / 1.30 us |
| ff_hot | 78, 424 | 1.17 us | 0.94 us | 0.98 us | 0.96 us | 0.80 us | 1.50 / 1.25 / 1.30 / 1.30 / 1.10 us |

The -25 dBm reading is the slowest at every corner but ss_cold, where the root's loop is slowest
at the top (its 10 dB step up takes 1.06 us there). The trim's readings take the longest T from
-20 to -10 dBm of their corner, because round 1 reads -20 dBm over a pre-offset of about 24 u,
an ms signal near that of -10 dBm. The -30 dBm stretch level settles in 2.47 us at tt with the
fourth root (the same bench over 2.5 us); it is read only by `make stretch`, at 2.5 us.

cw and the main job's sweep take the first two rounds on their own readings, read every level at
the codes side by side, and close the trim with `trim.follow` on the -20 and -10 dBm readings
among them. Where verification asks for a third round, the levels are read again at its codes.
cw also trims the model of the same part and prints its codes beside its own (model_slope_code,
model_icpt_code).

The production routine (botrms/trim.py) sets both codes from CW readings at -20 and -10 dBm in
two rounds, and a third where verification asks for it. The readings of one round are independent
and run side by side. Every round fits `out^2 = S^2 (Vrms^2 (1 - g Vrms^2) + b)` exactly through
its two readings, with the curvature constant g (law.G_CURV) on the RF term only, because the
intercept DAC adds its current after the squarer.

Round 1 reads at slope 12 and intercept 512 + 447, a pre-offset of about 24 u at S = 4 that keeps
every part well above zero at -20 dBm. It takes three readings: -20 and -10 dBm, and -20 dBm again
64 codes higher for the intercept sensitivity. Slope 12 keeps the largest round-1 reading 0.1 V
under out's ceiling (vdd - 0.3 V) for the highest S that the slope DAC can still trim with
+4 sigma of offset at 1.08 V (pytest). The measured K_IC (out^2 a code per (21 + n)) must lie in
law.K_IC_BAND, which is set from its measured spread over the corners. The slope code comes from
S and the DAC law, aimed at s_target(g). The intercept code comes from b and the measured
sensitivity, aimed at +1 u so that round 2's -20 dBm reading stays clear of the root's floor.

Round 2 reads -20 and -10 dBm at those codes. Its own S gives the slope by the DAC law, and its own
b with round 1's measured sensitivity gives the intercept, aimed at b_aim = law.b_aim_u(T) of the
temperature T at which the part is trimmed (below). We do not take a secant through round 1's point, because round 1's pre-offset passes
through every ms-domain compression (the V-to-I, the root's law at its top currents) and the secant
would carry it into round 2's step. Of the slope codes +-1 and intercept codes +-2 about the
result, the routine keeps the pair whose predicted law has the smallest worst error from -25 to
-5 dBm, so that the quantisation residues of the two DACs and the known compression partly cancel.

### The intercept's aim

Fitted through -20 and -10 dBm, the chain reads low at the bottom of its range at -40 C and not
at 85 C. The model's composition of each corner, trimmed with its intercept code made continuous
(so that the DAC's step does not hide it), gives these -25 dBm errors for an aim of +0.17 u, and
the aims that would put -25 dBm at 0 dB (scratch runs of the model with the budget bench's
continuous codes, 2026-12-25):

| corner | -25 dBm at +0.17 u | dB per u of aim | aim for 0 dB |
|---|---|---|---|
| ss_cold | -0.09 dB | 4.5 | +0.19 u |
| ss_cold at 1.32 V | -0.26 dB | 4.7 | +0.23 u |
| ff_cold | -0.14 dB | 4.6 | +0.20 u |
| tt | +0.31 dB | 4.1 | +0.09 u |
| ss_hot | +0.56 dB | 3.8 | +0.02 u |
| ff_hot | +0.79 dB | 3.5 | -0.05 u |
| ff_hot at 1.08 V | +0.77 dB | 3.6 | -0.05 u |

The spread follows temperature, and process and supply move it by 0.1 u at most. Every part is
trimmed at its temperature of use, so the routine aims at

    b_aim(T) = B_AIM_COLD + (B_AIM_HOT - B_AIM_COLD) (T + 40 C) / 125 C,
    B_AIM_COLD = +0.20 u,  B_AIM_HOT = -0.03 u,

which leaves the continuous -25 dBm error within -0.29 to +0.05 dB at those seven conditions
(`make budget` and the same bench at the two crossings, 2026-12-25), where the single aim of
+0.17 u that the routine used before left -0.26 to +0.79 dB. The DAC's half
step adds up to 0.2 dB at -25 dBm. law.b_aim_u refuses a temperature outside -40 to 85 C, and
the benches pass their corner's temperature. On transistors -25 dBm now reads +0.13 dB at ff_cold
and +0.20 dB with fast transistors at 1.08 V and 85 C, where the fixed aim read -0.11 and
+1.02 dB (cw, 2026-12-25). The model's law at every corner and the mismatch samples follow in
the same way (README, Results).

### Verification and the third round

Verification reads -20 and -10 dBm at the final codes and applies these checks in order:

| check | limit | on failure |
|---|---|---|
| the reading exists | a value (None is a reading that did not settle) | refused |
| the reading is a number | int or float (numpy floating too), never text or bool | refused |
| the reading can be right | finite, positive, 20 mV or more under out's ceiling | refused |
| the output grows | V10 > V20 | refused |
| the root stage is clear of its floor | 10 % or more of the ms signal at -20 dBm | refused |
| law error of each reading | +-0.5 dB | round 3 |
| fitted law at every 1 dB step, -25 to -5 dBm, widened by the guard band | +-1 dB | round 3 |

The guard band is 2 sigma of the reading error that the routine needs (below), carried from the two
readings onto the fitted law at each step. On an exact part at the target it is 0.26 dB at -25 dBm
and 0.03 dB at -5 dBm, since the fit extrapolates below -20 dBm.

When only the law is off, the two verification readings become round 3's. Round 3 sets new codes
in the same way as round 2, and the part is verified once more at them. There is no fourth round,
and a round 3 that would keep the codes refuses the part at once. A bench that takes the
verification readings itself (cw reads every level at the final codes side by side) calls the
routine in three steps:

    result = trim.trim(None, part=..., verify=False, read_many=..., ceiling_v=...,
                       b_aim_u=law.b_aim_u(T))
    trim.follow(result, v20, v10, ceiling_v)    # verified, or round 3 taken and new codes set
    trim.verify(result, v20, v10, ceiling_v)    # only where follow left result.verified False

trim() with verify=True does the same with its own readings, and third_round=False turns round 3
off. result.rounds holds r1, r2 and r3 where it was taken, and result.readings every reading in
order with its step (r1, sens, r2, r3, verify).

A code that would leave its range, or a reading that can't be right, is a TrimError that names the
part, the reading or code, and why. No code is clipped silently. The model bench turns a TrimError
into a failed sample (pass = 0) with its reason.

The untrimmed intercept (the specification's Intercept error) is b at the power-on codes, found
from round 1 and the measured sensitivity as b0 = b1 - (ic1 - 512) delta, and then expressed as
the specification's fit without curvature would find it from readings at the power-on codes.

### Reading accuracy

For +-1 dB at -25 dBm on at least 0.95 of parts, the routine needs readings of out with at most
0.3 mV rms of noise and a resolution of 10 bits over 0 to vdd - 0.3 V (0.88 mV at 1.2 V) or finer.
This is a synthetic figure, not a transistor one. It comes from a sweep over 500 synthetic parts
(part seed 1) with S at code 32 log-uniform over 0.6x to 1.6x of u, ms offsets normal with a
sigma of 10 u, and K_IC and g at their design values. Each reading gets Gaussian noise (seed
1000 + k for part k) and is then quantised. The table gives the share of parts within +-1 dB at
-25 dBm, with refused parts counted as failures. In every cell it equals the share within +-1 dB
over -25 to -5 dBm (`PYTHONPATH=. python tests/test_reading_accuracy.py` on commit 6e66e62,
2026-12-24).

| noise (mV rms) | 0 | 0.2 | 0.3 | 0.5 | 1 | 2 | 5 |
|---|---|---|---|---|---|---|---|
| 12 bits, 0.22 mV | 0.994 | 0.992 | 0.990 | 0.944 | 0.742 | 0.344 | 0.064 |
| 10 bits, 0.88 mV | 0.986 | 0.988 | 0.982 | 0.924 | 0.720 | 0.342 | 0.062 |
| 8 bits, 3.5 mV | 0.766 | 0.746 | 0.712 | 0.676 | 0.552 | 0.340 | 0.062 |

Most of the loss is round 2 refused for a clipped -20 dBm reading. Round 1 measures the
sensitivity over 64 codes and carries it over about 420, so its aim of +1 u is missed by 1.3 u rms
at 0.3 mV and 10 bits and by 2.8 u rms at 1 mV and 12 bits (same sweep and commit).

The guard band costs few parts at the accuracy the routine needs. Over the same 500 parts
(`python -m pytest tests/test_reading_accuracy.py -k cost` on commit 6e66e62, 2026-12-24):

| readings | guard band | refused | accepted beyond 1 dB | third rounds |
|---|---|---|---|---|
| 0.3 mV, 10 bits | 2 sigma | 9 | 0 | 31 |
| 0.3 mV, 10 bits | none | 9 | 2 | 13 |
| no noise, 8 bits | 2 sigma | 117 | 0 | 198 |
| no noise, 8 bits | none | 89 | 4 | 162 |

## The model

The model (botrms/model.py) composes one part at one corner from its blocks' own simulations:

    v_ms(P)       = v_ms0 + k_rf ( <F(a_g(P) D sin th)> - F(0) )
    i_sig(P, ic)  = I_ota(v_ms(P)) + I_dac(ic) - I_dac(512)
    out(P, n, ic) = R_n(i_sig(P, ic))

Every simulation runs the four leaf cells wired as in the top, with a 0 V sense source in each of
the root's two inputs, at the bench's corner and mismatch sample. Nothing is shared between
benches or runs.

| term | simulation | what it holds |
|---|---|---|
| F | DC sweep of a current from the reference gate into the input gate (+-110 uA, 4 uA steps, cubic spline) | v(msp, msn) against the gate difference, driver and squarer in place |
| a_g, D | .ac of the line to the gates at 2.4 GHz; .ac of x against the gate difference at 1 MHz and 2.4 GHz | gate amplitude per line amplitude; the driver's droop |
| k_rf | a 60 ns transient at -15 dBm with the averaging charged to the composition | the squarer's and driver's large-signal gain at 2.4 GHz against the composition |
| I_ota | DC sweep of a current between msn and msp | the OTA's output current into the root against v(msp, msn), code 512 |
| I_dac | an operating point at each code that a reading asks for | the intercept DAC's current against code 512 |
| R_n | DC sweep of a current added at the root's input, slope DAC at code n (20 nA steps from 1.5 uA under the rest current to 1 uA over it, then 2 uA steps to 32 uA) | out against the root's whole input current |

The transient would need about 0.9 us to charge the averaging from rest, which costs more than
the rest of the model together. We start it with the filter charged to the composed value and
take the steady state from the filter's Thevenin form, `V = v_f + rho (v_ms - v_f)`, with
`rho = (R_o + R_f) / R_f` measured at DC by a current into the filter's far side. The two 10 ns
windows of the transient agree within 0.03 dB. The root's output is read through out^2, which is
nearly linear in the input current where out itself is steep.

The bench `model` hands the composed readings at -20 and -10 dBm to the production routine as
they are, verifies at the final codes, and prints the composed law at every 1 dB step. A part
that the routine refuses is a failed sample with its reason; a part refused at verification still
prints the law at its codes. flat, step and two_tone take their codes from the same routine on the
model's composed readings, verified on them with a third round where verification asks for it
(a part refused there keeps its codes, and the bench prints the refusal), which costs about 75 s
of CPU against about 400 s for a transient round. cw builds the same model side by side with its round 1 and
prints agree_db at its final codes. The output noise is an estimate from .noise at the operating
point that the -25 dBm ms signal sets at DC, integrated from 10 kHz to 10 GHz. It leaves out the
noise that the squarer mixes down from 2.4 GHz, which .noise does not see.

One part costs 75 s of CPU at tt, run alone (`signoff sim signoff/botrmsprobe.toml model
--corner tt --samples 0`, 2026-12-24): the DC deck 14 s, the transient 11 s, .ac 5 s, .noise 5 s,
a root sweep 5 to 8 s for each of four slope codes, and 2 to 3 s for each of five intercept codes.
The 40 samples at ss_cold cost about 50 min of CPU spread over the cores.

Results of `signoff run signoff/botrmsprobe.toml` on this tree before the slope DAC's master was
centred (run A on the pending list, 2026-12-24). The model's codes come from its own trim; cw's
from its transient readings, and agreement is read at cw's codes.

| corner | model's codes | cw's codes | law_err_db | model's law at -25 dBm | k_rf | offset (mV) | agree_db, worst level |
|---|---|---|---|---|---|---|---|
| tt | 37, 475 | 38, 476 | 0.59 | +0.59 | 0.685 | 2.59 | 0.17 dB (-20 dBm) |
| ss_cold | 13, 486 | 14, 488 | 0.48 | -0.09 | 0.717 | 1.68 | 0.25 dB (-25 dBm) |
| ss_hot | 38, 474 | 40, 475 | 0.51 | +0.51 | 0.673 | 2.68 | 0.21 dB (-20 dBm) |
| ff_cold | 36, 482 | 36, 484 | 0.45 | -0.40 | 0.698 | 2.08 | 0.18 dB (-25 dBm) |
| ff_hot | 78, 424 | 81, 424 | 0.96 | +0.96 | 0.664 | 5.64 | 0.12 dB (-20 dBm) |

Every corner trims now, ss_cold included, and the model agrees with the transistors within
0.25 dB at all five levels at every corner. The model reads higher than the transistors by 0.08
to 0.25 dB from -25 to -10 dBm; at -5 dBm the two agree within 0.11 dB. cw's codes sit 0 to 3
slope codes and 0 to 2 intercept codes above the model's.

Over the 40 seeds at ss_cold, 17 parts pass. The routine refuses 8 for the slope DAC's reach
(their round-1 S is 5.3 to 6.5 V/V at code 12), 5 for a measured K_IC under its band (the
sensitivity reading at codes 959 and 1023 carries round 1's pre-offset and the part's own offset
into the root's and the V-to-I's compression) and 2 for the intercept DAC's reach. The model
could not compose a reading for 4, three of them at -30 dBm, which the sample's pass does not use
(mended since, doc/failures.md), and 4 trim but read 1.00 to 1.66 dB. The offset and noise work addresses the first three groups.

### Error budget from the model

`make budget` runs the bench `budget` at the five corners (2026-12-25, the tree of the clean-clone
CI of 56e02f2). It trims the model with the production routine, then trims it again
with one block made ideal at a time, and gives the largest law error from -25 to -5 dBm and its
value at -25, -15 and -5 dBm. The ideal root is out^2 fitted as a straight line in the input
current over its straight part. The ideal core carries the small-signal ms gain at -30 dBm
linearly in Vrms^2 and is trimmed with g = 0. The ideal V-to-I is the OTA's slope at rest. The
continuous DAC keeps the routine's codes and moves the intercept to the fractional code that puts
the fitted offset at its aim, and the slope to the target S.

| corner | model, worst (-25 / -15 / -5 dBm) | continuous DAC | ideal root | ideal core, g = 0 | ideal V-to-I |
|---|---|---|---|---|---|
| tt | 0.45 (+0.02 / +0.30 / -0.45) | 0.45 (-0.10 / +0.29 / -0.45) | 0.36 (-0.04 / +0.29 / -0.36) | 0.44 (+0.44 / +0.09 / -0.00) | 0.45 |
| ss_cold | 0.49 (+0.09 / +0.39 / -0.49) | 0.49 (+0.05 / +0.39 / -0.49) | 0.63 (+0.51 / +0.38 / -0.63) | 0.93 (+0.93 / +0.04 / +0.19) | 0.49 |
| ss_hot | 0.40 (+0.17 / +0.25 / -0.40) | 0.41 (-0.29 / +0.20 / -0.41) | 0.41 (-0.38 / +0.21 / -0.41) | 0.63 (+0.63 / -0.02 / -0.04) | 0.40 |
| ff_cold | 0.46 (-0.17 / +0.43 / -0.43) | 0.48 (-0.00 / +0.40 / -0.48) | 0.56 (+0.56 / +0.32 / -0.39) | 0.31 (+0.20 / +0.26 / +0.08) | 0.46 |
| ff_hot | 0.34 (+0.17 / +0.18 / -0.34) | 0.34 (+0.01 / +0.17 / -0.34) | 0.28 (-0.04 / +0.15 / -0.28) | 0.28 (+0.28 / -0.01 / -0.13) | 0.33 |

The sources do not add. Each ideal block is trimmed again, and the fit moves the errors between
levels. Three things stand out:

- The worst error now sits at -5 dBm at every corner (-0.34 to -0.49 dB), the compression that
  s_target(g) centres over the range, and -25 dBm lies within -0.17 to +0.17 dB.
- With an ideal root -25 dBm reads +0.51 and +0.56 dB at the cold corners and -0.04 to -0.38 dB
  at the others. The aim b_aim(T) carries the real root's low-end deficit, which is largest at
  -40 C, so an ideal root is over-corrected there (the intercept's aim, above).
- Removing the core's compression and trimming with g = 0 makes -25 dBm worse at every corner.
  The routine's g centres the compression of the whole chain, which the root's law shares, so the
  core's compression partly cancels the root's at the bottom of the range.

The -20 dBm reading sits at +0.16 to +0.44 dB on transistors (cw in the clean-clone CI of
56e02f2) and +0.15 to +0.43 dB in the model. That is where the routine puts it: s_target(g)
centres the compressed law over -25 to -5 dBm, so the trim points read high and the ends low.

Against the architecture's error budget, the same runs give each source's share as the change of
the law when it is removed (model minus ideal, trimmed again), the largest over the corners:

| source | budget, -25 / -15 / -5 dBm | from the model, -25 / -15 / -5 dBm |
|---|---|---|
| driver and squarer compression | 0.20 / 0.05 / 0.20 | -0.84 / +0.35 / -0.68 (ss_cold) |
| root law | 0.25 / 0.10 / 0.10 | -0.73 (ff_cold) / +0.11 (ff_cold) / +0.14 (ss_cold) |
| intercept and slope residues | 0.31 / 0.12 / 0.10 | +0.46 (ss_hot) / +0.05 (ss_hot) / +0.05 (ff_cold) |
| V-to-I compression | 0.10 / 0.02 / 0.10 | 0.01 or less on the worst level (the bench prints no levels for it) |
| ripple, noise, finite settling | 0.10 / 0.05 / 0.05 | not in the model; agree_db 0.14 to 0.24 dB covers the model against the transistors |

The V-to-I stays within its budget, and the residues do too except at -25 dBm at ss_hot. Of the
codes about the result the routine keeps the pair whose predicted worst error from -25 to -5 dBm
is smallest, and there that pair's intercept lies 1.25 codes from the continuous one. The
compression and root rows are large and of opposite sign, because each is a share of one
curvature that the routine's g and aim trim out together: removing one leaves the other
uncorrected. Their sum is what the budget controls, and it is what the model's worst law (0.34
to 0.49 dB) shows.

The output noise estimate at the -25 dBm operating point is 12.5 mV rms at tt, 6.7 mV at ss_cold,
13.0 mV at ss_hot, 11.9 mV at ff_cold and 14.8 mV at ff_hot (the clean-clone CI of 56e02f2,
10 kHz to 10 GHz). This is an estimate from .noise at a DC operating point. The trace of the
model's noise deck in the architecture (Budgets, output noise) puts most of it in the OTA's
folding PMOS and tails, referred to the OTA's input by its 9 uS Gm. It is about 40 times the
reading noise that the routine needs, and the offset and noise work carries it.

## botrms_core: driver and squarer

The core turns the tap voltage into a mean-square current difference. An NMOS pair degenerated
by one resistor between its split tails drives the x pair, whose two nets feed both the quad gates and the follower gates of the
Gilbert squarer (x = y, one net pair). The pair's loads return to one top node. A common-mode
(CM) loop holds the x common mode on vcm by driving that node through a PMOS from vdd, so the
loads carry exactly the pair current and the pair current is set by ib_drv alone. The squarer's
followers are flipped-voltage followers (FVF) with a level shift between the follower's drain and
the sink gate, which gives the follower's input device room above the sink at every corner.

vcm comes from a replica chain in botrms_dac (its own section below). The ms output sits about
0.37 V under vdd at tt (27 kohm loads, 14 uA a side).

### Driver

#### Operating point

| item | value at tt | rule |
|---|---|---|
| tails | 2 x 0.32 mA, 16 x ib_drv each, at the diode's 14 uA/um | mirror ratio only, no resistor in the current path |
| pair current | 0.32 mA a side, 13.8 uA/um, gm/ID 11.6, gm 3.83 mS | within 25 % of tt at every corner |
| degeneration | one rhigh resistor of 0.39 kohm between the sources | gm Rs / 2 = 0.75, no DC drop |
| loads | 395 ohm rppd, I_d RL = 0.13 V | gain RL / (Rs / 2 + 1/gm) |
| sources | 0.35 V, from a long-L NMOS diode (6.5 um x 1 um, 20 uA) under the pair replica | tails saturated at ss, pair at ff |
| Cc, Rb | 80 fF, 1.46 kohm | tap_z, designed input tilt |
| top PMOS | 0.64 mA at 1.3 uA/um, gm/ID 19, Vdsat 0.14 V | saturated at every corner |
| x CM | vcm, error under 5 mV | CM loop |

#### Gain from a resistor ratio

u goes as the driver gain squared times the quad's squaring gain and its load. With the earlier
degeneration (67 ohm a side, gm Rs = 0.25) the gain followed gm RL, so u went as about the cube of
the rppd sheet resistance. The rppd corners are +-10 %, which alone gives 1.1^3 / 0.9^3 = 1.83
between wcs and bcs, and the crossings agreed (u 1.95 times higher with wcs than with bcs
passives at ss_cold). The degeneration is now rhigh, which spreads 2.5 times as much as rppd and
falls with temperature. With x = gm Rs / 2,

    d ln G / d ln R_ppd = 1 - 2.5 x / (1 + x)

which is zero at x = 0.67. We use x = 0.75, slightly negative, so the driver also offsets part of
the squarer load's own spread, and when hot rhigh is 13 % lower, which lifts G where the quad's
gain falls. The cost is gain: at a fixed load drop and pair density, G = (gm/ID) V_RL / (1 + x),
so x = 0.75 costs 2.9 dB against x = 0.25. Cc at the tap budget's 80 fF and a 6 % larger load win
back 1.2 dB.

#### RF balance

With one input gate driven and the other held at AC ground, half of the gate signal is common
mode. The split tails hold their gate still at RF with 20 kohm and 1 pF between the mirror diode
and the tail gates, since their Cgd would otherwise move the gate with the sources and make the
tails a low impedance at 2.4 GHz. xn/xp is 1.44 at tt at 2.4 GHz (.ac of the whole detector at
rest, 2026-12-23), against 1.32 with one centre tail.

#### Input tilt

The followers of the squarer do not follow fully at 2.4 GHz (loop crossing 0.74 to 0.97 GHz), so
the conversion at 2.4 GHz differs from that at 1 GHz. We cancel it with the input high-pass. Rb =
1.46 kohm puts the driver gain at 1 GHz about 1.2 dB below its gain at 2.4 GHz at tt, and the
squarer's level-shift bypass (below) trims the rest.

#### CM loop

A pair of L 0.25 NMOS (9 uA each) compares cms, the midpoint of two 20 kohm sense resistors, with
vcm. Its mirror load drives the gate of the top PMOS. A 0.3 pF Miller capacitor from that gate
to the top node makes the dominant pole and splits off the top node's pole. The mirror devices
run at the top PMOS's Vsg, so that the mirror's output sits at the same voltage as its diode.
With a smaller mirror device the CM error reached 11 mV at ff_hot.

#### Headroom

At rest, in V (operating point of the whole detector at each corner, 2026-12-23). The margin is
Vds - Vdsat.

| corner | vdd - top (Vdsat + margin) | I_d RL | x CM | pair Vds (Vdsat + margin) | sources = tail Vds (Vdsat + margin) |
|---|---|---|---|---|---|
| ss_cold, 1.08 V | 0.191 (0.113 + 0.078) | 0.141 | 0.748 | 0.399 (0.152 + 0.247) | 0.350 (0.157 + 0.193) |
| ss_hot, 1.08 V | 0.209 (0.155 + 0.054) | 0.142 | 0.729 | 0.379 (0.181 + 0.198) | 0.350 (0.204 + 0.146) |
| tt, 1.20 V | 0.302 (0.141 + 0.161) | 0.131 | 0.767 | 0.398 (0.173 + 0.225) | 0.368 (0.182 + 0.186) |
| ff_cold, 1.32 V | 0.399 (0.122 + 0.277) | 0.119 | 0.802 | 0.435 (0.160 + 0.275) | 0.367 (0.159 + 0.208) |
| ff_hot, 1.32 V | 0.408 (0.164 + 0.244) | 0.120 | 0.792 | 0.447 (0.188 + 0.258) | 0.346 (0.206 + 0.140) |

The rule vdd - CM >= I_d RL + Vdsat + 50 mV holds with 28 mV to spare at ss_cold and only 4 mV at
ss_hot. With split tails the driven side's source follows its gate by x / (1 + x) = 0.43, so at
-5 dBm the driven side's tail loses more margin than the other. The sources are placed by a long-L
diode rather than by an rppd, because an rppd made them rise with the poly corner (XM1 at -23 mV
at ff_hot with wcs passives, the tail at 43 mV at ss_cold with bcs passives).

### Squarer

#### Quad and follower

Each quad device is two separate instances of 4 um x 0.25 um (2 um2 a device). The quad and the
follower input device Min share L and current density, so with x = y each quad device mirrors the
follower input at every corner. At 2.4 GHz the follower does not track (its loop crosses below
1 GHz), so it acts as a plain source follower loaded by the quad, whose two devices on sp pull
against each other for a differential signal:

    a_y ~ gm,in / (gm,in + gmb,in + 2 gm,q)

With the quad and Min at one density the gm ratio is their width ratio. Min is 60 um (twelve
fingers) at its former 55 uA, three times the quad's width, so both run at 0.86 uA/um and gm/ID
24, and a_y is -5.1 dB at tt (-7.0 dB with Min at 20 um). The quad carries 3.4 uA an instance, and
the loads are 27 kohm to keep the ms common mode 0.37 V under vdd. The product filter shrinks
with the larger loads (0.41 pF differential, 2 x 74 fF to vss) so that the ms pole stays where it
was.

#### Offset against u

The quad carries the whole core share of the ms offset. With one device group mismatched at a
time (seeds 1 to 40, ss_cold, the cells before the change, benches/offset.sp) the quad alone gave
18.7 mV, the driver 1.2 mV, the loads 1.0 mV, the followers and the squarer bias nothing
differential, botrms_ota 4.9 mV and the pedestal mirrors of botrms_dac 2.9 mV. For the quad

    sigma(v_ms) = 2 (R_L I_q) (gm/ID) sigma_VT,    u ~ R_L I_q (gm/ID)^2 a_x^2 a_y^2

so sigma(v_ms) / u goes as sigma_VT / ((gm/ID) a_x^2 a_y^2), and current and R_L drop out. A
larger quad lowers sigma_VT but its gate capacitance on x costs driver gain at 2.4 GHz (a quad
four times wider lost 2.15 dB of a_x), so we raised gm/ID and a_y instead: u rose 2.1 to 2.3x at
every corner for 1.2x the offset in volts.

#### Level-shifted follower

| device | value at tt |
|---|---|
| Min (input) | 55 uA, 60 um x 0.25 um, the quad's density |
| Mb (PMOS source) | 61 uA, gm/ID 14.7, L 0.5 for the loop's DC gain |
| level shift | 5 uA in 39 kohm, 0.21 V, bypassed by 72 fF |
| Mf (sink) | 69 uA at 19 uA/um, Vdsat 0.19 V |

The follower output sp = x - Vgs(Min). The sink's gate sits 0.21 V under the input device's drain,
so Min keeps its Vds when sp is high (ff_hot, higher at the lower density) and the PMOS source
keeps its room when pdp is high (ss_cold). The level shift trades Min at 1.32 V against Mb at
1.08 V one for one; at 30 kohm Min had 14.6 mV at ff_hot. The 72 fF bypass also sets part of the
1 GHz tilt, since 2.4 GHz converts better through the wider Min.

Headroom of the follower (rest, V, operating point of the squarer at each corner, 2026-12-23):

| corner | sp (sink Vdsat + margin) | pdp - sp (Min Vds) | vdd - pdp | msp - sp (quad Vds) |
|---|---|---|---|---|
| ss_cold, 1.08 V | 0.314 (0.162 + 0.152) | 0.561 | 0.206 | 0.491 |
| ss_hot, 1.08 V | 0.375 (0.192 + 0.183) | 0.460 | 0.245 | 0.390 |
| ff_cold, 1.32 V | 0.438 (0.182 + 0.256) | 0.346 | 0.536 | 0.469 |
| ff_hot, 1.32 V | 0.501 (0.210 + 0.291) | 0.223 (0.142 + 0.081) | 0.596 | 0.355 |

### vcm replica (in botrms_dac)

A minimum NMOS of the sink's type (L 0.13, 85 uA/um, fed from vdd through 40 kohm) and a long
NMOS follower (L 1, weak inversion) give sr = Vgs(Mra) - Vgs(Mrb), about the sink's Vdsat plus
0.2 V at tt. A replica of the follower input at its density sits on sr, so vcmn = sr + Vgs(Min).
The replica alone moves the wrong way for the driver: 0.87 V at ss_cold and 0.78 V at ff_hot, where
the driver needs x low at ss (its top PMOS) and high at ff_hot (its pair and tail). We therefore
take

    vcm = 0.70 vcmn + 0.30 vcmp,    vcmp = vdd - Vsg(PMOS diode, 4.5 uA)

through two rhigh resistors (only gates load vcm), which gives 0.768 V at tt, 0.753 ss_cold,
0.733 ss_hot, 0.803 ff_cold and 0.790 ff_hot. The sink then keeps at least 0.061 V at -5 dBm at
every corner. Note that this is a partly supply-referred level. It moves the right way for the
follower, because the margin grows where the sink's Vdsat is highest (ff_hot), but the rule of
Architecture (Blocks, botrms_dac) that the squarer's levels come from devices holds only for the
70 % part. The replica draws 32 uA from the
supply (13 uA in the resistor-fed diode, 10 + 5 + 4.5 uA mirrored), against 10 uA before.

### Loops

Loop gain by double injection at one gate lead in a copy of the whole detector at rest (0 V source
plus a current source into the driving node, T = (Tv Ti - 1)/(Tv + Ti + 2)). The figures come from
ngspice runs on the five corners, 2026-12-23.

| loop | break (instance, gate net) | driving node | DC gain | phase margin | gain margin | crossing |
|---|---|---|---|---|---|---|
| CM | Xcore.Xdrv.XMc1, cms | cms (the XRc1, XRc2 midpoint) | 43.4 to 49.5 dB | 78.1 to 80.8 deg | 30.3 to 32.1 dB | one, 39 to 63 MHz |
| FVF, sp side | Xcore.Xsqr.XMfp, gfp | gfp (XRlsp, XClsp, XMlsp) | 20.8 to 22.4 dB | 91.7 to 93.8 deg | 32.8 to 35.3 dB | one, 0.74 to 0.97 GHz |
| FVF, sn side | Xcore.Xsqr.XMfn, gfn | gfn (XRlsn, XClsn, XMlsn) | 20.8 to 22.4 dB | 91.7 to 93.8 deg | 32.8 to 35.3 dB | one, 0.74 to 0.97 GHz |

A break at the top PMOS's gate (Xcore.Xdrv.XMp, vgt) also shows one crossing, but there the local
loop through the Miller capacitor sets it (0.19 to 0.63 GHz, 136 to 146 deg), so the CM loop is
judged at XMc1. The FVF's DC loop gain is only 0.8 dB above its 20 dB floor at ss_cold. Its
limits are the output resistances of Min and Mb at pdp together with the quad's gm at sp.

### Results

Figures from one `signoff run signoff/botrmsprobe.toml` of the tree with the split-tail driver and
the wider followers (2026-12-23): benches/drv.sp, benches/sat_margin.sp and benches/tap_z.sp at
each corner, and the stability bench's CM and follower breaks.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| pair_ua (each side) | 331.4 | 326.2 | 323.3 | 334.2 | 330.9 | tt +-25 % |
| cm_err_mv | -1.2 | -4.9 | -3.8 | -0.4 | 2.5 | +-10 |
| gain_db, tap to x at 2.4 GHz | -7.42 | -7.25 | -6.83 | -8.06 | -7.88 | tt +-1.5 dB |
| top_margin_mv | 161.3 | 77.5 | 54.4 | 276.3 | 243.9 | >= 50 |
| u_mv | 1.255 | 1.965 | 1.107 | 1.468 | 0.804 | 0.6x to 1.6x of tt |
| u / u(tt) | 1.00 | 1.57 | 0.88 | 1.17 | 0.64 | 0.6 to 1.6 |
| sat_margin, margin_mv | 93.6 | 69.1 | 52.5 | 145.8 | 56.9 | >= 50 |
| tap_z, z_ohm | 1816 | 1854 | 1865 | 1785 | 1798 | >= 500 |
| pm_cmfb_deg | 79.0 | 79.4 | 80.4 | 77.4 | 78.4 | >= 45 |

u is measured as the quad's mean differential current at -25 dBm (15 to 30 ns) times the measured
load resistance, which is what msp - msn settles to. The whole detector draws 1.29 mA at tt
(supply). The drv rows' windows are centred on this tt: the rules are relative to tt, and u at
tt rose from 0.850 to 1.255 mV (the driver's gain fell 1.7 dB, the followers' transfer rose
1.9 dB and the quad's gm/ID went from 18 to 24), so the limits of drv_pair, drv_gain, u_spread
and icpt_step in signoff/botrmsprobe.toml were recomputed from it.

A 1 pF capacitor on g2 (the undriven gate) would win 0.46 dB of driver gain at 2.4 GHz, because
the source swing pulls g2 along through Cgs2 by about 4 % (a private run of the driver with Rb at
1.6 kohm, 2026-12-23). It is not in the cell, since it would move the untrimmed S of ss_cold
0.46 dB further toward the slope DAC's lower end.

### Open points

- u is 1.57x of tt at ss_cold against 1.6x, and the top PMOS has 54 mV at ss_hot against 50 mV.
- The follower's DC loop gain is close to its 20 dB floor at ss_cold.
- Squarer compression at -5 dBm was not measured again after the followers were widened; the
  law rows at -5 dBm read -0.18 to -0.41 dB after trim (cw).
- flat_1g at the crossings (ss_cold with bcs passives, ff_hot with wcs passives) read -0.70 and
  +0.77 dB with the driver alone changed (drv).

## botrms_ota

botrms_ota averages the squarer's mean-square output with an RC filter, turns the averaged
differential voltage into a current with a closed loop around a poly resistor, and adds the
intercept trim current. It sources `i_ms = 5 uA + v_ms / R_VI + I_ICPT` into the root's iin.

### Signal path

- **RC averaging.** msp and msn reach the loop through R_F = 13 kohm (rppd) each into a
  differential capacitor of 0.92 pF (two antiparallel cap_cmim halves) and 50 fF to vss per side.
  With the squarer's 27 kohm poly loads as the source, `tau = (R_F + R_S) (2 C_D + C_CM + C_IN)`,
  about 40 kohm times 2.0 pF. R and C move together (wcs at the slow corners, bcs at the fast
  ones), so tau spans 64 to 97 ns. The inputs are gates only, so no DC current flows in R_F.
- **DDA.** Two NMOS pairs (8/2, about 5.5 uA each side) with their own tails, each degenerated by
  R_DEG = 110 kohm so that it stays alive at 0.55 V differential. Pair 1 sees fp/fn, pair 2 sees
  the reference node rr and the feedback node ra. The pairs share a folded cascode (PMOS fold
  sources 12.8 uA, NMOS mirror 4/8). The loop forces `v(rr) - v(ra) = v(fp) - v(fn)`.
- **Second stage.** A common-source NMOS (M2s, 23 uA) drives the gates of Mo and Mo2. Miller
  compensation Cc = 1.6 pF with Rz of about 8 kohm from go2 to o1.
- **V-to-I.** R_VI and R_REF are identical 20 kohm rppd resistors from vdd. R_REF carries
  I_RR = 5 uA from the ib mirror, so rr sits 0.1 V below vdd. Mo sinks the R_VI current through
  the cascode Mc, so `I(Mo) = I_RR R_REF / R_VI + v_ms / R_VI`. Mo2 and Mc2 copy I(Mo) at equal
  Vds, and a wide-swing cascoded PMOS mirror sources the copy on iout.
- **Intercept DAC.** 1024 unit PMOS sources (0.3/16, 32 nA) in binary groups, each group
  steered by a PMOS pair to `do` (gate = pin) or `dd`. The extra always-dumped unit centres the
  code at 512. `do` and `dd` feed 21:1 NMOS mirrors that sink at rr and ra, so one code moves
  `2 I_U R_REF` of equivalent input voltage (I_U about 32 nA / 21). Every step moves units of the
  same cell from one side to the other, so the DAC is monotonic by construction.

### Operating-point rules

- Mo's Vds is held near 0.19 V at every corner: vbnc is a replica of Mc at its 30 uA density
  (3.5/0.5) on a 73 kohm rppd. A diode-only vbnc moved the room between Mo and Mc by about
  80 mV between ss_cold and ss_hot and pushed Mc into triode at ss_hot.
- The fold mirror's Vds is held near 0.21 V the same way (vbncf: a 6/1 replica of the fold
  cascode on 83 kohm).
- The tails run from their own diode at an eighth of the ib density, so the ra-side tail stays
  saturated with ra at 0.45 V. At the ib density it ran into triode and vi_lin read 1.7 % at
  ss_cold.
- The ib diode is cascoded on vbnc, so it has the same Vds as the pedestal copy Mrr. Without it
  the pedestal came out 3 % low (-7 mV of equivalent input offset).
- The fold sources run at gm/ID 17 (20/4 fingers) so the fold nodes can sit about 0.17 V
  under vdd, which keeps pair 2's rr-side device saturated with its gate at vdd - 0.1 V.
- M2s is a short device (L 0.13 um) so that its Vgs holds o1 above the fold cascode's floor at
  ff_hot.

### Headroom

At 1.08 V (ss_cold, v_ms = 0.5 V, 28 uA in Mo):

| stack | nodes (V) | tightest margin Vds - Vdsat |
|---|---|---|
| R_VI, Mc, Mo | vdd 1.08, ra 0.458, m 0.229 | Mo 113 mV, Mc 134 mV |
| pair 2, ra side | ra 0.458, s2b 0.147 | tail Mt2b 38 mV, the same at ss_hot |
| pair 1, fp side | fp 1.03, ny 0.93 | M1a 214 mV |
| fold, output side | vdd, ny 0.93, o1 0.58 | fold source 50 mV, mirror 87 mV |
| output mirror | vdd, pd1 0.908, iout 0.5 | Mpd and Mpo 7 mV each, Mpoc 277 mV |

With iout at 0.7 V, the top of the root's window, Mpoc keeps about 77 mV. The binding floor of
the feedback node is pair 2's ra-side tail, not the sink: ra must stay above about 0.42 V at
1.08 V, and it reaches 0.453 V at ss_hot and 0.458 V at ss_cold at v_ms = 0.5 V.

At 1.32 V (ff_cold, v_ms = 0.5 V, 33 uA): ra 0.718 V, Mo 91 mV, Mc 412 mV, Mt2b 338 mV,
fold source 82 mV, M1a 130 mV. Mpd and Mpo sit 3 to 5 mV into triode, equally.

At ff_hot at rest three devices run near or past their edge:

- Pair 2's rr-side device keeps 17 mV (gate at vdd - 0.1 V, fold node at vdd - 0.25 V).
- The node go2 is at 0.12 V (Mo's Vgs at 5 uA), so M2s runs 56 mV into triode and the DC loop gain drops to
  57 dB.
- The diode-side cascode Mpdc is 124 mV into triode, which puts the pedestal 4 % high
  (+4.2 mV equivalent, systematic).

Margins are PSP's own vds - vdss at the operating point (ngspice, 2026-12-23).

### Results

Every figure below is from schematic simulation on 2026-12-23 with `signoff sim build/ota.toml
BENCH --corner CORNER`. The configuration includes the locked limits and lists the benches
vi_lin, ota_rc, icpt_dac and offset, and the scratch bench of the OTA alone for its loop (the vi rows below).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | rule |
|---|---|---|---|---|---|---|
| ota_rc.tau_ns | 79.3 | 94.6 | 96.8 | 64.0 | 65.4 | 50 to 120 |
| ota_rc.at_4g8_db | -70.4 | -72.3 | -72.6 | -68.1 | -68.4 | |
| vi_lin.gain_err_pct | 0.25 | 0.16 | 0.16 | 0.36 | 0.54 | <= 1 |
| vi_lin.iout_at_0_ua | 5.03 | 4.97 | 5.00 | 5.02 | 5.20 | 5 |
| vi_lin.idd_ma (ib not included) | 0.135 | 0.128 | 0.135 | 0.136 | 0.146 | about 0.15 |
| (OTA alone) pm_vi_deg | 66.4 | 78.1 | 73.7 | 57.0 | 58.2 | >= 45 |
| (OTA alone) gm_vi_db | 19.5 | 14.7 | 18.6 | 19.5 | 23.4 | >= 10 |
| (OTA alone) dc_vi_db | 63.8 | 66.5 | 61.6 | 65.9 | 57.1 | >= 20 |
| (OTA alone) crossings_vi | 1 | 1 | 1 | 1 | 1 | 1 |
| (OTA alone) floor_margin_mv | 84.5 | 37.7 | 37.5 | 90.6 | 64.9 | > 0 |
| offset.vos_mv, no mismatch | 0.84 | -1.12 | -0.23 | 1.07 | 4.25 | |

With the 27 kohm squarer loads, R_F of 13 kohm and the 21:1 DAC mirrors, one signoff run of the
tree (2026-12-23) gives ota_tau 77.9, 92.9, 95.0, 62.8 and 64.2 ns and vi_lin 0.25, 0.15, 0.17,
0.36 and 0.47 % (tt, ss_cold, ss_hot, ff_cold, ff_hot); the intercept DAC's figures are in its
own section below.

vi_lin also holds with iout at 0.3 V and 0.7 V, the ends of the root's iin window: 0.10 to 0.55 %
at ss_cold, ss_hot and ff_hot (scratch copies of the deck).

The loop crosses 0 dB between 0.9 MHz (ff_hot, v_ms = -50 mV) and 10.5 MHz (ss_cold,
0.5 V). At rest it crosses at 2.1 to 3.6 MHz.

The shortest benches also ran at the crossings of supply and process (`--at vdd=`): vi_lin
0.17 to 0.53 % and the V-to-I loop's phase margin 60.9 to 74.5 deg at ss_cold and ss_hot at 1.32 V and at ff_cold and
ff_hot at 1.08 V. Passives against the opposite devices were not run.

### Loop stability

During design a scratch bench of the OTA alone copied the netlist and split the gate lead of Mo: the gate side
(brk_x) and go2 are joined by a 0 V source, and a current source injects into go2, which is
driven by the second stage (M2s and M2p) and carries Rz. Mo2 keeps its gate on go2, so the
copy to iout stays outside the loop. Tian's formulas give
`T = (Tv Ti - 1) / (Tv + Ti + 2)` with `Tv = -v(go2) / v(brk_x)` and `Ti = -(1 + i(V)) / i(V)`.
The probe was checked on a loop of known gain. The sweep covers v_ms = -50 mV to 0.5 V from the
squarer's source resistance, with iout held at 0.5 V.

In the whole detector the stability bench splits the same gate lead (`xota.xmo`, gate net `go2`).

### Intercept DAC and offset

The step must stay under 0.1 u at the corner of smallest u. With the core's rule (u within 0.6x
to 1.6x of its tt value, 1.255 mV with the split-tail driver and the wider followers, drv at tt,
2026-12-23) that is 75.3 uV. The step follows R_REF (wcs at the slow corners), so it is largest at
ss_hot. The do/dd mirrors are 21:1: the step is 64.8 uV at tt, 72.4 uV at ss_hot and 57.8 uV at
ff_cold, and the reach 33.1, 37.0 and 29.5 mV (icpt_dac, 2026-12-23). The reach is 512 steps
each way and is checked in volts.

The offset is measured by benches/offset.sp: botrms_dac biases botrms_core and botrms_ota as in
the top, with no RF, slope code 32 and intercept code 512, and iout feeds botrms_sqrt through a
0 V sense source. The current offset `iout - 5 uA` is turned into volts with an rppd of R_VI's own
size. The deck also prints the core's own share (msp - msn). To run it again after the core
changes:

    signoff sim build/ota.toml offset --corner ss_cold --samples 40 -j 1 --out build/signoff/offset_ss_cold
    signoff sim build/ota.toml offset --corner ff_cold --samples 40 -j 1 --out build/signoff/offset_ff_cold
    signoff sim build/ota.toml offset --corner tt --samples 0

The sample runs need a row with `samples = 40` on `offset.vos_mv` in the configuration (the
`ms_offset` row in a private configuration, since no row of the specification reads it).

The last runs were made with the wider followers and 27 kohm loads in the squarer and the earlier
driver (its own share of the offset is 1.2 mV), seeds 1 to 40, 2026-12-23:

| corner | systematic (mV) | sigma (mV) | core share sigma | OTA share sigma |
|---|---|---|---|---|
| ss_cold | -1.25 | 17.3 | 16.2 | 4.83 |
| ff_cold | 1.06 | 19.3 | 18.3 | 4.39 |

Against the reach at every corner, with the larger measured sigma (19.3 mV) where none was
measured and the systematic part from single operating points (tt 0.81, ss_hot -0.34, ff_hot
4.23 mV):

| corner | reach (mV) | systematic + 4 sigma (mV) | met |
|---|---|---|---|
| tt | 33.1 | 78.0 | no |
| ss_cold | 32.7 | 70.5 | no |
| ss_hot | 37.0 | 77.5 | no |
| ff_cold | 29.5 | 78.3 | no |
| ff_hot | 33.2 | 81.4 | no |

In units of the smallest u allowed (0.753 mV), 4 sigma is about 100 u_min against the 51 u_min
that 512 steps of 0.1 u_min reach; before the squarer's followers were widened it was about 160.
The quad's threshold mismatch carries the core share, and only area cures it, which costs driver
gain at 2.4 GHz through the gate capacitance on x. Closing the reach needs about 5x the quad's
area and about 2 dB more driver gain.

The OTA alone, with ideal inputs and bias, has 4.3 mV of sigma at ss_cold. Per device group
(only that group mismatched, 40 seeds, ss_cold, an earlier revision of the cell), the largest
parts were the Mo/Mo2 copy, the fold mirror, the fold sources and the tails, 2 to 4 mV each.
The copy and the mirror were then enlarged. The OTA's share and the pedestal mirrors of botrms_dac
(2.9 mV) add under 1 mV to the total sigma.

### Start-up

From a supply ramp the OTA's output current has to come within about 10 nA of its operating
point before ims and out settle, because at rest the root sees only the difference between
i_ms and its own pedestal (tens of nA). That is 0.2 % of 5 uA, so every bias leg of the OTA must
settle to a fraction of a percent, not just conduct. In the first cut three legs had no
start-up path and were slow:

- vbp, the PMOS master: 5.2 uA in its diode against about 1000 um of L 4 gate (the fold
  sources, M2p and every bias copy), about 0.5 us of time constant.
- vbt, the tails' diode: 2.6 uA against 4600 um^2 of L 16 gate, fed from vbp and slewed up
  from vss. The tail current moves the balance of rr and ra far more during the ramp than at
  DC. With every other bias held in a scratch run, ra - rr was 5.4 mV for 9.4 mV of vbt at
  2 us, against 1.3 mV for 25 mV in an .op.
- vbd, the intercept DAC bias: 2.6 uA of master against about 100 pF of unit gates in weak
  inversion. The ramp left it near vdd and Mnbd slewed it down, so it was still 38 mV off at
  4 us and outside 5 mV at 6 us. At code 512 both DAC sides move together, so it shifts rr and
  ra in common mode, which the loop rejects only in part.

The start-up path of each leg is now four times its current at the same density: Mnbp and
Mbp, Mpbt and Mbt, and Mnbd with a master of 324 units in place of 81. The voltages of vbp, vbt and vbd, and so
every copy's current and the DAC's unit current, are as before. There is no injector, so
nothing has to turn off after start-up. The three legs add about 31 uA, and vi_lin's idd reads
0.169 mA at tt against 0.135 mA. iout at zero input is unchanged, the DAC step moved by at most
0.11 uV and the V-to-I gain error by at most 0.003 % at every corner (vi_lin and icpt_dac,
`signoff sim signoff/botrmsprobe.toml BENCH --corner C`, 2026-12-24).
The supply bench at tt reads 1.300 mA with the cell's root against 1.266 mA before, and
1.413 mA with the fourth root in place (private configurations running its four cases three at
a time, 2026-12-24).

Runs of 2026-12-24, `signoff sim signoff/botrmsprobe.toml startup --corner C`, with the fourth
root (cells/attempts/botrms_sqrt_v4.spice) in place of botrms_sqrt. Each figure is the time after
the ramp from which the node stays within 5 mV of the .op:

| corner | vcm | x common mode | ims | out | t_us, first-cut OTA |
|---|---|---|---|---|---|
| tt | 0.41 us | 0.41 us | 1.31 us | 1.47 us | 3.55 us |
| ss_cold | 0.36 us | 0.37 us | 4.92 us | no value (17.9 mV off at 6 us) | no value (ims 8.6 mV off at 6 us) |
| ss_hot | 0.46 us | 0.47 us | 1.39 us | 1.55 us | 4.47 us |
| ff_cold | 0.25 us | 0.25 us | 1.60 us | no value (9.1 mV off at 6 us) | no value (out 6.3 mV off at 6 us) |
| ff_hot | 0.26 us | 0.26 us | 0.92 us | 1.02 us | 3.28 us |

A scratch copy of the deck with a 0 V source in iout gave the OTA's output current within 5 nA
of its .op from 1.32 us at tt, 1.85 us at ss_hot and 1.60 us at ff_cold. At the same corners vbp
came within 5 mV by 0.42 to 0.73 us, vbt by 0.38 to 0.70 us and vbd, from above, by 1.41 to
2.10 us. With the first cut at tt vbp took 0.90 us, vbt 1.82 us and vbd longer than the
transient.

With the cell's own root (botrms_sqrt as committed) and the same OTA, a private configuration
with the cells copied under build/start/ gave, on the same day:

| corner | vcm | x common mode | ims | out | t_us |
|---|---|---|---|---|---|
| tt | 0.41 us | 0.41 us | 1.18 us | 1.49 us | 1.49 us |
| ss_cold | 0.36 us | 0.36 us | 0.65 us | 1.54 us | 1.54 us |
| ss_hot | 0.47 us | 0.47 us | 1.04 us | 1.53 us | 1.53 us |
| ff_cold | 0.25 us | 0.26 us | 1.33 us | 1.61 us | 1.61 us |
| ff_hot | 0.26 us | 0.26 us | 0.79 us | 1.44 us | 1.44 us |

With the root that is now the cell (botrms_sqrt, grown from the fourth attempt, its zero under
5 uA at every corner, its rest clamp returning into e through a diode) and the same OTA, the
project's own configuration gives (`signoff sim signoff/botrmsprobe.toml startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-25):

| corner | vcm | x common mode | ims | out | t_us |
|---|---|---|---|---|---|
| tt | 0.40 us | 0.41 us | 1.20 us | 1.33 us | 1.33 us |
| ss_cold | 0.37 us | 0.37 us | 1.25 us | 1.53 us | 1.53 us |
| ss_hot | 0.46 us | 0.46 us | 1.33 us | 1.48 us | 1.48 us |
| ff_cold | 0.25 us | 0.25 us | 1.08 us | 1.15 us | 1.15 us |
| ff_hot | 0.25 us | 0.26 us | 0.91 us | 1.01 us | 1.01 us |

startup is read after a 1 us supply ramp with RF off, at the power-on codes. With a signal
present at power-up at the trimmed codes, out takes longer than 2 us to settle within 0.5 dB at
ss_hot and ff_hot.

The fourth root's trouble at ss_cold and ff_cold, below, is gone with the cell's root.

At ss_cold and ff_cold the fourth root itself holds the start-up back. In a scratch deck with
an ideal current at its .op value into iin, the root alone did not settle in 6 us at either corner (it settled
in 1.06 us at ss_hot). At those two corners its rest clamp is active at the operating point (c
at 0.55 V at ss_cold and 0.97 V at ff_cold, against about vdd elsewhere), and c swung between
0.26 and 1.05 V at ss_cold and between 0.89 and 1.31 V at ff_cold through the whole transient.

### Open points

- Systematic + 4 sigma is 70 to 81 mV against a reach of 30 to 37 mV (icpt_reach on
  signoff/pending, three attempts).
- The pedestal depends on ib_ota matching the root's own pedestal reference, which comes from
  ib_sqrt. Their mismatch in botrms_dac adds to the offset.
- ra's floor is set by pair 2's tail: 38 mV of margin at ss_cold and ss_hot at v_ms = 0.5 V.
- The V-to-I loop crosses at 2 to 4 MHz at rest, which adds about 40 to 80 ns to a reading
  from rest on top of the RC's own tau.

## botrms_dac and botrms_sqrt

### botrms_dac

#### Design

The 20 uA of ibias lands on a stacked NMOS cascode diode (L 2 um, 2 um fingers), and cascoded
NMOS copies feed two PMOS masters: 10 uA for the bias outputs (vpb, cascode gate vpc) and 2 uA for
the slope DAC (vpd). The bias outputs are cascoded PMOS copies, one 4 um by 1 um finger per 5 uA,
so every ratio is set by finger count. The slope DAC master has 40 fingers of 1 um by 4 um in weak
inversion, 50 nA each. A fixed group of 21 units always feeds the iref pin, and bit k adds 2^k
units, so

    i_ref = (21 + n) x 50 nA,  n = sl[6:0]   (1.05 uA at 0, 2.65 uA at 32, 7.40 uA at 127)

Each bit is steered, never interrupted. Its cascode drain zb_k goes to the iref pin through an
NMOS pass device gated by sl_k, and to a shared dump diode through an NMOS dump device gated by
the complement from a local static inverter. We chose NMOS on both sides because the pass
overdrive is set by the pin voltage:

    Vov(pass) = vdd - V(iref) - Vth,n(L 1 um, Vsb = V(iref))

A PMOS pass needs V(iref) above |Vtp| + 0.2 V, about 0.7 V at ss_cold, and that leaves no room for
the unit and its cascode under 1.08 V. So the root's iref input was changed to hold the pin low
(an NMOS diode with an LV cascode, see below), and the pass keeps its overdrive at every corner.
The dump diode (NMOS, 4 um by 2 um) sits at 0.1 to 0.35 V with the dumped current, so an off pass
device has its lower terminal above its grounded gate and leaks nothing out of iref.

The root grown from the fourth attempt puts a quarter of i_ref into its core and holds the pin
lower (0.32 to 0.40 V at ss_cold, 0.14 to 0.26 V at ff_hot). With the pin that low the DAC's
cascodes see more Vds at ff_hot and i_ref read 1.0008 % high at code 32 there. The master copy
Mn2 is therefore 0.25 % narrow, which centres the i_ref error over the corners: -0.59 % at
ss_cold to +0.74 % at ff_hot, and the least pass overdrive is 288 mV at ss_cold (`signoff sim
signoff/botrmsprobe.toml dac --corner C`, 2026-12-24). S moves by -0.01 dB, which the slope
trim absorbs.

#### Operating-point rules

- Pass device on: vdd - V(iref) - Vth(Vsb = V(iref)) >= 0.2 V at ss_cold, which needs
  V(iref) <= 0.48 V there (the root holds 0.34 to 0.47 V).
- Dump device on: its gate is at vdd and its source at the dump diode (at most 0.35 V), so it has
  more overdrive than the pass.
- Unit and cascode: vdd - Vsd(unit, weak inversion, 0.1 V) - Vsd(cascode, 0.1 V) >= V(iref) +
  Vds(pass), which leaves more than 0.3 V of margin at 1.08 V.
- Bias outputs: vdd - Vsd(output) - Vsd(cascode) must stay above the receiving diode. The root's
  ib pin was lowered (a weak-inversion top device in its stacked diode), which moved the worst
  output error at ss_cold from -1.97 % to -1.52 %.

Headroom at the two supply ends (node voltages from the runs below):

| node | 1.08 V, ss_cold | 1.32 V, ff_hot |
|---|---|---|
| iref pin, code 0 / 127 | 0.34 / 0.47 V | 0.17 / 0.33 V |
| pass overdrive, least of the bits | 0.227 V | 0.789 V |
| room above the pin for unit, cascode and pass | 0.61 V | 0.99 V |

#### Results

`signoff sim build/root.toml dac --corner C` runs benches/dac.sp with every block instantiated on
its own and a 0 V source in each DAC output, so the loads are the real receiving pins. Runs of
2026-12-23, schematic:

| corner | i_ref error, worst of codes 0, 32, 127 | bias outputs, worst | least switch overdrive | DAC supply, code 32 |
|---|---|---|---|---|
| tt | 0.19 % | 0.28 % | 512 mV | 97.8 uA |
| ss_cold | 0.29 % | 1.52 % | 227 mV | 91.4 uA |
| ss_hot | 0.06 % | 0.58 % | 359 mV | 92.7 uA |
| ff_cold | 0.43 % | 0.80 % | 655 mV | 104.0 uA |
| ff_hot | 0.96 % | 0.91 % | 789 mV | 104.8 uA |

The supply figure includes the vcm replica. Note that the ff_hot i_ref error is close to its 1 %
limit. It is a gain error of the master chain (nearly the same at every code). The likely cause, not
checked by a run, is the master's LV-cascoded diode leaving its bottom device only a few UT of
Vsd at 1.32 V and 85 C, while the units see several tenths of a volt. A separate, lower cascode
bias for the DAC master and units would address it. It was not tried.

### botrms_sqrt

#### Design

The cell grew out of the fourth candidate below. It keeps the PMOS translinear core with M2 as a
flipped-voltage follower (tail Mt), the log-domain comparison of the input with the returned
current, the folded error amplifier with its Miller capacitor and the rest clamp on a copy of Mg.
What changed is how the core shares the currents, the pedestal and its bleeds, and the room of
the transconductor.

The core runs at lower densities without a larger I_o or slower gate nodes. Mro takes a quarter
of i_ref into M2, and the input diode Mda is two units of the return diode Mdb, so M4 carries half
of i_sig. M1 and M3, which carry I_o, are twice as wide as M2 and M4:

    I1 I3 / (W1 W3) = I2 I4 / (W2 W4),   I2 = i_ref / 4,  I4 = i_sig / 2,  W1 W3 / (W2 W4) = 4
    I_o = sqrt(i_sig i_ref / 2),   out = 30 R_o I_o  (R_o about 6.5 kohm)

so the gain and the slope DAC's codes are those of the fourth candidate. Only the densities of M2
and M4 set the core's departure from the exponential law. M1 and M3 settle at the geometric mean
of the two, whatever their width, and their width only sets how much of the gate capacitance on
g1 and g3 is driven by I_o. A solve of the loop on the PMOS gm/ID table at L 0.25 um (botrms/tables,
tt) gives, after the two-point fit, 0.77 / 0.77 dB (low / high band) for four equal 16 um devices,
0.40 / 0.45 dB for this sharing and 0.20 / 0.23 dB for i_ref / 8 and i_sig / 4 with M1 and M3 at
64 um. The last one settles from rest too slowly (failure notes, the square root at every corner).

The two diodes compare i_sig + 2 b (two units) with 2 (I4 + b) (one unit), where one bleed b
(Mka, Mkq, about 16 nA each, 0.5 um by 48 um from vpb) enters each side. The balance stays at
I4 = i_sig / 2 and both diodes stay on with no input. The root's zero is the input current at which
I4 = 0:

    I_zero = I_PED + 2 I(Mkq) - I(Mka)   (= I_PED + b)

The pedestal copy Mped sits 1 % under 5 uA. Over the corners its copy of 5 uA moves by -84 to
+1 nA (the fourth candidate's width), so with the 1 % step I_zero stays 17 to 134 nA under 5 uA at
every corner. An untrimmed part at rest therefore always sits above the root's zero, where the
rest clamp holds it. The clamp reference (Mfl, 131 nA at tt) and the bleeds come from the same
master as the pedestal, so they follow its corner spread. The intercept DAC trims the remaining
offset in the detector.

With no input the loop would turn Mg off. The clamp copies Mg (Mgk on 20 kohm) and compares the
copy with Mfl's reference at c. While the copy carries less, the diode Mcd takes the shortfall and
Mce returns four times it into the error node e. With no input the error amplifier pulls I_e
from e, so Mg rests I_e / 4 under the reference. I_e is 10 to 150 nA at the trimmed codes and
up to 210 nA at intercept 0, so Mg rests at 67 to 161 nA against a reference of 113 to 157 nA
(scratch operating points of the whole detector at the five corners, 2026-12-25):

    i_clamp = K (I_ref - I_gk),   K = W(Mce) / W(Mcd) = 4,   I_g(rest) = I_ref - I_e / K

The diode makes c a low-impedance node, and the clamp's loop has a single integrator, e behind
the Miller capacitor. Where the root's own loop is weak (no input at high slope codes, where the
bleeds swamp I4) the loop gain is that of the integrator,

    T(s) = K gm(Mgk) / (s Cm),   f_0 = 4 x 3.6 uS / (2 pi x 1.1 pF) = 2.1 MHz at 130 nA,

and elsewhere the root's loop takes part of the returned current, which lowers the DC gain to 4 to
23 dB. The limit on K is the phase of the Miller stage and of the root's loop near 2 MHz. K = 5
took the margin at tt to 48 deg, and K = 4 keeps at least 57 deg. Above the reference c sits near
vdd and both devices are off. Mce's 1 um length keeps the current it leaks into e at 0.4 nA at
ff_hot (the error amplifier absorbs it with a 31 uV offset).

Mfl was shortened from 20 to 16 um because the step from rest at ss_hot took 1.04 us with the
longer one. Mg's degeneration was cut from 20 to 12 kohm so that va keeps room at code 127 and
25 uA. With 20 kohm va fell towards 0.3 V at tt and the whole-detector DC sweep of the stability
bench stopped converging there.

#### Operating-point rules

- iin = Vsg(Mcg) + V(a) must stay between 0.3 and 0.7 V (the OTA's output window). Mcg is 8 um
  wide (16 um before) to lift the floor at ff_hot.
- The pedestal cascode Mpedc needs iin - yped of at least 0.1 V. yped is Vgs(Mbst), 0.14 V at
  ff_hot and 0.32 V at ss_cold.
- va = vdd - Rs I_o - Vsg(Mg) must keep Ma saturated (about 0.1 V) up to out's ceiling.
- The rest clamp should let go below the smallest I_o of the fit range: 135 nA at code 0, i_sig
  36 nA. Its reference is 131 nA at tt, 113 to 118 nA at ss and 145 to 157 nA at ff_hot, so it
  does not, and it holds I_o up there (see Results).

#### Headroom

Node voltages at the two supply ends (scratch operating points of the cell with botrms_dac,
ngspice, 2026-12-24), code 0 / code 127 where they differ.

| node | 1.08 V, ss_cold, 50 nA | 1.08 V, ss_cold, 25 uA | 1.32 V, ff_hot, 50 nA | 1.32 V, ff_hot, 25 uA |
|---|---|---|---|---|
| iin | 0.462 V | 0.668 V | 0.301 V | 0.581 V |
| yped (Mped's Vds) | 0.324 V | 0.325 V | 0.136 V | 0.137 V |
| iin - yped (Mpedc's Vds) | 0.138 V | 0.343 V | 0.165 V | 0.445 V |
| a, q | 0.259 / 0.260 V | 0.434 V | 0.037 / 0.043 V | 0.279 / 0.285 V |
| va | 0.684 / 0.651 V | 0.492 / 0.330 V | 1.123 / 1.076 V | 0.897 / 0.748 V |
| r0 | 0.974 V | 0.939 / 0.925 V | 1.171 V | 1.140 / 1.129 V |

At 25 uA and code 127, out is far over its ceiling, so that column lies outside the loop's range.
Two sums are tight:

- At ff_hot the diodes sit near Vgs = 0 at the bottom (a at 37 mV with 82 nA), so iin is nearly all
  Vsg(Mcg): 0.301 V at 50 nA and 0.294 V at 36 nA, the bottom of the fit range.
- At ss_cold iin reaches 0.668 V at 25 uA. Beyond the range (the stability bench's v_ms sweep at
  ss_cold) iin passes 0.7 V, the OTA's output leaves its window and the core falls out of
  regulation.

#### Results

Runs of 2026-12-25, schematic with the wire estimates: `signoff sim signoff/botrmsprobe.toml
root --corner C`, `... root_step --corner C`, `... stability --corner C` and `... rest --corner C`
at the five corners. The law is the root_law figure (offset
anchored at 50 nA, no fit). fit_low and fit_high are the largest |error| after a fit
I_o = k sqrt(i_sig + d) through the -20 and -10 dBm currents, over -25 to -20 dBm and -20 to
-5 dBm, worst of codes 0, 32, 127 and of u at 0.64x, 1x and 1.57x. The 10 dB steps go from
180 nA to 1.8 uA and back at code 32, to 0.1 % of out.

| corner | law | fit_low | fit_high | from rest | 10 dB up / down | root loop: least PM, GM, DC gain | follower PM | iin, 50 nA to 25 uA |
|---|---|---|---|---|---|---|---|---|
| tt | 1.54 dB | 0.53 dB | 0.38 dB | 0.76 us | 0.63 / 0.37 us | 59.3 deg, 11.0 dB, 63.9 dB | 57.2 deg | 0.38 to 0.63 V |
| ss_cold | 1.75 dB | 0.74 dB | 0.50 dB | 0.73 us | 1.06 / 0.85 us | 70.8 deg, 14.9 dB, 64.9 dB | 58.1 deg (least of the three followers) | 0.46 to 0.67 V |
| ss_hot | 1.71 dB | 0.54 dB | 0.43 dB | 0.98 us | 0.79 / 0.48 us | 60.5 deg, 11.4 dB, 64.0 dB | 57.7 deg | 0.36 to 0.64 V |
| ff_cold | 1.34 dB | 0.84 dB | 0.32 dB | 0.57 us | 0.49 / 0.29 us | 56.8 deg, 10.3 dB, 66.0 dB | 56.8 deg (least of the three followers) | 0.41 to 0.61 V |
| ff_hot | 1.70 dB | 1.33 dB | 0.34 dB | 0.70 us | 0.23 / 0.48 us | 55.9 deg, 9.9 dB, 57.1 dB | 57.5 deg | 0.30 to 0.58 V |

The stability bench's v_ms sweeps run to 25 % past their targets, because beyond the range the
core leaves regulation and the sweep stops converging. Every loop reading has one 0 dB crossing.
The root's loop crosses at 0.75 to 2.3 MHz, and its least margins are at 50 nA and code 0. The follower is read at the rest point
only. The root regulates from 50 nA to 25 uA or out's ceiling at codes 0 and 127 in the root
bench at every corner. At ff_hot the clamp reference (145 to 157 nA) comes close to I_o at
50 nA and code 0 (162 nA).

The root's supply current at 5 uA is 115 uA (code 0) and 193 uA (code 127) at ss_cold, and
133 uA and 215 uA at ff_hot (scratch operating points as for the headroom). Most of it is the
output copy, out / R_o. At code 127 out sits at its ceiling from about 5.7 uA.

The rest clamp's loop, broken at Mce's gate with no input (the rest bench, at the model's codes,
at intercept 0 and 512, at slope codes 0 and 127 with intercept 0, and at every intercept code
where the clamp holds 5 to 95 % of its deepest current), has at least 57.1 deg at tt, 64.1 at
ss_cold, 61.6 at ss_hot, 60.7 at ff_cold and 67.5 at ff_hot, crossing at 0.76 to 2.6 MHz. The
least margins sit where the clamp lets go, a few codes above the model's. At intercept 512 the
clamp is let go at every corner. With no input at the model's codes out rests at 23.8 mV at tt,
19.6 at ss_cold, 24.7 at ss_hot, 15.5 at ff_cold and 27.2 at ff_hot, and after a 1 nA, 50 ns kick
into ims it moves by under 0.0001 mV peak-to-peak from 10 to 20 us (rest_pp).

The -25 dBm reading from rest at cw's codes settles (0.01 dB between its windows) from 1.08 us at
tt, 1.08 at ss_cold, 1.34 at ss_hot, 0.91 at ff_cold and 1.17 at ff_hot (scratch 2.2 us transients
of the whole detector, 2026-12-25), within the reading lengths of bench.T_READ_US.

The whole-detector startup deck with the OTA's old bias legs read 3.26 us at tt (vcm and the x
common mode within 5 mV from 0.40 us after the ramp, the OTA's output node from 2.89 us and out
from 3.26 us). With the OTA's start-up legs in place it meets 2 us at every corner (botrms_ota,
Start-up, where its condition is given), so the root's clamp and bleeds, which come from the
master that the pedestal uses, need no start-up path of their own.

Against the rules, the cell still falls short in these places:

- Law after the fit: 0.53 to 1.33 dB in the low band and 0.32 to 0.50 dB in the high band, against
  0.25 and 0.10 dB (root_fit_low, root_fit_high). The high band is the core's moderate inversion.
  Lower densities in M2 and M4 slow the gate nodes in proportion, and the step from rest then
  passes 1 us. The low band has two parts: the rest clamp holds I_o up at code 0 and the bottom
  of the range (+0.37 dB at tt, +1.33 dB at ff_hot, where its reference is largest), and the core
  pulls code 127 down (-0.32 dB at tt). A clamp whose threshold follows sqrt(i_ref) would remove
  the first part.
- root_law (1.34 to 1.75 dB, no fit) and root_settle (0.57 to 0.98 us) stay over 0.15 dB and
  0.25 us. root_rest (1.0 us) is met at every corner.
- At ff_hot the root loop's gain margin is 9.9 dB against the architecture's 10 dB (its phase
  margin, the row, is 55.9 deg).
- iin is 0.294 V at ff_hot and 36 nA, just under the 0.3 V floor. It is 0.301 V at 50 nA.
- The supply current is over 0.15 mA at code 127, where out is at its ceiling.

#### Testbenches

| bench | command | figures |
|---|---|---|
| benches/root.sp | `signoff sim signoff/botrmsprobe.toml root --corner C` | law_err_db, fit_low_db, fit_high_db |
| benches/root_step.sp | `signoff sim signoff/botrmsprobe.toml root_step --corner C` | settle_us, step10_up_us, step10_down_us |
| benches/stability.py | `signoff sim signoff/botrmsprobe.toml stability --corner C` | pm_root_deg, gm_root_db, dc_root_db, pm_fvf_deg |
| benches/rest.py | `signoff sim signoff/botrmsprobe.toml rest --corner C` | pm_clamp_deg, gm_clamp_db, out_rest_v, pp_mv |

Both root decks stand an ideal current source in for the OTA and use the real botrms_dac for
i_ref. They read the pedestal sink and the bleeds at the operating point and place the stimulus
at the root's zero, so i_sig = 0 means the same at every corner. The stability bench breaks the
root's loop at XMg's gate va and the core's follower at XMt's gate d2, as its BREAKS table says.
The rest bench breaks the clamp's loop at XMce's gate c, where the diode XMcd keeps the operating
point. It takes the model's codes from the production routine and scans the intercept codes
16 either side of them at their operating points, so that the codes where the clamp lets go are
read as well.

### A third root with a log-domain error detector, kept out of the cell

#### Design

The candidate is cells/attempts/botrms_sqrt_v3.spice. It keeps the second core of the earlier rework: four equal 32 um
by 0.25 um PMOS devices in one n-well, M2 as a flipped-voltage follower with tail Mt, cascodes on
M3 and M4, i_ref / 2 into M2 and I_o pulled out of M1 and M3 by a stacked NMOS mirror. At balance

    I4 = i_sig / 4,  I_o = sqrt(i_sig i_ref / 8),  out = 30 R_o I_o

What changes is how the loop compares the returned current with the input. The earlier roots
summed i_sig and the returned current at iin and integrated the difference, so the loop gain grew
as i_sig over the transconductor's degeneration voltage (180:1 over the range). Here the two
currents are compared as logarithms:

- The OTA current enters at iin. An NMOS sink Mped removes the 5 uA pedestal. Its cascode Mpedc is
  regulated by a one-device amplifier Mbst, so yped is held at Vgs(Mbst) while iin moves.
- What is left of the input flows through the PMOS Mcg (gate at vss, body at vdd) into four diode
  units Mda1 to Mda4 at node a. Mcg only lifts iin into the OTA's window, because it carries the
  same current as the diodes.
- The returned current I4 leaves M4c at q and flows into one matching diode unit Mdb.
- A long PMOS pair (Mpa on a, Mpq on q, 1.25 uA tail) drives a Miller integrator (Ma, Cm, Rz)
  whose output va sets Mg, as before.

Because V(q) - V(a) = n UT ln(4 I4 / i_sig) and I4 goes as I_o squared, the loop gain is about
2 gm(pair) / (s Cm) times the transconductor's n UT / V_deg, nearly the same at every current. The
accuracy does not rest on the diodes' exponential law, only on the match of Mdb to one unit of
Mda, so the diodes may leave weak inversion at the top of the range.

Two bleed groups keep both diodes carrying current with no input: four 0.5 um by 32 um PMOS units
(about 24 nA each) into a and one into q, so the balance i_sig + 4 b = 4 (I4 + b) still gives
I4 = i_sig / 4. The price is loop gain at the bottom, which falls by i_sig / (i_sig + 4 b).

The output stage (Mgo, 30 times Mg, with Rs / 30, into R_o) and the bias, rail, iref input and
anti-windup clamp are those of the earlier rework.

#### Operating-point rules

- iin must stay between 0.3 and 0.7 V. It equals Vsg(Mcg) with its body at vdd.
- The pedestal cascode Mpedc needs iin - yped of at least 0.1 V, and Mped needs yped above its
  saturation voltage (about 0.1 V at 0.31 uA/um). yped is Vgs(Mbst) and runs from 0.14 V (ff_hot)
  to 0.32 V (ss_cold).
- The transconductor needs va = vdd - Rs I_o - Vsg(Mg) above about 0.1 V so that Ma stays
  saturated.
- The core rules of the earlier rework hold (r0 held about 0.1 to 0.15 V below vdd, M3c and M4c
  saturated from vpc).

#### Headroom

Node voltages from the law runs below, code 0 / code 127 where they differ.

| node | 1.08 V, ss_cold, 50 nA | 1.08 V, ss_cold, 25 uA | 1.32 V, ff_hot, 50 nA | 1.32 V, ff_hot, 25 uA |
|---|---|---|---|---|
| iin | 0.447 V | 0.669 V | 0.292 V | 0.596 V |
| yped (Mped's Vds) | 0.324 V | 0.325 V | 0.136 V | 0.137 V |
| iin - yped (Mpedc's Vds) | 0.123 V | 0.345 V | 0.156 V | 0.459 V |
| a, q | 0.265 / 0.262 V | 0.447 / 0.441 V | 0.056 V | 0.313 / 0.310 V |
| va | 0.658 / 0.619 V | 0.379 / 0.034 V | 1.095 / 1.030 V | 0.768 / 0.499 V |
| r0 | 0.974 V | 0.960 / 0.955 V | 1.171 V | 1.158 / 1.153 V |

Three sums are tight:

- At 1.08 V and code 127 the transconductor runs out of room at 25 uA. va falls to 0.034 V
  (Rs I_o = 0.19 V plus Vsg(Mg) of about 0.85 V), so Ma leaves saturation. Out is far above its
  ceiling there, so the loop runs, which stop at the ceiling, do not cover that point.
- At ff_hot iin sits at 0.29 V at 50 nA, just under the OTA's window.
- At ss_cold the pedestal cascode has only 0.12 V at 50 nA.

#### Results

Runs of 2026-12-23, schematic with wire estimates, `signoff sim build/root3.toml BENCH --corner C`.
Logs are in build/root3/res_b/.

| bench | deck | figures |
|---|---|---|
| law | build/root3/law.sp | law_err_db, and the fit figure from build/root3/fit.py |
| root_step | benches/root_step.sp | settle_us |
| step_trim | build/root3/step_trim.sp | settling with the pedestal error removed from the stimulus |
| loop3, fvf3 | build/root3/loop_root.sp, loop_fvf.sp (from build/root/loop_gen.py) | pm, gm, dc, crossings |
| idd | build/root3/idd.sp | root_idd_ua |

The law bench is benches/root.sp with the reference changed to sqrt(i_sig i_ref / 8), extra points
at 57 nA, 180 nA, 1.8 uA and 6 uA, and the NMOS pedestal device. As before it corrects the
stimulus by the pedestal's own error and anchors the offset at 50 nA. The fit figure fits
I_o = k sqrt(i_sig - d) through 0.18 and 1.8 uA and takes the worst error over 57 nA to 6 uA at
codes 0, 32 and 127.

| corner | law, bench | law, two-point fit | pedestal error | iin range |
|---|---|---|---|---|
| tt | 0.51 dB | 0.51 dB | +17 nA | 0.37 to 0.64 V |
| ss_cold | 0.62 dB | 0.33 dB | -12 nA | 0.45 to 0.67 V |
| ss_hot | 0.66 dB | 0.61 dB | -43 nA | 0.35 to 0.65 V |
| ff_cold | 0.45 dB | 1.01 dB | +50 nA | 0.37 to 0.62 V |
| ff_hot | 1.20 dB | 5.78 dB | +5 nA | 0.29 to 0.60 V |

The pedestal now holds within 0.9 to 4 nA over the whole input range (it moved by 60 to
80 nA with iin before the cascode was regulated). At ff_hot the core's product is 77 % high at
50 nA and 8 % high at 6 uA. Something adds a few nA to the core's small currents there, most
likely junction leakage of the 32 um devices at 85 C (not checked by a run), and that is the
5.78 dB.

| corner | root loop: least PM, least GM, least DC gain, crossings | follower: least PM, least GM, least DC gain |
|---|---|---|
| tt | 61.0 deg, 13.5 dB, 32.4 dB, 1 | 50.3 deg, 26.2 dB, 25.3 dB |
| ss_cold | 69.4 deg, 15.8 dB, 34.3 dB, 1 | 50.9 deg, 26.5 dB, 21.3 dB |
| ss_hot | 62.6 deg, 13.6 dB, 32.1 dB, 1 | 50.9 deg, 27.4 dB, 22.8 dB |
| ff_cold | 64.2 deg, 13.8 dB, 24.4 dB, 1 | 50.5 deg, 26.1 dB, 23.0 dB |
| ff_hot | 70.3 deg, 17.2 dB, 23.6 dB, 1 | 57.2 deg, 25.9 dB, 28.1 dB |

The root's crossing spans 0.18 to 0.53 MHz at tt over the whole range, against 180:1 before. The
root regulates from 50 nA to 25 uA (or out's ceiling) at codes 0 and 127 at every corner.

Settling does not meet the rule. With the stimulus as benches/root_step.sp gives it, the steps to
35, 57 and 90 nA had not settled by the end of the 5 us window at tt, ss_cold and ff_hot (worst
of the three steps 4.71, 4.70 and 4.78 us), and took 1.97 us at ss_hot, where the -43 nA pedestal
error means the step does not start from rest. At ff_cold the +50 nA pedestal error holds the root
off (out under 1 mV), so its figure (4.71 us) means nothing. With the pedestal error removed (step_trim) the root is still off or rising at the
end of the window at every corner: out at 35 nA is 2.4 mV at tt against about 42 mV expected.

The root's supply current at code 32 and i_sig 5 uA is 103 uA at tt, 95 uA at ss_cold and 109 uA
at ff_hot.

##### Against the rules

| rule | figure | met |
|---|---|---|
| law within 0.15 dB | 0.45 to 1.20 dB bench, 0.33 to 5.78 dB fit | no |
| from rest within 0.25 us | not settled in 5 us at four corners | no |
| regulation 50 nA to 25 uA, codes 0 to 127 | regulates at every corner, no headroom in Ma at ss_cold, code 127, 25 uA | partly |
| loop PM >= 45 deg, GM >= 10 dB, one crossing, DC >= 20 dB | 61 to 70 deg, 13.5 to 17.2 dB, 1, 23.6 dB and up | yes |
| iin 0.3 to 0.7 V | 0.29 to 0.67 V | no at ff_hot, 50 nA |
| root Idd about 0.15 mA | 95 to 109 uA at 5 uA, code 32 | yes |

#### Why it falls short

- Speed from rest. With no input the loop rests where the bleeds and the clamp leave it, I_o at a
  few nA and the core's poles far below 1 MHz. At 35 to 90 nA the loop gain is further cut by
  i_sig / (i_sig + 4 b). Even in regulation, the core's poles at 50 nA and code 0 sit near 2 MHz
  (I_o about 80 nA on the gates of two 32 um devices), so the crossing must stay under about
  0.5 MHz. The 0.25 us rule needs a crossing near 4 MHz, which this core cannot carry.
- The core's law. The translinear product drifts by about 2.5 % a decade at tt (7.5 % to 0.6 %
  high from 50 nA to 6 uA). The likely cause, not checked by a run, is that the drain voltages of
  M1 (a diode) and M4 (cascoded) move in opposite directions with current at L 0.25 um. The drift
  alone is about 0.3 dB of the law. At ff_hot a leakage-like excess dominates.
- Corner spread of the pedestal (-43 to +50 nA), which is trimmed in the detector but not in the
  step bench.

#### Failures met on the way

- Bleeds of 0.5 um by 8 um (97 nA each): the loop gain at 50 nA fell by i_sig / (i_sig + 4 b),
  the crossing dropped to 66 kHz and the step at tt took 2.96 us even with a large input offset.
  Bleeds of 0.5 um by 32 um (24 nA) were kept.
- Cm of 16 um square: PM 32 deg and GM 5.4 dB at 50 nA, code 0, tt. The crossing sat on the core
  poles. Cm of 24 um square brought PM to 61 deg.
- Diodes directly at iin (build/root3/sqrt_a.spice): iin at 0.19 to 0.38 V, under the OTA's
  window, with the pedestal cascode in triode (-355 nA). Fixed by Mcg.
- An NMOS common-gate device between iin and the diodes: iin became a drain node with no defined
  voltage and the device cut off above 14 uA. Replaced by the PMOS Mcg.
- Cascodes on M1 and M2 from a lower bias, to make the drain terms cancel around the loop
  (build/root3/sqrt_b_cascoded.spice): Vsg(M1) is only 0.23 V at the bottom, so no bias leaves both
  M1 and its cascode saturated. The cascodes sat in triode and the law got no better (0.96 dB at
  tt).
- Pedestal on a plain LV cascode (build/root3/sqrt_root3.spice, logs in build/root3/res_a/): Mped's
  current followed iin (6 nA from 50 to 180 nA at tt, 80 nA over the range at ss_hot), which bent
  the law at the bottom and took the root out of regulation at 50 nA at ss_hot and up to 350 nA at
  ff_hot. A cascode gate at ib, a stacked pedestal diode with L 1 um cascodes
  (build/root3/sqrt_c.spice) and Mcg gated from yped (build/root3/sqrt_e_ydgate.spice) did not
  help. The regulated cascode (Mbst) fixed it.
- A wider clamp device Mcl (4 um by 0.5 um, two fingers, build/root3/sqrt_f_clamp.spice), to
  rest at I_o of 45 nA instead of 0.9 nA: the step to 35 nA at tt with the pedestal trimmed
  (build/root3/rest.sp) still took 4.83 us. The loop barely moves for the first 1 us and then
  ramps, because at rest I4 is under 2 nA against a 24 nA bleed, so the loop gain is cut by more
  than ten. The same step with the bleeds removed sat still for 1 us, overshot to 75 mV at 2 us
  and had not settled by 5 us. Neither was kept.

#### Loop break points

| loop | device and gate lead to split | driving node |
|---|---|---|
| root's loop | XMg, gate va | va (drains of Ma and Mlo, top plate of Cm) |
| root core's follower | XMt, gate d2 | d2 (drains of M2 and Mroc) |
| pedestal cascode regulation | XMpedc, gate vbst | vbst (drains of Mbst and Mpbst) |

Mgo and the clamp Mcl also hang on va and stay connected, as in the earlier root.

#### Not run

The loop of the pedestal's regulated cascode was not probed. Also not run: whole-detector runs with
the candidate (it was not put in cells/), mismatch, and corners outside the five.

#### Loop break points

| loop | instance (whole detector) | gate lead to split | driving node |
|---|---|---|---|
| root's loop | x1.xsqrt.xmg | va (gate of Mg) | x1.xsqrt.va (drain of Ma and Mla, top plate of Cm) |
| root core's follower | x1.xsqrt.xmt | d2 (gate of Mt) | x1.xsqrt.d2 (drains of M2 and Mroc) |

Only Mg's gate lead is split in the root's loop. Mgo, the clamp device Mcl and (in the second
core) the switch-gate copy Mgk also hang on va and stay connected to it. In the probe decks a 0 V
source sits between va and Mg's gate, and the current source injects into va. Loop gain is
computed as T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(va)/v(gate), Ti = -(1 + i(V))/i(V).

### A fourth root with a folded error amplifier and a rest clamp, kept out of the cell

It became the basis of the cell (botrms_sqrt, above).

The candidate is cells/attempts/botrms_sqrt_v4.spice. It keeps the third root's log-domain
comparison and changes what set its speed and its rest state:

- M4 carries i_sig itself, with no cascode, and all four core devices are 16 um by 0.25 um, so
  g1 and g3 carry about 60 fF at 35 nA against 120 fF before. At balance I_o = sqrt(i_sig i_ref / 2)
  and out = 30 R_o I_o with R_o about 6.5 kohm.
- The pedestal sink takes one bleed (about 25 nA) less than 5 uA and a matched bleed enters q, so
  iin never floats at rest and the balance stays at I4 = i_sig.
- The error amplifier is a folded cascode with a PMOS pair degenerated by 100 kohm (gm about
  13 uS) and a Miller capacitor of about 1.1 pF.
- A rest clamp compares a copy of Mg with a 70 nA reference and lifts the error node below it,
  so with no input Mg rests at about 70 nA. In regulation the clamp carries about 1 pA.

The loop gain is about (gm_pair / (s Cm)) 2 (I_Mg / I_o) I4 / (I4 + b), nearly flat over the range,
and crosses at 1.0 to 2.3 MHz. By hand estimate a crossing near 3 MHz, which 0.25 us needs, calls
for core devices of about 8 um, whose law after the two-point fit is 1.19 dB by the PMOS table
(0.77 dB for 16 um).

Runs of 2026-12-23, `signoff sim` on a private configuration with the candidate in place of the
cell (benches/root.sp with the pedestal correction reading the NMOS pedestal and the bleed,
benches/root_step.sp unchanged, loop decks written from a copy of the cell with the break at
XMg's gate va and at XMt's gate d2):

| corner | law, root bench | law, two-point fit | from rest | root loop: least PM, GM, DC gain | follower: least PM | Idd at 5 uA, code 32 |
|---|---|---|---|---|---|---|
| tt | 2.38 dB | 0.95 dB | 0.51 us | 55.8 deg, 11.6 dB, 57.2 dB | 46.6 deg | 155 uA |
| ss_cold | 2.38 dB | 1.15 dB | 0.77 us | 70.6 deg, 16.1 dB, 54.7 dB | 47.3 deg | 146 uA |
| ss_hot | 2.54 dB | 0.70 dB | 0.45 us | 57.3 deg, 11.5 dB, 55.7 dB | 46.6 deg | 156 uA |
| ff_cold | 2.20 dB | 1.24 dB | 4.45 us | 55.5 deg, 11.1 dB, 59.0 dB | 47.1 deg | 152 uA |
| ff_hot | 2.42 dB | 0.64 dB | 0.60 us | 54.0 deg, 10.4 dB, 43.5 dB | 52.1 deg | 163 uA |

Every loop reading has one 0 dB crossing, and the root regulates from 50 nA to 25 uA or out's
ceiling at codes 0 and 127 at every corner. At ff_cold the pedestal sinks about 50 nA more than at
tt, more than the bleed, so the steps to 35 and 57 nA sit at or under the root's zero and the
4.45 us is the clamp's state, not the loop's. iin reaches 0.28 V at ff_hot and 50 nA, under the
OTA's 0.3 V.

In the whole detector (cells of the tree with this root, 2026-12-23) the stability bench gave
pm_root_deg 59.9 deg at tt and 57.9 deg at ff_hot, and tap_z 1916 ohm at tt. But the cw bench at
tt gave no value: round 2's -10 dBm reading moved 0.032 dB between its windows at 1.0 us. A
reading of the same deck over 1.6 us showed ims settled by 0.6 us and out following with a time
constant of about 0.11 us, settling near 1.2 us. The cell's root, whose loop gain grows with
i_sig, settles the readings above -25 dBm inside the window, so the candidate stays out of the
cell. The startup run with the candidate (3.53 us at tt) showed the OTA's output current itself
still settling at 2 us (5.68 uA against 5.04 uA at the operating point, a scratch split of the
start-up deck), so the start-up row needs the OTA side looked at as well (botrms_ota, Start-up).

### Failures met on the way

- Root with a copy of I_o from va biasing the NMOS mirror's cascodes: the DC loop gain had the
  wrong sign (phase -180 degrees at 1 kHz), because the copies' Vds near 3 UT made the mirror
  ratio depend on that bias. Fixed with a stacked-diode mirror, whose copies match the diode's Vds.
- Return mirror cascode on a fixed bias (second core): in triode at ff_hot (q at 0.16 V), giving
  a 50 nA input offset that took the loop out of regulation at 50 nA. A cascode bias from a diode
  of the mirror's own length brought the law run back into regulation, but the loop run, whose
  offset correction uses the pedestal copy only, is still out of regulation at 50 and 130 nA at
  ff_hot.
- Rz of 24 kohm in series with the Miller capacitor: above its zero the loop gain flattens at
  G Rz (21 dB at 25 uA), which pushed the crossing into the core's poles. Rz was cut to about
  1/gm of Ma, which only cancels the Miller zero.
- NMOS pass at L 0.5 um: 181 mV of overdrive at ss_cold. L 1 um (lower Vth) gives 227 mV.
- A switched extra Miller capacitor (0.5 pF) on the cell's loop lifted the ff_hot margin from
  11 to 66 degrees, but the switch's subthreshold resistance with that capacitor formed a slow
  pole-zero pair, and the step from rest at tt grew from 0.77 us to 4.3 to 4.8 us. It was left out.

### Testbenches

| bench | command | figures |
|---|---|---|
| benches/dac.sp | `signoff sim build/root.toml dac --corner C` | iref_err_pct, bias_err_pct, sw_ov_mv, dac_idd_ua |
| benches/root.sp | `signoff sim build/root.toml root --corner C` | law_err_db |
| benches/root_step.sp | `signoff sim build/root.toml root_step --corner C` | settle_us |
| build/root/cells_loop/loop_root.sp, loop_fvf.sp | `signoff sim build/root.toml loop_root --corner C` | pm_root_deg, gm_root_db, dc_root_db, crossings_root (and _fvf) |

The loop decks are written by build/root/loop_gen.py from a copy of the cell, with the break
inserted. The root benches stand an ideal current source in for the OTA (the 5 uA pedestal plus
i_sig) and use the real botrms_dac for i_ref.

### Not run

The crossings outside the five corners, mismatch, the whole detector with either root (the
whole-detector benches belong to the stability, cw and step runs), and gain margin of the
follower with the outer loop opened.
