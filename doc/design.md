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
| msp, msn | botrms_sqr | botrms_ota | ms as a differential voltage on the squarer's 10 kohm loads, CM vdd - 0.36 to 0.49 V |
| ims | botrms_ota | botrms_sqrt | i_ms = 5 uA + v_ms / 20 kohm + (code - 512) I_LSB, iin held at 0.3 to 0.7 V |
| iref | botrms_dac | botrms_sqrt | (21 + n) x 50 nA sourced in, pin at 0.17 to 0.47 V |
| out | botrms_sqrt | pin | K sqrt(i_sig i_ref) into 2 pF, 0.50 V at 5 uA and code 32 |

Codes are static pins (logic 1 = vdd): sl[6:0] binary, power-on 32; ic[9:0] offset binary,
power-on 512 adds nothing.

## Readings and trim

A reading is a transient of T_READ = 1.0 us from the operating point without RF, read as the mean
of out over its last 0.1 us (240 cycles at 2.4 GHz). It counts only when the mean over the window
that ends 0.2 us earlier agrees within 0.01 dB. For a first-order averaging from rest the two
windows differ by about 4.34 e^(-(T - 0.25 us)/tau) (1 - e^(-0.2 us/tau)) dB, so tau = 97 ns (the
slowest corner of the averaging) needs T >= 0.86 us plus the root's own settling. The two-tone
readings last 2.0 us and average over their last 1.0 us.

The production routine reads round 1 at slope 12 and intercept 512 + 447 (a pre-offset of about
24 u at S = 4) with its three readings side by side: -20 and -10 dBm, and -20 dBm again 64 codes
higher for the intercept sensitivity. Slope 12 keeps the largest round-1 reading 0.1 V under
out's ceiling (vdd - 0.3 V) for the highest S that the slope DAC can still trim with +4 sigma of
offset at 1.08 V (pytest). Round 2 reads -20 and -10 dBm at the codes of round 1; its own S gives
the slope by the DAC law, and the secant of rounds 1 and 2 gives the intercept.

The curvature constant g (law.G_CURV) is applied to the RF term only, because the intercept DAC
adds its current after the squarer. The measured K_IC (out^2 a code per (21 + n)) must lie in
law.K_IC_BAND, which is set from its measured spread over the corners.

## botrms_core: driver and squarer

The core turns the tap voltage into a mean-square current difference. A source-degenerated NMOS
pair drives the x pair, whose two nets feed both the quad gates and the follower gates of the
Gilbert squarer (x = y, one net pair). The pair's loads return to one top node. A common-mode
(CM) loop holds the x common mode on vcm by driving that node through a PMOS from vdd, so the
loads carry exactly the pair current and the pair current is set by ib_drv alone. The squarer's
followers are flipped-voltage followers (FVF) with a level shift between the follower's drain and
the sink gate, which gives the follower's input device room above the sink at every corner.

vcm comes from a replica chain in botrms_dac (its own section below). The ms output keeps the CM
it had before, vdd - 0.40 V at tt (10 kohm loads, 40 uA a side).

### Driver

#### Operating point

| item | value at tt | rule |
|---|---|---|
| tail current | 0.64 mA, 32 x ib_drv | mirror ratio only, no resistor in the current path |
| pair current | 0.32 mA a side, 13 uA/um, gm/ID 11.7 | within 25 % of tt at every corner |
| degeneration | 67 ohm a side to one centre tail | gm Rs = 0.25 |
| loads | 374 ohm rppd, I_d RL = 0.12 V | gain from RL / (1/gm + Rs) |
| top PMOS | 0.64 mA at 1.3 uA/um, gm/ID 19, Vdsat 0.14 V | saturated at every corner |
| x CM | vcm, error under 5 mV | CM loop |

The gate bias comes from a replica of the pair at its own density on 17 kohm, which places the pair
sources at 0.36 V (tt). The tail sits at the centre of the degeneration, one device for both sides.

#### RF balance

