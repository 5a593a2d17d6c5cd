import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench  # noqa: E402

P_DBM = -15
FREQS = {"1g": 1e9, "2g4": 2.4e9}


def reading(label, slope, icpt):
    return bench.read_cw(P_DBM, slope, icpt, f=FREQS[label], tag="flat_")


if __name__ == "__main__":
    bench.command(lambda: bench.compare("flat", reading, ("1g", "2g4")))
