"""Transient readings of the whole detector, for the command benches (cw, flat, step, two_tone)
and the main job (the CW sweep), and the codes that the production routine computes for them.

A reading follows the specification (Conditions of every bench, Reading): an ideal source with
50 ohm drives the tap node, which 50 ohm terminates; 20 uA into ibias; out into 2 pF; codes at
vdd or 0 V. The transient starts with the RF on from the operating point without RF and lasts
T_READ; the reading is the mean of v(out) over its last T_MEAN, and it counts only when the mean
over an equal window that ends SETTLE_GAP earlier is within SETTLED_DB of it.

Under signoff, a command bench gets the corner's models in $SIGNOFF_HEADER, the leaf cells in
$SIGNOFF_NETLIST, a run folder in $SIGNOFF_DIR and ngspice's start-up file through
SPICE_USERINIT_DIR; the top cell comes from cells/botrmsprobe.spice. Each reading runs in a
folder of its own, and the readings of one round run side by side.
"""
import concurrent.futures as cf
import math
import os
import pathlib
import sys

from botrms import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "botrmsprobe.spice"

T_READ = 1.0e-6      # s: one CW reading from rest; the averaging's 120 ns (ss_hot) needs 6 tau + root
T_MEAN = 0.1e-6      # s: 240 cycles at 2.4 GHz, 100 at 1 GHz
SETTLE_GAP = 0.2e-6  # s: the earlier window ends this much before the reading's
SETTLED_DB = 0.01    # dB: the two windows' largest difference for a settled reading
T_STEP = 25e-12      # s: trapezoidal, 17 points a 2.4 GHz cycle: the ms mean ~0.9 % low at 2.4 GHz
                     # (quadratic from 0.6 % at 20 ps, 3.1 % at 40 ps; <0.05 % at 1 GHz)
C_LOAD = 2e-12       # F: the ADC's sample capacitor on out
R_LINE = 50.0
SLOPE_BITS, ICPT_BITS = 7, 10


class BenchError(RuntimeError):
    """A simulation failed or its measure gave no number."""


class Unsettled(Exception):
    """A reading whose two windows differ by more than SETTLED_DB: it gives no value."""


def vrms(p_dbm):
    return math.sqrt(10 ** (p_dbm / 10) * 1e-3 * R_LINE)


def _env():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set: run the bench "
                         "through signoff (signoff sim signoff/botrmsprobe.toml BENCH --corner tt)")
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(workdir)


def _bits(code, n, name):
    if not (isinstance(code, int) and 0 <= code < 2 ** n):
        raise BenchError(f"{name} code {code!r} is outside 0..{2 ** n - 1}")
    return [(code >> k) & 1 for k in reversed(range(n))]


def code_sources(slope, icpt):
    lines = []
    for k, bit in zip(range(SLOPE_BITS - 1, -1, -1), _bits(slope, SLOPE_BITS, "slope")):
        lines.append(f"Vsl{k} sl{k} 0 {'{vdd}' if bit else 0}")
    for k, bit in zip(range(ICPT_BITS - 1, -1, -1), _bits(icpt, ICPT_BITS, "intercept")):
        lines.append(f"Vic{k} ic{k} 0 {'{vdd}' if bit else 0}")
    return "\n".join(lines)


def line_source(tones):
    """Open-circuit source for the line: tones = [(p_dbm_on_the_line, f_hz), ...].

    The source's open-circuit amplitude is twice the line's, 50 ohm into 50 ohm."""
    parts = []
    for i, (p, f) in enumerate(tones):
        parts.append(f"Vs{i} src{i} src{i + 1} dc 0 sin(0 {2 * math.sqrt(2) * vrms(p):.9g} {f:.9g})")
    parts.append(f"Vsend src{len(tones)} 0 dc 0")
    return "\n".join(parts)


def deck(title, slope, icpt, source, tstop, measures, saves="v(out)", step=T_STEP, print_step=None):
    header, netlist, _ = _env()
    return f"""{title}
.include {header}
.include {netlist}
.include {TOP}
.option method=trap
Vdd vdd 0 {{vdd}}
Ibias vdd ibias dc 20u
{code_sources(slope, icpt)}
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


def read_cw(p_dbm, slope, icpt, f=2.4e9, tstop=T_READ, t_mean=T_MEAN, tag=""):
    """Mean out (V) of one settled CW transient at p_dbm on the line."""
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


def corner():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def trim_from_cw(bench_name, rounds=2):
    """The production routine on this bench's own CW transients at its corner (no shared results).

    rounds=2 returns the TrimResult unverified: the caller reads -20 and -10 dBm at the final codes
    among its own readings and passes them to trim.verify. rounds=1 gives round 1's codes. Prints
    the codes and the fits as figures.

    The third round stays off here. It reads -20 dBm at codes that put it near the root's floor,
    where a 1.0 us reading from rest does not settle (tt: -0.26 dB between its windows, signoff
    run of 2026-12-23 with the model), and an unsettled reading stops the whole trim."""
    from botrms import law, trim
    result = trim.trim(None, part=f"{bench_name}@{corner()}", verify=False, rounds=rounds,
                       b_aim_u=law.B_AIM_U, ceiling_v=law.ceiling(vdd()),
                       read_many=lambda reqs: parallel(lambda r: read_cw(*r, tag="trim_"), reqs))
    figure("slope_code", result.slope)
    figure("icpt_code", result.icpt)
    for r in result.rounds:
        figure(f"{r.name}_s", r.s)
        figure(f"{r.name}_b_u", r.b_u)
    figure("icpt_sens_u_per_code", result.sens_meas / law.U_LINE)
    figure("icpt_sens_est_u_per_code", result.sens_est / law.U_LINE)
    figure("k_ic_meas", result.k_ic_meas)
    return result


def trim_from_model(bench_name):
    """The production routine on the model's composed readings at this corner: two rounds and the
    third where round 2 asks for it, the codes not verified (the bench's own readings are at other
    levels or frequencies). Returns the TrimResult and prints the codes. The model's OutOfRange is
    turned into a TrimError."""
    from botrms import law, model, trim
    header, netlist, workdir = _env()
    try:
        m = model.Model(header, netlist, workdir, vdd())
    except model.ModelError as err:
        raise BenchError(str(err)) from None
    try:
            result = trim.trim(m.out, part=f"{bench_name}@{corner()} (model)", verify=False,
                           third_round=True, b_aim_u=law.B_AIM_U, ceiling_v=law.ceiling(vdd()))
    except model.OutOfRange as err:
        raise trim.TrimError(f"{bench_name}@{corner()} (model)", "the model can't compose a reading",
                             str(err)) from None
    except model.ModelError as err:
        raise BenchError(str(err)) from None
    print("codes: the production routine on the model's composed readings, not verified",
          flush=True)
    figure("slope_code", result.slope)
    figure("icpt_code", result.icpt)
    return result


def command(main, errors=()):
    """Entry of a command bench: exit with main()'s code, or print the failure and exit 1 when a
    simulation fails (BenchError, or one of `errors`)."""
    try:
        sys.exit(main())
    except (BenchError, *errors) as err:
        print(f"simulation failed: {err}", flush=True)
        sys.exit(1)


def refused(err):
    """A part the routine refused: one line that does not start with 'Error'."""
    print(f"trim refused: {err.reason} ({err.detail})", flush=True)


def unsettled(err):
    """A reading that did not settle: its figures give no value."""
    print(f"reading unsettled, no value: {err}", flush=True)