With one input gate driven and the other held at AC ground, half of the gate signal is common
mode. How much of it reaches the drains depends on the tail's impedance at 2.4 GHz. Two separate
tails (one at each source) gave xn/xp = 4.4. We use one tail at the centre tap, L 0.25 for its
output resistance, and hold its gate still at RF with 20 kohm and 1 pF between the mirror diode
and the tail gate. Without that filter the tail's Cgd moves its gate with t, the tail's gm then
looks like a low impedance at t and the ratio was 3.5. The result is xn/xp = 1.36 at tt
(both .ac at 2.4 GHz and the peak-to-peak swings at -5 dBm) and 1.36 to 1.37 at the other corners.
An ideal tail would give 1.0. The rest comes from the tail's output resistance and its 20 fF of
drain and overlap capacitance.

#### Input tilt

The followers of the squarer do not follow fully at 2.4 GHz (loop crossing 0.74 to 0.97 GHz). Their
conversion at 2.4 GHz is 1.6 dB of reading below that at 1 GHz, the same with the earlier squarer
when both are driven from ideal sources. We cancel it with the input high-pass. Rb = 1.56 kohm
puts the driver gain at 1 GHz 1.4 dB below its gain at 2.4 GHz (0.95 to 1.87 dB over the corners,
the spread of Rb and Cc), and the reading at 1 GHz ends 0.24 dB above the reading at 2.4 GHz at tt.

#### CM loop

A pair of L 0.25 NMOS (9 uA each) compares cms, the midpoint of two 20 kohm sense resistors, with
vcm. Its mirror load drives the gate of the top PMOS. A 0.3 pF Miller capacitor from that gate
to the top node makes the dominant pole and splits off the top node's pole. The mirror devices
run at the top PMOS's Vsg, so that the mirror's output sits at the same voltage as its diode.
With a smaller mirror device the CM error reached 11 mV at ff_hot.

#### Headroom

At 1.08 V, every figure from the operating point at rest, the -5 dBm figure from sat_margin:

| stack element | ss_cold | ss_hot |
|---|---|---|
| vdd - top (top PMOS Vdsat + margin) | 0.207 V (0.112 + 0.094) | 0.224 V (0.154 + 0.070) |
| I_d RL | 0.125 V | 0.127 V |
| x CM | 0.749 V | 0.729 V |
| pair Vds (Vdsat + margin at rest, at -5 dBm) | 0.453 V (0.148 + 0.305, 0.148) | 0.399 V (0.178 + 0.221, 0.076) |
| degeneration drop | 0.021 V | 0.021 V |
| t = tail Vds (Vdsat + margin at rest, at -5 dBm) | 0.275 V (0.159 + 0.115, 0.070) | 0.309 V (0.206 + 0.102, 0.058) |

The rule vdd - CM >= I_d RL + Vdsat + 50 mV holds with 44 mV to spare at ss_cold
(0.331 V >= 0.287 V) and 20 mV at ss_hot (0.351 V >= 0.331 V).

At 1.32 V (ff_hot) the top node has room (vdd - top = 0.416 V, margin 0.251 V) and the bottom of
the stack binds: x = 0.792 V, pair margin 0.197 V at rest and 0.076 V at -5 dBm, tail at 0.384 V
with margin 0.177 V at rest. At -5 dBm the gate swings 0.25 V peak to peak, the tail node follows
its common-mode half (0.10 V peak to peak) and the source of the driven device 0.12 V peak to
peak. These swings, not the Vdsat values, are why the pair needs 0.15 to 0.2 V of margin at rest.

### Squarer

#### Quad

Each quad device is two separate instances of 4 um x 0.25 um (2 um2 a device), 10 uA an instance
at 2.5 uA/um and gm/ID 18. The quad and the follower input device share L and current density, so
with x = y each quad device mirrors the follower input at every corner. The quad works in weak
inversion, where the squaring gain goes as I (gm/ID)^2. Because the ms CM fixes I RLq at 0.4 V, u
follows (gm/ID)^2 a^2, so we chose a low density rather than more current.

#### Level-shifted follower

