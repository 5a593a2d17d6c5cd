"""step: settling after a 10 dB step up (-20 -> -10 dBm) and back, trimmed codes.

Specification, Conditions (Settling): one transient, -20 dBm from 0 to 2.5 us, -10 dBm to
5.5 us, -20 dBm to 8.5 us (the carrier's amplitude steps, its phase runs on). The final value of
each step is the mean of out over its last 0.5 us; the settling time is the last time after the
step at which out is more than 0.5 dB from it. Codes: the production routine on this bench's own
CW transients. Figures: up_us, down_us.
"""
import math
import pathlib
import sys

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.dirname(__file__)))
import numpy as np  # noqa: E402

from botrms import bench, trim  # noqa: E402

T_UP, T_DOWN, T_END = 2.5e-6, 5.5e-6, 8.5e-6
F = 2.4e9
BAND_DB = 0.5
T_PRINT = 1e-9       # s: the grid out is written on for the settling search (means use every step)


def envelope_source():
    """Open-circuit source: amplitude steps at T_UP and T_DOWN (1 ps edges), carrier continuous."""
    a20 = 2 * math.sqrt(2) * bench.vrms(-20)
    a10 = 2 * math.sqrt(2) * bench.vrms(-10)
    pwl = (f"0 {a20:.9g} {T_UP:.6g} {a20:.9g} {T_UP + 1e-12:.6g} {a10:.9g} "
           f"{T_DOWN:.6g} {a10:.9g} {T_DOWN + 1e-12:.6g} {a20:.9g} {T_END:.6g} {a20:.9g}")
    return (f"Venv env 0 pwl({pwl})\n"
            f"Bsrc src0 0 V = v(env) * sin(2 * 3.14159265358979 * {F:.9g} * time)")


def settle(t, v, t_step, t_end):
    """Last time after t_step at which v is more than BAND_DB from its mean over the last 0.5 us."""
    final = v[(t >= t_end - 0.5e-6) & (t <= t_end)].mean()
    window = (t > t_step) & (t <= t_end)
    out_of_band = np.abs(20 * np.log10(np.maximum(v[window], 1e-12) / final)) > BAND_DB
    if not out_of_band.any():
        return 0.0, final
    return float(t[window][out_of_band][-1] - t_step), final


def main():
    try:
        result = bench.trim_from_cw("step")
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    measures = ("linearize v(out)\n"
                "wrdata out.txt v(out)\n"
                "echo \"RESULT done 1\"")
    text = bench.deck("step -20 -> -10 -> -20 dBm", result.slope, result.icpt, envelope_source(), T_END,
                      measures, print_step=T_PRINT)
    name = f"step_sl{result.slope}_ic{result.icpt}"
    values = bench.run(text, name)
    data = pathlib.Path(bench._env()[2]) / name / "out.txt"
    if "done" not in values or not data.exists():
        raise bench.BenchError(f"{name}: the waveform of out was not written")
    t, v = np.loadtxt(data, usecols=(0, 1), unpack=True)
    up, final_up = settle(t, v, T_UP, T_DOWN)
    down, final_down = settle(t, v, T_DOWN, T_END)
    bench.figure("final_m10_v", final_up)
    bench.figure("final_m20_v", final_down)
    bench.figure("up_us", up * 1e6)
    bench.figure("down_us", down * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except bench.BenchError as err:
        print(f"simulation failed: {err}", flush=True)
        sys.exit(1)
