"""Transient readings of the whole detector, for the command benches (cw, flat, step, two_tone)
and the main job (the CW sweep).

A reading follows the Specification, section Conditions of every bench: an ideal source with
50 ohm drives the tap node, which 50 ohm terminates; 20 uA into ibias; out into 2 pF; codes at
vdd or 0 V; the mean of v(out) over the last 0.5 us of a transient that starts with the RF on
at its level and lasts T_READ (at least 6 averaging time constants, at most 3 us).

Under signoff, a command bench gets the corner's models in $SIGNOFF_HEADER, the leaf cells in
$SIGNOFF_NETLIST, a run folder in $SIGNOFF_DIR and ngspice's start-up file (OSDI, one thread)
through SPICE_USERINIT_DIR; the top cell comes from cells/botrmsprobe.spice. Each reading runs
in a folder of its own; BOTRMS_JOBS readings run at once (1 under signoff, which already runs
benches and corners side by side on every core).
"""
import concurrent.futures as cf
import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "botrmsprobe.spice"

T_READ = 1.5e-6      # s: one CW reading; 7.5 tau of the 200 ns averaging (the OTA's RC)
T_MEAN = 0.5e-6      # s: the reading is the mean over the last T_MEAN
T_STEP = 25e-12      # s: trapezoidal, 17 points a 2.4 GHz cycle: the ms mean ~0.9 % low at 2.4 GHz
                     # (quadratic from 0.6 % at 20 ps, 3.1 % at 40 ps; <0.05 % at 1 GHz), 20 % cheaper
C_LOAD = 2e-12       # F: the ADC's sample capacitor on out
R_LINE = 50.0
SLOPE_BITS, ICPT_BITS = 7, 10


class BenchError(RuntimeError):
    """A simulation failed or its measure gave no number."""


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


_NUM = re.compile(r"^RESULT (\w+) (\S+)$")


def run(text, name):
    """Run one deck in its own folder under $SIGNOFF_DIR; return {name: value} of its RESULT lines."""
    _, _, workdir = _env()
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    errors = [l.strip() for l in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", l, re.I) or "Timestep too small" in l
              or "simulation(s) aborted" in l]
    if proc.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder} (exit {proc.returncode}): {errors[:2]}")
    values = {}
    for line in log.splitlines():
        m = _NUM.match(line.strip())
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{folder}: measure {m.group(1)} gave {m.group(2)!r}, not a number")
    return values


def _mean_out(tstop, t_mean=T_MEAN, name="vout"):
    return (f"meas tran {name} avg v(out) from={tstop - t_mean:.6g} to={tstop:.6g}\n"
            f"echo \"RESULT {name} $&{name}\"")


def read_cw(p_dbm, slope, icpt, f=2.4e9, tstop=T_READ, tag=""):
    """Mean out (V) of one CW transient at p_dbm on the line."""
    text = deck(f"cw reading {p_dbm} dBm {f / 1e9:g} GHz sl {slope} ic {icpt}", slope, icpt,
                line_source([(p_dbm, f)]), tstop, _mean_out(tstop))
    name = f"{tag}cw_{p_dbm:+.1f}dBm_{f / 1e9:g}GHz_sl{slope}_ic{icpt}"
    v = run(text, name).get("vout")
    if v is None:
        raise BenchError(f"{name}: no mean of out was measured")
    return v


def jobs():
    return max(1, int(os.environ.get("BOTRMS_JOBS", "1")))


def parallel(function, items):
    """function(item) for each item, BOTRMS_JOBS at a time, results in order."""
    items = list(items)
    if jobs() == 1:
        return [function(i) for i in items]
    with cf.ThreadPoolExecutor(jobs()) as pool:
        return list(pool.map(function, items))


def figure(name, value):
    """The one form of line that signoff reads: name = number."""
    print(f"{name} = {value:.6g}", flush=True)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def trim_from_cw(bench_name):
    """The production routine on this bench's own CW transients at its corner (no shared results).

    Returns the TrimResult, unverified: the caller reads -20 and -10 dBm at the final codes among
    its own readings and passes them to trim.verify. Prints the codes and the fits as figures."""
    from botrms import trim
    part = f"{bench_name}@{corner()}"
    result = trim.trim(lambda p, n, ic: read_cw(p, n, ic, tag="trim_"), part=part, verify=False,
                       b_aim_u=_b_aim_u())
    figure("slope_code", result.slope)
    figure("icpt_code", result.icpt)
    for r in result.rounds:
        figure(f"{r.name}_s", r.s)
        figure(f"{r.name}_b_u", r.b_u)
    figure("icpt_sens_u_per_code", result.sens_meas / _u_line())
    return result


def _b_aim_u():
    from botrms import law
    return law.B_AIM_U


def _u_line():
    from botrms import law
    return law.U_LINE


def refused(err):
    """A part the routine refused: one line that does not start with 'Error', and its partial fits."""
    print(f"trim refused: {err.reason} ({err.detail})", flush=True)