| device | value at tt |
|---|---|
| Min (input) | 55 uA, 20 um x 0.25 um, the quad's density |
| Mb (PMOS source) | 61 uA, gm/ID 14.7, L 0.5 for the loop's DC gain |
| level shift | 5.3 uA in 30 kohm, 0.16 V, bypassed by 24 fF |
| Mf (sink) | 96 uA at 27 uA/um, gm/ID 9.3, Vdsat 0.21 V |

The follower output sp = x - Vgs(Min). The sink's gate sits 0.16 V under the input device's drain,
so Min keeps its Vds when sp is high (ff_hot) and the PMOS source keeps its room when pdp is high
(ss_cold). The two pull against each other: at -5 dBm Min has 0.080 V at ff_hot and the PMOS source
0.064 V at ss_cold.

Headroom of the follower (rest, V):

| corner | sp (sink Vdsat + margin) | pdp - sp (Min Vds) | vdd - pdp (Mb Vdsat + margin) | msp - sp (quad Vds) |
|---|---|---|---|---|
| ss_cold, 1.08 V | 0.277 (0.179 + 0.098) | 0.583 | 0.221 (0.116 + 0.104) | 0.484 |
| ss_hot, 1.08 V | 0.325 (0.209 + 0.116) | 0.498 | 0.257 (0.163 + 0.094) | 0.397 |
| ff_hot, 1.32 V | 0.450 (0.232 + 0.218) | 0.274 (0.155 + 0.120) | 0.596 | 0.386 |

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

Runs of 2026-12-23: signoff sim with benches/drv.sp, benches/sat_margin.sp and benches/tap_z.sp
at each corner. Compression and per-block supply come from ngspice runs outside signoff
(the whole detector, the same models and corners).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| pair_ua (each side) | 319.3 | 306.8 | 307.4 | 324.7 | 329.1 | tt +-25 % |
| cm_err_mv | -1.0 | -4.6 | -3.4 | -0.2 | 2.6 | +-10 |
| gain_db, tap to x at 2.4 GHz | -5.20 | -3.79 | -4.60 | -5.97 | -6.66 | tt +-1.5 dB |
| top_margin_mv | 173.8 | 94.4 | 69.7 | 286.5 | 251.4 | saturated |
| u_mv | 0.850 | 1.769 | 0.802 | 0.914 | 0.425 | 0.6x to 1.6x of tt |
| u / u(tt) | 1.00 | 2.08 | 0.94 | 1.08 | 0.50 | 0.6 to 1.6 |
| flat_db, reading 1 GHz over 2.4 GHz | 0.24 | 0.53 | 0.55 | -0.14 | -0.14 | 0.5 tt, 0.8 |
| sat_margin, margin_mv | 93.4 | 60.9 | 57.6 | 139.5 | 75.7 | >= 50 |
| tap_z, z_ohm | 1916 | 1926 | 1956 | 1892 | 1913 | >= 1000 tt, >= 500 |

u is measured as the quad's mean differential current at -25 dBm (15 to 30 ns) times the measured
load resistance, which is what msp - msn settles to. A reading of msp - msn itself over 60 to 80 ns
gives 77 % of it at tt, since the averaging filter is still charging.

Driver and squarer compression at -5 dBm, from ms at -5 and -25 dBm over the same 60 to 80 ns
window: 0.17 dB of reading at ff_cold and 0.19 dB at tt. At rest and tt the driver draws 0.72 mA
and the squarer 0.22 mA (device currents at the operating point). The whole detector draws
1.31 mA (signoff sim with benches/supply.sp, tt, 2026-12-23).

### Open points

- u spreads 0.50x (ff_hot) to 2.08x (ss_cold) of tt. Two causes add. The driver gain follows the
  poly resistance and the pair's 1/gm (+1.4 dB ss_cold, -1.5 dB ff_hot), and the weak-inversion
  quad goes as 1/T^2. Heavier degeneration would tie the gain to a resistor ratio but has no
  headroom at ss_hot. A follower bias that rises with temperature (a delta-Vgs over rhigh current)
  would cancel most of the quad's part. Neither is built.
