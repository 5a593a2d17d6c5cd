"""two_tone: two equal tones 10 MHz apart against CW of equal total power, -10 dBm.

2395 and 2405 MHz at -13.01 dBm each against CW at 2400 MHz and -10 dBm; each a 2.0 us
transient read as the mean over its last 1 us (ten 10 MHz beats), settled against the window
that ends 0.2 us earlier. Codes: the production routine on the model's composed readings at
this corner (two rounds and a third where round 2 asks for it, not verified). Figure: delta_db = 20 log10(out(two tones) / out(CW)).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench, trim  # noqa: E402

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
    try:
        result = bench.trim_from_model("two_tone")
        v_cw, v_tones = bench.parallel(lambda k: reading(k, result.slope, result.icpt), ("cw", "tones"))
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    except bench.Unsettled as err:
        bench.unsettled(err)
        return 0
    bench.figure("out_cw_v", v_cw)
    bench.figure("out_tones_v", v_tones)
    bench.figure("delta_db", 20 * math.log10(v_tones / v_cw))
    return 0


if __name__ == "__main__":
    bench.command(main)
