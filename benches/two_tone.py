import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench  # noqa: E402

# Both readings average over ten 10 MHz beats; the CW one is as long, so both see one settling.
T_STOP, T_MEAN = 2.0e-6, 1.0e-6
P_TOTAL = -10.0
P_TONE = P_TOTAL + 10 * math.log10(0.5)
CASES = {"cw": [(P_TOTAL, 2.4e9)], "tones": [(P_TONE, 2.395e9), (P_TONE, 2.405e9)]}


def reading(case, slope, icpt):
    name = f"two_tone_{case}_sl{slope}_ic{icpt}"
    text = bench.deck(f"two_tone {case}", slope, icpt, bench.line_source(CASES[case]), T_STOP,
                      bench.window_means(T_STOP, T_MEAN))
    return bench.settled(bench.run(text, name), name)


def main():
    result = bench.trim_from_model("two_tone")
    v_cw, v_tones = bench.parallel(lambda k: reading(k, result.slope, result.icpt), ("cw", "tones"))
    bench.figure("out_cw_v", v_cw)
    bench.figure("out_tones_v", v_tones)
    bench.figure("delta_db", 20 * math.log10(v_tones / v_cw))
    return 0


if __name__ == "__main__":
    bench.command(main)