- The driver gain at ff_hot is 1.46 dB under tt, close to the 1.5 dB budget.
- The margins at 1.08 V are thin (tail 57.6 mV at ss_hot, sink 60.9 mV at ss_cold), and the
  follower's DC loop gain is 20.8 dB at ss_cold.
- The corner crossings (slow and cold at 1.32 V, fast and hot at 1.08 V, passives against
  transistors) have not been run.

## botrms_ota

botrms_ota averages the squarer's mean-square output with an RC filter, turns the averaged
differential voltage into a current with a closed loop around a poly resistor, and adds the
intercept trim current. It sources `i_ms = 5 uA + v_ms / R_VI + I_ICPT` into the root's iin.

### Signal path

- **RC averaging.** msp and msn reach the loop through R_F = 30 kohm (rppd) each into a
  differential capacitor of 0.92 pF (two antiparallel cap_cmim halves) and 50 fF to vss per side.
  With the squarer's 10 kohm poly loads as the source, `tau = (R_F + R_S) (2 C_D + C_CM + C_IN)`,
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
  code at 512. `do` and `dd` feed 26:1 NMOS mirrors that sink at rr and ra, so one code moves
  `2 I_U R_REF` of equivalent input voltage (I_U about 32 nA / 26). Every step moves units of the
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
| icpt_dac.step_uv | 52.9 | 52.1 | 59.1 | 47.1 | 53.0 | <= 51 (0.1 u at 0.6 x the tt u of the core as built) |
| icpt_dac.reach_mv | 27.0 | 26.6 | 30.2 | 24.1 | 27.0 | >= systematic + 4 sigma |
| icpt_dac.min_step_lsb | 0.979 | 0.984 | 0.978 | 0.985 | 0.987 | > 0 |
| offset.vos_mv, no mismatch | 0.84 | -1.12 | -0.23 | 1.07 | 4.25 | |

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
squarer's 10 kohm source, with iout held at 0.5 V.

In the whole detector the stability bench splits the same gate lead (`xota.xmo`, gate net `go2`).

### Intercept DAC and offset

The step must stay under 0.1 u at the corner of smallest u. With the core's rule (u within 0.6x
to 1.6x of its tt value, about 1.15 mV) that is 69 uV. With today's core u is about 0.60 mV at
ss_hot, which allows 60 uV. The step follows R_REF (wcs at the slow corners), so it is largest
at ss_hot. The reach is 512 steps each way and is checked in volts.

The offset is measured by benches/offset.sp: botrms_dac biases botrms_core and botrms_ota as in
the top, with no RF, slope code 32 and intercept code 512, and iout feeds botrms_sqrt through a
0 V sense source. The current offset `iout - 5 uA` is turned into volts with an rppd of R_VI's own
size. The deck also prints the core's own share (msp - msn). To run it again after the core
changes:

    signoff sim build/ota.toml offset --corner ss_cold --samples 40 -j 1 --out build/signoff/offset_ss_cold
    signoff sim build/ota.toml offset --corner ff_cold --samples 40 -j 1 --out build/signoff/offset_ff_cold
    signoff sim build/ota.toml offset --corner tt --samples 0

The sample runs need a row with `samples = 40` on `offset.vos_mv` in the configuration (the
`ms_offset` row in build/ota.toml).

| corner | systematic (mV) | sigma (mV) | core share sigma | OTA share sigma | systematic + 4 sigma |
|---|---|---|---|---|---|
| ss_cold | -1.12 | 15.4 | 14.2 | 4.8 | 62.8 |
| ff_cold | 1.07 | 16.7 | 15.5 | 4.3 | 67.9 |

Against the reach at every corner, with the larger measured sigma (16.7 mV) where none was
measured:

| corner | reach (mV) | systematic + 4 sigma (mV) | met |
|---|---|---|---|
| tt | 27.0 | 67.6 | no |
| ss_cold | 26.6 | 62.8 | no |
| ss_hot | 30.2 | 67.0 | no |
| ff_cold | 24.1 | 67.9 | no |
| ff_hot | 27.0 | 71.1 | no |

The core was the one in the tree at the time of the runs (ms common mode 0.80 V at tt).

