import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench  # noqa: E402

P_DBM = -15
FREQS = (1e9, 2.4e9)


def main():
    result = bench.trim_from_model("flat")
    v1, v2 = bench.parallel(lambda f: bench.read_cw(P_DBM, result.slope, result.icpt, f=f, tag="flat_"), FREQS)
    bench.figure("out_1g_v", v1)
    bench.figure("out_2g4_v", v2)
    bench.figure("delta_db", 20 * math.log10(v1 / v2))
    return 0


if __name__ == "__main__":
    bench.command(main)
