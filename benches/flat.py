"""flat: response at 1 GHz against 2.4 GHz at -15 dBm, same codes.

Codes: the production routine on the model's composed readings at this corner (two rounds and a third
where round 2 asks for it, not verified: botrms/model.py composes them from the blocks' own DC sweeps, .ac and a short
transient). Both readings are 1.0 us transients read over their last 0.1 us (100 cycles at 1 GHz), settled.
Figure: delta_db = 20 log10(out(1 GHz) / out(2.4 GHz)).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench, trim  # noqa: E402


def main():
    try:
        result = bench.trim_from_model("flat")
        v1, v2 = bench.parallel(lambda f: bench.read_cw(-15, result.slope, result.icpt, f=f, tag="flat_"),
                                (1e9, 2.4e9))
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    except bench.Unsettled as err:
        bench.unsettled(err)
        return 0
    bench.figure("out_1g_v", v1)
    bench.figure("out_2g4_v", v2)
    bench.figure("delta_db", 20 * math.log10(v1 / v2))
    return 0


if __name__ == "__main__":
    bench.command(main)