The OTA alone, with ideal inputs and bias, has 4.3 mV of sigma at ss_cold. Per device group
(only that group mismatched, 40 seeds, ss_cold, an earlier revision of the cell), the largest
parts were the Mo/Mo2 copy, the fold mirror, the fold sources and the tails, 2 to 4 mV each.
The copy and the mirror were then enlarged. Four times the core's share alone (57 to 62 mV) is
about twice the DAC's reach, so the reach rule is not met with today's core.

### Open points

- Systematic + 4 sigma is 63 to 71 mV against a reach of 24 to 30 mV. A 10-bit DAC whose step is
  held under 0.1 u_min cannot reach more than about 30 mV, so the offset itself must come down,
  mostly in the core.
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

#### Design in the cell

The cell keeps the closed-loop PMOS translinear root: M1 to M4 in one n-well at vdd, M2 and M3
sharing the follower node s (M2 with its tail Mt forms the follower), so in weak inversion

    I1 I3 = I2 I4,   I1 = I3 = I_o,  I2 = i_ref,  I4 (two units) = i_sig,
    I_o = sqrt(i_sig i_ref / 2),  out = 10 R_o I_o

A Miller integrator (Ma, Cm, Rz) drives the degenerated PMOS Mg that sets I_o, and a 10x copy of
Mg (Mgo, with Rs / 10) drives R_o outside the loop, so out's clipping never opens the loop.

Three changes are in the cell:

- iref input: an NMOS diode (4 um by 2 um, two fingers) with an LV cascode at vcn, mirrored 1:1
  into the follower drain d2. The pin sits at 0.17 to 0.47 V over codes and corners (it was a
  stacked diode at 0.6 to 0.9 V), which is what gives the DAC's pass devices their overdrive.
- ib input: the top device of the stacked bias diode is now 16 um by 1 um in weak inversion, so
  the pin is lower and the DAC output keeps its compliance at ss_cold.
- Wire estimates of 3 to 10 fF on va, iin, g1, g3, s, d2, q, n0 and r0.

#### Results of the cell in place

Runs of 2026-12-23, schematic with the wire estimates in place. The law figure is the worst
|20 log10(I_o / sqrt(i_sig i_ref / 2))| over 50 nA to 25 uA at codes 0, 32 and 127, after the
root's own input offset is removed (the intercept DAC trims it in the detector). The settling
figure is the worst of the steps from rest (i_sig = 0) to 35, 57 and 90 nA at code 32, to 0.1 %
of final on out. Loop figures come from build/root/cells_loop/loop_root.sp and loop_fvf.sp
(`signoff sim build/root.toml loop_root --corner C`), over 50 nA up to 25 uA or the point where
K sqrt(i_sig i_ref) reaches vdd - 0.3 V, codes 0 and 127.

| corner | law error | settling | root loop: least PM, least GM, least DC gain | follower: least PM, least GM |
|---|---|---|---|---|
| tt | 4.13 dB | 0.77 us | 28.4 deg, 4.9 dB, 34.8 dB | 57.9 deg, 18.6 dB |
| ss_cold | 7.37 dB | 0.25 us | out of regulation from 8 uA (code 0) and 3 uA (code 127); 44.9 deg below it | 57.1 deg, 16.7 dB |
| ss_hot | 4.98 dB | 0.39 us | out of regulation at 25 uA (code 0); 32.5 deg below it | 58.0 deg, 18.3 dB |
| ff_cold | 4.47 dB | 4.71 us | 24.4 deg, 4.0 dB, 37.9 dB | 57.9 deg, 17.9 dB |
| ff_hot | 3.45 dB | 1.11 us | 11.3 deg, 2.5 dB, 11.3 dB | 59.2 deg, 18.9 dB |

Every loop reading has exactly one 0 dB crossing. The follower's DC gain reads 2 to 21 dB at the
top of the range, where the outer loop is marginal, so those readings are not a fair measure of
the follower itself.

