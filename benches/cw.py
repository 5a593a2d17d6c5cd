"""cw: the production trim at this corner, then every level at the final codes.

The codes come from the production routine run on this bench's own CW readings at -20 and
-10 dBm (two rounds); then -30, -25, -20, -15, -10 and -5 dBm are read again at the final codes,
side by side, and the routine verifies its codes on the -20 and -10 dBm readings among them.
Each reading is a 1.0 us transient from rest, read over its last 0.1 us and settled to 0.01 dB
against the window 0.2 us earlier; an unsettled level gives no value for its figure.

Figures: law_m30_db .. law_m5_db, the codes, icpt_untrimmed_db and icpt_trimmed_db.
Exit 1 when a simulation fails; a part the routine refuses prints 'trim refused: ...'.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench, law, trim  # noqa: E402

LEVELS = (-30, -25, -20, -15, -10, -5)


def main():
    try:
        result = bench.trim_from_cw("cw")
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    except bench.Unsettled as err:
        bench.unsettled(err)
        return 0
    read = dict(zip(LEVELS, bench.parallel(lambda p: bench.read_settled(p, result.slope, result.icpt, tag="final_"), LEVELS)))
    for p in LEVELS:
        if read[p] is not None:
            bench.figure(f"out_m{-p}_v", read[p])
            bench.figure(f"law_m{-p}_db", float(law.law_error_db(read[p], p)))
    try:
        bench.figure("icpt_untrimmed_db", result.icpt_untrimmed_db)
    except ValueError as err:
        print(f"untrimmed intercept: {err}", flush=True)
    if read[-20] is None or read[-10] is None:
        print("verification: no settled reading at -20 or -10 dBm", flush=True)
        return 0
    try:
        trim.verify(result, read[-20], read[-10], law.ceiling(bench.vdd()))
        bench.figure("icpt_trimmed_db", result.icpt_trimmed_db)
    except trim.TrimError as err:
        bench.refused(err)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except bench.BenchError as err:
        print(f"simulation failed: {err}", flush=True)
        sys.exit(1)
