"""two_tone: two equal tones 10 MHz apart against CW of equal total power, -10 dBm.

Specification, Conditions (Two tones, Reading): 2395 and 2405 MHz, each at -13.01 dBm (half of
-10 dBm, so the total is -10 dBm), against CW at 2400 MHz and -10 dBm; each a 3 us transient
read as the mean over its last 1 us (ten 10 MHz beats). Codes: the production routine on this
bench's own CW transients. Figure: delta_db = 20 log10(out(two tones) / out(CW)).
"""
import math
import sys

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.dirname(__file__)))
from botrms import bench, trim  # noqa: E402

T_STOP, T_MEAN = 3e-6, 1e-6
P_TOTAL = -10.0
P_TONE = P_TOTAL + 10 * math.log10(0.5)


def reading(tones, slope, icpt, name):
    text = bench.deck(f"two_tone {name}", slope, icpt, bench.line_source(tones), T_STOP,
                      bench._mean_out(T_STOP, T_MEAN))
    v = bench.run(text, f"two_tone_{name}_sl{slope}_ic{icpt}").get("vout")
    if v is None:
        raise bench.BenchError(f"two_tone {name}: no mean of out was measured")
    return v


def main():
    try:
        result = bench.trim_from_cw("two_tone")
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    cases = {"cw": [(P_TOTAL, 2.4e9)], "tones": [(P_TONE, 2.395e9), (P_TONE, 2.405e9)]}
    v_cw, v_tt = bench.parallel(lambda k: reading(cases[k], result.slope, result.icpt, k), ("cw", "tones"))
    bench.figure("out_cw_v", v_cw)
    bench.figure("out_tones_v", v_tt)
    bench.figure("delta_db", 20 * math.log10(v_tt / v_cw))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except bench.BenchError as err:
        print(f"simulation failed: {err}", flush=True)
        sys.exit(1)