The cell therefore still fails the root's rules: the law (moderate inversion at the top of the
range, 0.83 uA/um in M4 at 25 uA), regulation at 1.08 V above a few uA (the NMOS follower rail Mr
drops 0.3 to 0.48 V and the stacked cascode sinks need 0.3 V at g1), settling at ff_cold and
ff_hot, and the loop margins at the top of the range.

#### A second core, kept out of the cell

A rework of the root was built and simulated beside the cell (cells/attempts/botrms_sqrt_v2.spice). It
fixes the law and the headroom, but it settles far too slowly, so it is not in the cell.

What it changes:

- Core at L 0.25 um, four equal 32 um devices. The PMOS tables show the excess Vgs over the pure
  exponential stays within 0.03 nUT up to 0.12 uA/um at L 0.25 (0.27 nUT at 0.3 uA/um for L 0.35),
  and the devices run at 0.15 uA/um at the top.
- Currents scaled into the core: i_ref / 2 into M2, i_sig / 4 into M4 (return mirror of gain 4
  with a quarter of the pedestal on its input), so I_o = sqrt(i_sig i_ref / 8) and out = 30 R_o I_o
  with R_o about 13 kohm.
- Cascodes on M3 and M4 with one gate bias, so Vsd(M3) = Vsd(M4) at every current (DIBL at L 0.25
  is (gm/ID) / (gm/gds) = 0.2 per volt).
- r0 held at about vdd - 0.15 V by a 5 kohm rppd and a PMOS shunt (the follower rail dropped 0.3
  to 0.48 V), and a stacked-diode I_o mirror so the copies see the diode's Vds at every current.
- A separate cascode bias of the return mirror's own length, so its LV cascode stays saturated.
- Miller capacitor of 2 pF plus 3 pF switched in as I_o rises (an NMOS switch driven from a copy
  of I_o), which holds the top of the range stable.

Its law error (build/root/rop.sp through `signoff sim build/root_v2.toml rop`, same offset
handling as the cell's bench, 2026-12-23) is 0.54 dB at tt, 0.86 dB at ss_cold, 0.55 dB at ss_hot,
0.60 dB at ff_cold and 0.50 dB at ff_hot, in regulation from 50 nA to 25 uA at both ends of the
code range at every corner. It is still above the 0.15 dB rule. Its step from rest at tt
(build/root/step.sp, 57 nA) had not settled after 20 us.

Its loop (build/root/loop_root.sp through `signoff sim build/root_v2.toml loop_root`, same
range and offset handling, 2026-12-23):

| corner | least PM | least GM | least DC gain | where it falls short |
|---|---|---|---|---|
| tt | 56.1 deg | 5.9 dB | 27.3 dB | GM under 10 dB from 3 uA up (code 0) |
| ss_cold | 38.8 deg | 3.9 dB | 32.2 dB | 25 uA, code 0 |
| ss_hot | 58.7 deg | 5.3 dB | 16.0 dB | DC gain at 50 nA, code 127 |
| ff_cold | 46.6 deg | 4.7 dB | 32.1 dB | GM from 3 uA up |
| ff_hot | 31.7 deg | 4.0 dB | none | out of regulation at 50 and 130 nA (offset left after the pedestal correction) |

#### Why the loop cannot be both fast and stable

The loop gain of this topology is set by the transconductor and the square law of the core:

    G = d(I_return)/d(va) = 2 i_sig / V_deg,   f_c = G / (2 pi C_m)

where V_deg is the transconductor's degeneration voltage (nUT at the bottom, Rs I_o plus the
device's own share at the top). Over 50 nA to 25 uA, G spreads by about 180:1 while the core's
poles (I_o over the node capacitance) spread by only about 20:1 (hand estimates from the operating
points). A 45 degree margin at the top needs C_m V_deg of about 0.5 pF V there (estimated), and that C_m leaves the bottom crossing near 40 kHz
at tt. The 0.25 us settling rule needs a crossing of about 4 MHz at 57 nA. With a weak-inversion
core accurate to 0.15 dB the bottom poles sit at 2 to 5 MHz, so the rule cannot be met by
compensation alone. A way forward is an error detector whose gain falls as i_sig rises (a
log-domain comparison of the input and returned currents), which keeps G nearly constant.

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
