import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench  # noqa: E402

SLOPE_ALL = 2 ** bench.SLOPE_BITS - 1
T_FROM, T_STOP = 0.5e-6, 1.5e-6
STEP_NO_INPUT = 1e-9
CASES = {"a": (None, 0), "b": (None, 1023), "c": (-5.0, 0), "d": (-5.0, 1023)}


def case(label):
    p_dbm, icpt = CASES[label]
    if p_dbm is None:
        source, step = "Vs0 src0 0 dc 0", STEP_NO_INPUT
    else:
        source, step = bench.line_source([(p_dbm, 2.4e9)]), bench.T_STEP
    measures = (f"meas tran iavg avg i(vdd) from={T_FROM:.6g} to={T_STOP:.6g}\n"
                "echo \"RESULT iavg $&iavg\"")
    text = bench.deck(f"supply case {label}", SLOPE_ALL, icpt, source, T_STOP, measures,
                      saves="i(vdd)", step=step)
    values = bench.run(text, f"supply_{label}")
    if "iavg" not in values:
        raise bench.BenchError(f"supply_{label}: no mean current was measured")
    return -values["iavg"] * 1e3          # the source's current flows out of vdd: mA into the macro


def main():
    labels = sorted(CASES)
    currents = dict(zip(labels, bench.parallel(case, labels)))
    for label in labels:
        bench.figure(f"idd_{label}_ma", currents[label])
    bench.figure("idd_ma", max(currents.values()))
    return 0


if __name__ == "__main__":
    bench.command(main)
