import concurrent.futures as cf
import math
import os
import pathlib
import sys

from botrms import spice
from botrms.stimulus import ICPT_BITS, R_LINE, SLOPE_BITS, CodeError, code_sources, line_source, vrms

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "botrmsprobe.spice"

# READING LENGTH
# T of a CW reading from rest, per corner and level: the measured settling (make settling, the
# earliest length from which every longer reading on a 2.2 us waveform is settled, at the model's
# codes, 2026-12-24) plus 0.3 us, rounded up to 0.05 us. A level between two entries takes the
# longer of the two. -30 dBm is read only outside CI, at the longest T allowed.
T_READ_US = {
    "tt":      {-30: 2.5, -25: 1.40, -20: 1.10, -15: 1.20, -10: 1.30, -5: 1.45},
    "ss_cold": {-30: 2.5, -25: 1.40, -20: 1.45, -15: 1.55, -10: 1.65, -5: 1.80},
    "ss_hot":  {-30: 2.5, -25: 1.70, -20: 1.25, -15: 1.35, -10: 1.50, -5: 1.65},
    "ff_cold": {-30: 2.5, -25: 1.35, -20: 1.05, -15: 1.05, -10: 1.20, -5: 1.30},
    "ff_hot":  {-30: 2.5, -25: 1.50, -20: 1.25, -15: 1.30, -10: 1.30, -5: 1.10},
}
# Round 1 reads -20 dBm over a pre-offset of about 24 u, an ms signal near that of -10 dBm, so
# the trim's readings take the longest T from -20 to -10 dBm.
TRIM_LEVELS_SPAN = (-20, -10)
T_READ_MAX = 2.5e-6
T_MEAN = 0.1e-6      # s: 240 cycles at 2.4 GHz, 100 at 1 GHz
SETTLE_GAP = 0.2e-6  # s: the earlier window ends this much before the reading's
SETTLED_DB = 0.01    # dB: the two windows' largest difference for a settled reading
T_STEP = 25e-12      # s: trapezoidal, 17 points a 2.4 GHz cycle: the ms mean ~0.9 % low at 2.4 GHz
                     # (quadratic from 0.6 % at 20 ps, 3.1 % at 40 ps; <0.05 % at 1 GHz)
C_LOAD = 2e-12       # F: the ADC's sample capacitor on out


class BenchError(RuntimeError):
    """A simulation failed or its measure gave no number."""


class Unsettled(Exception):
    """A reading whose two windows differ by more than SETTLED_DB: it gives no value."""


def _env():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set: run the bench "
                         "through signoff (signoff sim signoff/botrmsprobe.toml BENCH --corner tt)")
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(workdir)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def temp():
    return float(os.environ["SIGNOFF_TEMP"])


def read_time(p_dbm, corner_name=None):
    """T (s) of a CW reading at p_dbm at the corner."""
    name = corner_name or corner()
    table = T_READ_US.get(name)
    if table is None:
        raise BenchError(f"no reading length for corner {name!r}")
    below = [p for p in table if p <= p_dbm]
    above = [p for p in table if p >= p_dbm]
    if not below:
        raise BenchError(f"no reading length at {p_dbm} dBm (the table starts at {min(table)} dBm)")
    t = max(table[max(below)], table[min(above)] if above else 0.0) * 1e-6
    if t > T_READ_MAX + 1e-12:
        raise BenchError(f"reading length {t * 1e6:g} us at {p_dbm} dBm is over {T_READ_MAX * 1e6:g} us")
    return t


def trim_read_time():
    """T (s) of the trim's readings: the longest from -20 to -10 dBm at this corner."""
    lo, hi = TRIM_LEVELS_SPAN
    return max(read_time(p) for p in range(lo, hi + 1, 5))


