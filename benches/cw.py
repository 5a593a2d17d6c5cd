"""cw: the production trim at this corner, then every level at the final codes.

Specification, Conditions (After trim): the codes come from the production routine run on this
bench's own CW readings at -20 and -10 dBm (two rounds, round 1 with a second -20 dBm reading for
the intercept sensitivity); then -30, -25, -20, -15, -10 and -5 dBm are read again at the final
codes, one transient each (design review DR3: the law figures use only these), and the routine
verifies its codes on the -20 and -10 dBm readings among them (second review, case 1).

Figures: law_m30_db, law_m25_db, law_m20_db, law_m15_db, law_m10_db, law_m5_db, the codes,
icpt_untrimmed_db (b at the power-on codes, from the rounds and the measured sensitivity) and
icpt_trimmed_db. agree_db needs the model, which is not built yet (signoff/pending).
Exit 1 when a simulation fails; a part the routine refuses prints 'trim refused: ...'.
"""
import sys

sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.dirname(__file__)))
from botrms import bench, law, trim  # noqa: E402

LEVELS = (-30, -25, -20, -15, -10, -5)


def main():
    try:
        result = bench.trim_from_cw("cw")
    except trim.TrimError as err:
        bench.refused(err)
        return 0
    volts = bench.parallel(lambda p: bench.read_cw(p, result.slope, result.icpt, tag="final_"), LEVELS)
    read = dict(zip(LEVELS, volts))
    for p in LEVELS:
        bench.figure(f"out_m{-p}_v", read[p])
        bench.figure(f"law_m{-p}_db", float(law.law_error_db(read[p], p)))
    try:
        bench.figure("icpt_untrimmed_db", result.icpt_untrimmed_db)
    except ValueError as err:
        print(f"untrimmed intercept: {err}", flush=True)
    try:
        trim.verify(result, read[-20], read[-10])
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
