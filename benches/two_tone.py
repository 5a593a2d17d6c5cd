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


if __name__ == "__main__":
    bench.command(lambda: bench.compare("two_tone", reading, ("tones", "cw")))
