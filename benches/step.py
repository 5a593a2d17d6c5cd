"""step: settling after a 10 dB step up (-20 -> -10 dBm) and back, at the model's codes.

One transient: -20 dBm from 0 to 1.0 us (as long as a CW reading), -10 dBm to 2.5 us, -20 dBm to
4.0 us; the carrier's amplitude steps, its phase runs on. The final value of each step is the
mean of out over its last 0.5 us; the settling time is the last time after the step at which
out is more than 0.5 dB from it, and no value where out leaves the band inside that window.
Codes: the production routine on the model's composed readings at this corner (two rounds and a third
where round 2 asks for it, not verified).
Figures: up_us, down_us.
"""
import math
import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from botrms import bench, measure, trim  # noqa: E402

T_UP, T_DOWN, T_END = 1.0e-6, 2.5e-6, 4.0e-6
F = 2.4e9
BAND_DB = 0.5
FINAL_WINDOW = 0.5e-6
T_PRINT = 1e-9       # s: the grid out is written on for the settling search


def envelope_source():
    """Open-circuit source: amplitude steps at T_UP and T_DOWN (1 ps edges), carrier continuous."""
    a20 = 2 * math.sqrt(2) * bench.vrms(-20)
    a10 = 2 * math.sqrt(2) * bench.vrms(-10)
    pwl = (f"0 {a20:.9g} {T_UP:.6g} {a20:.9g} {T_UP + 1e-12:.6g} {a10:.9g} "
           f"{T_DOWN:.6g} {a10:.9g} {T_DOWN + 1e-12:.6g} {a20:.9g} {T_END:.6g} {a20:.9g}")
    return (f"Venv env 0 pwl({pwl})\n"
            f"Bsrc src0 0 V = v(env) * sin(2 * 3.14159265358979 * {F:.9g} * time)")


def main():
    try:
        result = bench.trim_from_model("step")
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    except bench.Unsettled as err:
        bench.unsettled(err)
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
    for label, t0, t1 in (("up", T_UP, T_DOWN), ("down", T_DOWN, T_END)):
        try:
            settle, final = measure.settle_time(t, v, t0, t1, BAND_DB, FINAL_WINDOW)
        except measure.NoValue as err:
            print(f"step {label}: no value, {err}", flush=True)
            continue
        bench.figure(f"final_{label}_v", final)
        bench.figure(f"{label}_us", settle * 1e6)
    return 0


if __name__ == "__main__":
    bench.command(main)
