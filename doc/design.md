# botrmsprobe: block interfaces and design numbers

What each block gives the next, fixed before the blocks were drawn up so that they can be built
apart. The source is the Architecture (sections Blocks, Level plan, Budgets) and the
Specification (section Conditions of every bench); numbers here are the project's own choices
inside those budgets. **u** is the mean-square (ms) signal at the OTA input at -25 dBm.

## Supply, bias and conventions

- vdd 1.08 to 1.32 V, vss = 0. sg13_lv devices only (kit IHP SG13G2, models under `$PDK_ROOT`).
- `ibias`: 20 uA pushed into the pin from vdd by the bench; botrms_dac has the diode at it.
- Every `ib*` port between blocks is a bias current **sourced by botrms_dac** (a PMOS mirror
  output) **into** the consuming block, which has a diode-connected NMOS at its `ib` pin:
  ib_drv 20 uA, ib_sqr 10 uA, ib_ota 10 uA, ib_sqrt 10 uA.
- Codes: logic 1 = vdd, logic 0 = 0 V, static. `sl[6:0]` binary (power-on 32),
  `ic[9:0]` offset binary (power-on 512 = no offset added).

## The ms signal (botrms_core -> botrms_ota)

- `msp`, `msn`: the squarer's poly load nodes. v_ms = v(msp) - v(msn), positive with signal;
  as built, u = 1.07 mV at -25 dBm at tt (core bench, ideal vcm 0.90 V) and 100 u at -5 dBm;
  up to 2x that at the cold corners (plan). Source impedance: the 10 kohm loads to vdd, with
  1.1 pF across and 0.2 pF to vss each. Common mode vdd - 0.46 V (0.79 V at tt). The 4.8 GHz
  product is filtered in the squarer (13 ns) and again in the OTA's averaging.
- The RC averaging (tau 150 to 250 ns, rppd and cap_cmim) is inside botrms_ota.

## The ms current (botrms_ota -> botrms_sqrt)

- `iout` of botrms_ota sources i_ms into `iin` of botrms_sqrt:
  i_ms = I_PED + v_ms / R_VI + I_ICPT, with I_PED = 5 uA, R_VI = 20 kohm (rppd),
  I_ICPT = (code - 512) * I_LSB_IC, I_LSB_IC = 4 nA at tt (0.1 u of a 0.8 mV u at ss_hot).
  Code above 512 adds a positive ms offset.
- The `iin` node is held by botrms_sqrt between 0.3 and 0.7 V; botrms_sqrt removes I_PED
  (derived from its own 10 uA ib) and takes the square root of what is left,
  i_sig = v_ms / R_VI + I_ICPT (zero output when i_sig <= 0).

## The common-mode target (botrms_dac -> botrms_core)

- `vcm` = 10 uA x 39 kohm + Vgs of a replica of the FVF input device (L 0.25, 10 uA/um):
  0.93 V at tt (full-chain operating point); the driver's CMFB puts x about 30 mV below it, so
  the FVF outputs sit at about 0.39 V, from vss and the threshold (design review DR6).

## The output (botrms_sqrt)

- out = K_SQ * sqrt(i_sig * i_ref), into 2 pF to vss; out about 0.5 V at i_sig = 5 uA at slope
  code 32 (0.49 V as built); i_ref = (21 + n) * LSB_SL from botrms_dac, n = sl[6:0], LSB_SL =
  50 nA, sourced by botrms_dac into the `iref` pin. A closed loop around a weak-inversion PMOS
  translinear core (its file) keeps the slow nodes out of the signal path.
