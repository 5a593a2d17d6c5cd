import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from botrms import bench, law, measure  # noqa: E402

# -30 dBm is a stretch level read only outside CI, at the longest T allowed
LEVELS = law.LEVELS_DBM
T_LONG = 2.2e-6


def waveform(p_dbm, slope, icpt):
    name = f"settling_{p_dbm:+d}dBm_sl{slope}_ic{icpt}"
    measures = "wrdata out.txt v(out)\necho \"RESULT done 1\""
    text = bench.deck(f"settling {p_dbm} dBm", slope, icpt, bench.line_source([(p_dbm, 2.4e9)]), T_LONG, measures)
    values = bench.run(text, name)
    data = bench._env()[2] / name / "out.txt"
    if "done" not in values or not data.exists():
        raise bench.BenchError(f"{name}: the waveform of out was not written")
    t, v = np.loadtxt(data, usecols=(0, 1), unpack=True)
    return t, v


def main():
    result = bench.trim_from_model("settling")
    waves = bench.parallel(lambda p: waveform(p, result.slope, result.icpt), LEVELS)
    for p, (t, v) in zip(LEVELS, waves):
        try:
            t_set = measure.reading_settles(t, v, bench.T_MEAN, bench.SETTLE_GAP, bench.SETTLED_DB)
        except measure.NoValue as err:
            print(f"{p} dBm: no value, {err}", flush=True)
            continue
        tail = v[t >= T_LONG - bench.T_MEAN].mean()
        bench.figure(f"out_m{-p}_v", tail)
        bench.figure(f"settle_m{-p}_us", t_set * 1e6)
        bench.figure(f"t_m{-p}_us", min(bench.T_READ_MAX, t_set + 0.3e-6) * 1e6)
    return 0


if __name__ == "__main__":
    bench.command(main)
