"""cw: the production trim at this corner, then every level at the final codes.

The codes come from the production routine run on this bench's own CW readings at -20 and
-10 dBm (two rounds; the third round is off, bench.trim_from_cw says why); then -30, -25, -20,
-15, -10 and -5 dBm are read again at the final codes, side by side, and the routine verifies its
codes on the -20 and -10 dBm readings among them.
Each reading is a 1.0 us transient from rest, read over its last 0.1 us and settled to 0.01 dB
against the window 0.2 us earlier; an unsettled level gives no value for its figure.

The model (botrms/model.py) of the same part is built side by side with round 1 and read at the
final codes; agree_db is the largest difference between it and the transistors at the five
transistor levels, and gets no value when one of them did not settle.

Figures: law_m30_db .. law_m5_db, the codes, icpt_untrimmed_db, icpt_trimmed_db, agree_db.
Exit 1 when a simulation fails; a part the routine refuses prints 'trim refused: ...'.
"""
import concurrent.futures as cf
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench, law, model, trim  # noqa: E402

LEVELS = (-30, -25, -20, -15, -10, -5)


def agreement(m, read, slope, icpt):
    """Model against transistors at the five levels: agree_m*_db where both exist, agree_db when all do."""
    diffs = {}
    for p in law.LEVELS_DBM:
        try:
            composed = m.out(p, slope, icpt)
        except model.OutOfRange as err:
            print(f"model at {p} dBm: {err}", flush=True)
            continue
        bench.figure(f"model_m{-p}_v", composed)
        if read[p] is not None and read[p] > 0 and composed > 0:
            diffs[p] = 20 * math.log10(composed / read[p])
            bench.figure(f"agree_m{-p}_db", diffs[p])
    if len(diffs) == len(law.LEVELS_DBM):
        bench.figure("agree_db", max(abs(d) for d in diffs.values()))
    else:
        missing = [p for p in law.LEVELS_DBM if p not in diffs]
        print(f"agreement: no value, no pair of readings at {missing} dBm", flush=True)


def main():
    header, netlist, workdir = bench._env()
    pool = cf.ThreadPoolExecutor(1)
    building = pool.submit(model.Model, header, netlist, workdir, bench.vdd())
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
        m = building.result()
    except model.ModelError as err:
        raise bench.BenchError(f"model: {err}") from None
    for note in m.notes:
        print(f"model: {note}", flush=True)
    agreement(m, read, result.slope, result.icpt)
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
    bench.command(main)