def deck(title, slope, icpt, source, tstop, measures, saves="v(out)", step=T_STEP, print_step=None):
    header, netlist, _ = _env()
    try:
        codes = code_sources(slope, icpt)
    except CodeError as err:
        raise BenchError(str(err)) from None
    return f"""{title}
.include {header}
.include {netlist}
.include {TOP}
.option method=trap
Vdd vdd 0 {{vdd}}
Ibias vdd ibias dc 20u
{codes}
{source}
Rsrc src0 tap {R_LINE}
Rterm tap 0 {R_LINE}
Cload out 0 {C_LOAD}
X1 tap out ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 vdd 0 botrmsprobe
.save {saves}
.tran {(print_step or step):.4g} {tstop:.6g} 0 {step:.4g}
.control
run
{measures}
.endc
.end
"""


def run(text, name):
    """Run one deck in its own folder under $SIGNOFF_DIR; return {name: value} of its RESULT lines."""
    folder = _env()[2] / name
    try:
        log = spice.run(text, folder, name="run", own_init=False)
        return spice.results(log, folder)
    except spice.SimError as err:
        raise BenchError(str(err)) from None


def window_means(tstop, t_mean=T_MEAN):
    """Measures of the mean of out over the last t_mean and over the window SETTLE_GAP earlier."""
    late, early = tstop - t_mean, tstop - t_mean - SETTLE_GAP
    return (f"meas tran vout avg v(out) from={late:.6g} to={tstop:.6g}\n"
            f"meas tran vearly avg v(out) from={early:.6g} to={early + t_mean:.6g}\n"
            "echo \"RESULT vout $&vout\"\n"
            "echo \"RESULT vearly $&vearly\"")


def settled(values, name):
    """The reading's mean, or Unsettled when its windows differ by more than SETTLED_DB."""
    v, early = values.get("vout"), values.get("vearly")
    if v is None or early is None:
        raise BenchError(f"{name}: no mean of out was measured")
    if v <= 0 or early <= 0:
        return v                    # the routine refuses a reading that is not positive
    drift = 20 * math.log10(v / early)
    if abs(drift) > SETTLED_DB:
        raise Unsettled(f"{name}: {drift:+.4f} dB between its windows, {v:.5g} V")
    return v


def read_cw(p_dbm, slope, icpt, f=2.4e9, tstop=None, t_mean=T_MEAN, tag=""):
    """Mean out (V) of one settled CW transient at p_dbm on the line."""
    tstop = tstop or read_time(p_dbm)
    text = deck(f"cw reading {p_dbm} dBm {f / 1e9:g} GHz sl {slope} ic {icpt}", slope, icpt,
                line_source([(p_dbm, f)]), tstop, window_means(tstop, t_mean))
    name = f"{tag}cw_{p_dbm:+.1f}dBm_{f / 1e9:g}GHz_sl{slope}_ic{icpt}"
    return settled(run(text, name), name)


def read_settled(p_dbm, slope, icpt, tag=""):
    """read_cw, or None (printed) where the reading did not settle: its figures give no value."""
    try:
        return read_cw(p_dbm, slope, icpt, tag=tag)
    except Unsettled as err:
        unsettled(err)
        return None


def parallel(function, items, jobs=None):
    """function(item) for each item, side by side (jobs at a time, all by default), in order."""
    items = list(items)
    jobs = min(len(items), jobs or len(items)) or 1
    with cf.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(function, items))


def figure(name, value):
    """The one form of line that signoff reads: name = number."""
    print(f"{name} = {value:.6g}", flush=True)


def print_trim(result, prefix=""):
    figure(f"{prefix}slope_code", result.slope)
    figure(f"{prefix}icpt_code", result.icpt)


def trim_from_cw(bench_name):
    """The production routine's first two rounds on this bench's own CW transients (no shared
    results); the caller reads the levels at the codes and closes the trim with trim.follow."""
    from botrms import law, trim
    t_trim = trim_read_time()
    print(f"trim readings {t_trim * 1e6:g} us; levels " +
          ", ".join(f"{p} dBm {read_time(p) * 1e6:g} us" for p in sorted(T_READ_US[corner()])), flush=True)
    result = trim.trim(None, part=f"{bench_name}@{corner()}", verify=False,
                       b_aim_u=law.b_aim_u(temp()), ceiling_v=law.ceiling(vdd()),
                       read_many=lambda reqs: parallel(lambda r: read_cw(*r, tstop=t_trim, tag="trim_"), reqs))
    print_trim(result, "r2_")
    for r in result.rounds:
        figure(f"{r.name}_s", r.s)
        figure(f"{r.name}_b_u", r.b_u)
    figure("icpt_sens_u_per_code", result.sens_meas / law.U_LINE)
    figure("icpt_sens_est_u_per_code", result.sens_est / law.U_LINE)
    figure("k_ic_meas", result.k_ic_meas)
    return result


