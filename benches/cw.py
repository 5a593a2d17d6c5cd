import concurrent.futures as cf
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from botrms import bench, law, model, trim  # noqa: E402

LEVELS = law.LEVELS_DBM


def agreement(m, read, slope, icpt):
    diffs = {}
    for p in LEVELS:
        try:
            composed = m.out(p, slope, icpt)
        except model.OutOfRange as err:
            print(f"model at {p} dBm: {err}", flush=True)
            continue
        bench.figure(f"model_m{-p}_v", composed)
        if read[p] is not None and read[p] > 0 and composed > 0:
            diffs[p] = 20 * math.log10(composed / read[p])
            bench.figure(f"agree_m{-p}_db", diffs[p])
    if len(diffs) == len(LEVELS):
        bench.figure("agree_db", max(abs(d) for d in diffs.values()))
    else:
        missing = [p for p in LEVELS if p not in diffs]
        print(f"agreement: no value, no pair of readings at {missing} dBm", flush=True)


def model_codes(m):
    """The routine on the model of this part, printed beside the transistors' codes."""
    try:
        result = bench.model_trim(m, "cw")
    except trim.TrimError as err:
        print(f"model's trim refused: {err.reason} ({err.detail})", flush=True)
        return
    bench.print_trim(result, "model_")


def main():
    header, netlist, workdir = bench._env()
    pool = cf.ThreadPoolExecutor(1)
    building = pool.submit(model.Model, header, netlist, workdir, bench.vdd())
    result, read, refusal = bench.trim_and_read("cw", LEVELS)
    bench.print_trim(result)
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
    model_codes(m)
    agreement(m, read, result.slope, result.icpt)
    try:
        bench.figure("icpt_untrimmed_db", result.icpt_untrimmed_db)
    except ValueError as err:
        print(f"untrimmed intercept: {err}", flush=True)
    if refusal is not None:
        bench.refused(refusal)
        return 0
    bench.figure("icpt_trimmed_db", result.icpt_trimmed_db)
    return 0


if __name__ == "__main__":
    bench.command(main)
