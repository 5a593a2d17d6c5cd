import math
import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from botrms import bench, measure  # noqa: E402

T_SEGMENT = 1.5e-6   # s: each segment after the first
F = 2.4e9
BAND_DB = 0.5
FINAL_WINDOW = 0.5e-6
T_PRINT = 1e-9       # s: the grid out is written on for the settling search


def segments():
    """Step times: the first segment as long as this corner's CW reading at -20 dBm."""
    t_up = bench.read_time(-20)
    return t_up, t_up + T_SEGMENT, t_up + 2 * T_SEGMENT


def envelope_source(t_up, t_down, t_end):
    """Open-circuit source: amplitude steps at t_up and t_down (1 ps edges), carrier continuous."""
    a20 = 2 * math.sqrt(2) * bench.vrms(-20)
    a10 = 2 * math.sqrt(2) * bench.vrms(-10)
    pwl = (f"0 {a20:.9g} {t_up:.6g} {a20:.9g} {t_up + 1e-12:.6g} {a10:.9g} "
           f"{t_down:.6g} {a10:.9g} {t_down + 1e-12:.6g} {a20:.9g} {t_end:.6g} {a20:.9g}")
    return (f"Venv env 0 pwl({pwl})\n"
            f"Bsrc src0 0 V = v(env) * sin(2 * 3.14159265358979 * {F:.9g} * time)")


def main():
    result = bench.trim_from_model("step")
    t_up, t_down, t_end = segments()
    print(f"segments: -20 dBm to {t_up * 1e6:g} us, -10 dBm to {t_down * 1e6:g} us, -20 dBm to {t_end * 1e6:g} us",
          flush=True)
    measures = ("linearize v(out)\n"
                "wrdata out.txt v(out)\n"
                "echo \"RESULT done 1\"")
    text = bench.deck("step -20 -> -10 -> -20 dBm", result.slope, result.icpt, envelope_source(t_up, t_down, t_end), t_end,
                      measures, print_step=T_PRINT)
    name = f"step_sl{result.slope}_ic{result.icpt}"
    values = bench.run(text, name)
    data = pathlib.Path(bench._env()[2]) / name / "out.txt"
    if "done" not in values or not data.exists():
        raise bench.BenchError(f"{name}: the waveform of out was not written")
    t, v = np.loadtxt(data, usecols=(0, 1), unpack=True)
    for label, t0, t1 in (("up", t_up, t_down), ("down", t_down, t_end)):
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