def read_levels(levels, result, tag, jobs=None):
    """{p_dbm: volts or None} at the result's codes, side by side."""
    volts = parallel(lambda p: read_settled(p, result.slope, result.icpt, tag=tag), levels, jobs=jobs)
    return dict(zip(levels, volts))


def trim_and_read(bench_name, levels, jobs=None):
    """Two rounds on this bench's own readings, then every level at the codes; where verification
    on the -20 and -10 dBm readings among them asks for a third round, its codes and the levels
    again. Returns the result, the readings at the final codes and the refusal (TrimError or None)."""
    from botrms import law, trim
    ceiling = law.ceiling(vdd())
    result = trim_from_cw(bench_name)
    read = read_levels(levels, result, "final_", jobs)
    try:
        trim.follow(result, read.get(-20), read.get(-10), ceiling)
        if not result.verified:
            print("round 3: the readings at round 2's codes asked for it", flush=True)
            print_trim(result, "r3_")
            read = read_levels(levels, result, "r3_final_", jobs)
            trim.verify(result, read.get(-20), read.get(-10), ceiling)
    except trim.TrimError as err:
        return result, read, err
    return result, read, None


def model_trim(m, bench_name):
    """The production routine on the model m's composed readings, verified on them, a third round
    where verification asks for it. A part refused at verification keeps its codes (the bench's
    own readings are at other levels or frequencies), and the refusal is printed."""
    from botrms import law, model, trim
    part = f"{bench_name}@{corner()} (model)"
    try:
        return trim.trim(m.out, part=part, b_aim_u=law.b_aim_u(temp()), ceiling_v=law.ceiling(vdd()))
    except trim.TrimError as err:
        if err.result is None or not any(r.step == "verify" for r in err.result.readings):
            raise
        print(f"model's codes not verified: {err.reason} ({err.detail})", flush=True)
        return err.result
    except model.OutOfRange as err:
        raise trim.TrimError(part, "the model can't compose a reading", str(err)) from None
    except model.ModelError as err:
        raise BenchError(str(err)) from None


def trim_from_model(bench_name):
    """Codes for flat, step and two_tone: the production routine on this corner's model."""
    from botrms import model
    header, netlist, workdir = _env()
    try:
        m = model.Model(header, netlist, workdir, vdd())
    except model.ModelError as err:
        raise BenchError(str(err)) from None
    result = model_trim(m, bench_name)
    print("codes: the production routine on the model's composed readings", flush=True)
    print_trim(result)
    return result


def compare(bench_name, read, labels):
    """Two readings at the model's codes side by side: out_<label>_v of each and
    delta_db = 20 log10(first / second)."""
    result = trim_from_model(bench_name)
    values = parallel(lambda label: read(label, result.slope, result.icpt), labels)
    for label, v in zip(labels, values):
        figure(f"out_{label}_v", v)
    figure("delta_db", 20 * math.log10(values[0] / values[1]))
    return 0


def command(main, errors=(), no_value_exit=0):
    """Entry of a command bench. A part the routine refuses or a reading that did not settle is
    printed and gives no value (exit no_value_exit); a failed simulation exits 1."""
    from botrms import trim
    try:
        sys.exit(main())
    except trim.TrimError as err:
        refused(err)
        sys.exit(no_value_exit)
    except Unsettled as err:
        unsettled(err)
        sys.exit(no_value_exit)
    except (BenchError, *errors) as err:
        print(f"simulation failed: {err}", flush=True)
        sys.exit(1)


def refused(err):
    """A part the routine refused: one line that does not start with 'Error'."""
    print(f"trim refused: {err.reason} ({err.detail})", flush=True)


def unsettled(err):
    """A reading that did not settle: its figures give no value."""
    print(f"reading unsettled, no value: {err}", flush=True)
