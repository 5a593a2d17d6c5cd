"""model: the production routine on the model's composed readings, then the law in 1 dB steps.

One part at the bench's corner and sample (botrms/model.py composes it from its blocks' DC
sweeps, .ac and one short transient). The routine trims it from the composed readings at -20
and -10 dBm, unchanged, and verifies at the final codes; the composed law at those codes gives
the law error at every 1 dB step from -30 to -5 dBm.

Figures: law_err_db (largest |error|, -25 to -5 dBm), law_err_ext_db (-30 to -5 dBm), pass (1 or
0) with margin_db beside it (1 dB less law_err_db), the codes, the ms offset at intercept 512 in
mV at the OTA input and in u (from the blocks, before any trim) and as round 1 finds it, the
untrimmed S at code 32 and the slope DAC's reach about the trim's target, and the output noise at -25 dBm as an estimate from .noise. A part the routine
refuses, or one the model can't compose, is a failed sample: pass = 0 and its reason. A part
refused at verification still has its codes, and the law at them is printed.
Exit 1 when a simulation fails.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench, law, model, trim  # noqa: E402

LEVELS_EXT = tuple(range(-30, -4))


def failed(reason):
    print(f"sample failed: {reason}", flush=True)
    bench.figure("pass", 0)
    return 0


def main():
    header, netlist, workdir = bench._env()
    part = f"model@{bench.corner()}/seed{os.environ.get('SIGNOFF_SEED', '0')}"
    m = model.Model(header, netlist, workdir, bench.vdd())
    for note in m.notes:
        print(f"model: {note}", flush=True)
    bench.figure("k_rf", m.k_rf)
    bench.figure("vms0_mv", m.vms0 * 1e3)
    bench.figure("icpt_step_uv", m.icpt_step_uv * 1e6)
    ms_per_u = m.v_ms(-25) - m.vms0
    try:
        offset = m.offset_v()
        bench.figure("offset_mv", offset * 1e3)
        bench.figure("offset_u", offset / ms_per_u)
    except model.OutOfRange as err:
        print(f"ms offset: no value, {err}", flush=True)

    refusal = None
    try:
        result = trim.trim(m.out, part=part, b_aim_u=law.B_AIM_U, ceiling_v=law.ceiling(bench.vdd()),
                           third_round=True)
    except trim.TrimError as err:
        # refused at verification: the codes stand, and the law at them is still the figure
        if err.result is None or not any(r.step == "verify" for r in err.result.readings):
            return failed(f"trim refused: {err.reason} ({err.detail})")
        result, refusal = err.result, f"trim refused: {err.reason} ({err.detail})"
    except model.OutOfRange as err:
        return failed(f"the model can't compose a reading: {err}")

    s32 = result.rounds[0].s * law.slope_gain(law.SLOPE_POWER_ON) / law.slope_gain(result.rounds[0].slope)
    s_target = law.s_target(result.g)
    s_lo, s_hi = (s32 * law.slope_gain(n) / law.slope_gain(law.SLOPE_POWER_ON)
                  for n in (law.SLOPE_CODES[0], law.SLOPE_CODES[-1]))
    bench.figure("slope_code", result.slope)
    bench.figure("icpt_code", result.icpt)
    bench.figure("offset_trim_u", result.b_poweron_g / law.U_LINE)
    bench.figure("s_untrimmed", s32)
    bench.figure("s_reach_db", min(20 * math.log10(s_hi / s_target), 20 * math.log10(s_target / s_lo)))

    try:
        errors = {p: law.law_error_db(m.out(p, result.slope, result.icpt), p) for p in LEVELS_EXT}
    except (model.OutOfRange, ValueError) as err:
        return failed(f"the law at the final codes: {err}")
    for p in law.LEVELS_DBM:
        bench.figure(f"law_m{-p}_db", errors[p])
    worst = max(abs(errors[p]) for p in law.STEP_LEVELS_DBM)
    bench.figure("law_err_db", worst)
    bench.figure("law_err_ext_db", max(abs(e) for e in errors.values()))
    bench.figure("margin_db", 1.0 - worst)

    noise = m.noise_v(result.slope, result.icpt)
    out25 = m.out(-25, result.slope, result.icpt)
    print("output noise is an estimate from .noise at the -25 dBm operating point", flush=True)
    bench.figure("noise_est_uv", noise * 1e6)
    bench.figure("noise_est_db", 20 * math.log10(1 + noise / out25))

    if refusal:
        return failed(refusal)
    bench.figure("pass", 1 if worst <= 1.0 else 0)
    return 0


if __name__ == "__main__":
    bench.command(main, errors=(model.ModelError,))
