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
        result = trim.trim(m.out, part=part, b_aim_u=law.b_aim_u(bench.temp()),
                           ceiling_v=law.ceiling(bench.vdd()), third_round=True)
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
        errors = {p: law.law_error_db(m.out(p, result.slope, result.icpt), p) for p in law.STEP_LEVELS_DBM}
    except (model.OutOfRange, ValueError) as err:
        return failed(f"the law at the final codes: {err}")
    for p in law.LEVELS_DBM:
        bench.figure(f"law_m{-p}_db", errors[p])
    worst = max(abs(e) for e in errors.values())
    bench.figure("law_err_db", worst)
    bench.figure("margin_db", 1.0 - worst)

    # the stretch levels below -25 dBm: a miss there gives no stretch figure, the sample stands
    try:
        ext = [abs(law.law_error_db(m.out(p, result.slope, result.icpt), p)) for p in LEVELS_EXT if p < -25]
        bench.figure("law_err_ext_db", max([worst, *ext]))
    except (model.OutOfRange, ValueError) as err:
        print(f"stretch law: no value, {err}", flush=True)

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
