import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

import stability  # noqa: E402
from botrms import bench, law, measure  # noqa: E402
from botrms.stimulus import code_pins  # noqa: E402

# CLAMP LOOP
# The break is at the gate of the clamp's output device; its drain current at the operating point
# tells how deep the clamp holds.
CLAMP = ("clamp", "botrms_sqrt", "XMce", "xsqrt")
CLAMP_IDS = "@n.xsqrt.xmce.nsg13_lv_pmos[ids]"
SCAN_CODES = 16            # intercept codes each side of the trimmed one, in the operating points
EDGE = (0.05, 0.95)        # clamp current, as a share of the deepest scanned, where it lets go

# STILLNESS
KICK_A, KICK_AT, KICK_S = 1e-9, 0.5e-6, 50e-9
T_STILL, T_WINDOW = 20e-6, 10e-6
T_MAX_STEP, T_PRINT = 10e-9, 5e-9


def clamp_currents(points):
    """Drain current (A) of the clamp's output device at each (slope, intercept), no input."""
    netlist = bench._env()[1]
    vdd = bench.vdd()
    first = points[0]
    lines = []
    for slope, icpt in points:
        lines += [f"alter @v{pin}[dc] = {vdd if bit else 0}" for pin, bit in code_pins(slope, icpt)]
        lines.append("op")
        lines.append(f"echo \"RESULT i_{slope}_{icpt} $&{CLAMP_IDS}\"")
    values = bench.run(stability.deck("rest clamp current per code", netlist, "", first[0], first[1],
                                      "\n".join(lines), "v(out)"), "rest_scan")
    found = {}
    for slope, icpt in points:
        key = f"i_{slope}_{icpt}"
        if key not in values:
            raise bench.BenchError(f"rest_scan: no clamp current at slope {slope}, intercept {icpt}")
        found[(slope, icpt)] = abs(values[key])
    return found


def loop_points(slope, icpt):
    """(label, slope, intercept) of every clamp-loop reading: the trimmed codes, the intercept
    codes where the clamp lets go, the intercept's ends and the slope's ends at intercept 0."""
    scan = [(slope, c) for c in range(max(0, icpt - SCAN_CODES), min(1023, icpt + SCAN_CODES) + 1)]
    current = clamp_currents(scan)
    points = [("trimmed codes", slope, icpt), ("intercept 0", slope, 0), ("intercept 512", slope, law.ICPT_MID),
              ("slope 0, intercept 0", 0, 0), ("slope 127, intercept 0", 127, 0)]
    try:
        edge = measure.letting_go(current, *EDGE)
    except measure.NoValue as err:
        print(f"clamp scan at slope {slope}, intercept {scan[0][1]} to {scan[-1][1]}: {err}", flush=True)
        return points
    deepest = max(current.values())
    for s, c in edge:
        if c != icpt:
            points.append((f"intercept {c} (clamp at {current[(s, c)] / deepest:.0%})", s, c))
    return points


def clamp_reading(item):
    """(label, margins, or None where the loop gain stays under 0 dB, or NoValue; out)."""
    label, slope, icpt = item
    f, t, values = stability.loop_gain(CLAMP[0], *CLAMP, "", slope, icpt, f"s{slope}_i{icpt}")
    if measure.peak_gain_db(t) < 0:
        return label, None, values.get("out")
    try:
        return label, measure.margins(f, t), values.get("out")
    except measure.NoValue as err:
        return label, err, values.get("out")


def judge_clamp(readings):
    pms, gms = [], []
    for label, res, out in readings:
        where = label if out is None else f"{label} (out {out * 1e3:.1f} mV)"
        if res is None:
            print(f"clamp at {where}: loop gain under 0 dB at every frequency, let go", flush=True)
            continue
        if isinstance(res, measure.NoValue):
            print(f"clamp at {where}: no value, {res}", flush=True)
            return
        print(f"clamp at {where}: pm {res['pm_deg']:.1f} deg, gm {res['gm_db']:.1f} dB, "
              f"dc {res['dc_db']:.1f} dB, f0 {res['f0_hz']:.3g} Hz", flush=True)
        pms.append(res["pm_deg"])
        gms.append(res["gm_db"])
    if not pms:
        print("clamp: no point holds, no value", flush=True)
        return
    bench.figure("pm_clamp_deg", min(pms))
    bench.figure("gm_clamp_db", min(gms))


def stillness(slope, icpt):
    """out from the operating point with no input and a small kick into the root's input:
    (peak-to-peak, mean) over the last T_WINDOW."""
    kick = f"Ikick 0 x1.ims pulse(0 {KICK_A:.3g} {KICK_AT:.3g} 1n 1n {KICK_S:.3g})"
    name = f"rest_still_sl{slope}_ic{icpt}"
    text = bench.deck("rest no input, kick into ims", slope, icpt, bench.line_source([]) + "\n" + kick,
                      T_STILL, "wrdata out.txt v(out)\necho \"RESULT done 1\"", step=T_MAX_STEP,
                      print_step=T_PRINT)
    values = bench.run(text, name)
    data = bench._env()[2] / name / "out.txt"
    if "done" not in values or not data.exists():
        raise bench.BenchError(f"{name}: the waveform of out was not written")
    t, v = np.loadtxt(data, usecols=(0, 1), unpack=True)
    late = t >= T_STILL - T_WINDOW
    return measure.peak_to_peak(t, v, T_STILL - T_WINDOW, T_STILL), float(v[late].mean())


def main():
    result = bench.trim_from_model("rest")
    points = loop_points(result.slope, result.icpt)
    jobs = [("loop", p) for p in points] + [("still", None)]

    def one(job):
        kind, item = job
        return clamp_reading(item) if kind == "loop" else stillness(result.slope, result.icpt)

    done = bench.parallel(one, jobs, jobs=8)
    judge_clamp(done[:-1])
    pp, mean = done[-1]
    print(f"no input: out {mean * 1e3:.2f} mV, {pp * 1e3:.3g} mV peak-to-peak from "
          f"{(T_STILL - T_WINDOW) * 1e6:g} to {T_STILL * 1e6:g} us after a {KICK_A * 1e9:g} nA, "
          f"{KICK_S * 1e9:g} ns kick", flush=True)
    bench.figure("out_rest_v", mean)
    bench.figure("pp_mv", pp * 1e3)
    return 0


if __name__ == "__main__":
    bench.command(main)
