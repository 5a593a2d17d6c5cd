import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from botrms import bench, law, measure  # noqa: E402

# BREAK POINTS: loop -> [(label, cell, device, instance path of the cell at the deck's top)]
BREAKS = {
    "cmfb": [("cm", "botrms_drv", "XMc1", "xcore.xdrv")],
    "fvf": [("sqr_p", "botrms_sqr", "XMfp", "xcore.xsqr"),
            ("sqr_n", "botrms_sqr", "XMfn", "xcore.xsqr"),
            ("root", "botrms_sqrt", "XMt", "xsqrt")],
    "vi": [("vi", "botrms_ota", "XMo", "xota")],
    "root": [("root", "botrms_sqrt", "XMg", "xsqrt")],
}
VI_POINTS_MV = (-50, 0, 100, 250, 400, 500)          # v_ms over the V-to-I's range
ROOT_POINTS_NA = (50, 200, 1000, 5000, 12500, 25000)  # i_sig = v_ms / R_VI, 20 kohm
R_VI = 20e3
ROOT_CODES = (0, 127)
MIN_DC_DB = 20.0
INJ_PROBE_A, INJ_STEP_A = 1e-6, 0.25e-6
F_START, F_STOP, PER_DECADE = 1.0, 2e10, 20


def top_instances():
    """The instance lines of cells/botrmsprobe.spice with its pins as the deck's nets (vss = 0)."""
    text = bench.TOP.read_text()
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.lower().startswith(".subckt botrmsprobe"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(re.sub(r"\bvss\b", "0", line))
    if not lines:
        raise bench.BenchError(f"no instances of botrmsprobe in {bench.TOP}")
    return "\n".join(lines)


def broken_netlist(netlist, cell, device):
    """The leaf netlist with one gate lead of `device` in `cell` split: returns (text, gate net)."""
    out, inside, net = [], False, None
    for line in netlist.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == cell.lower()
        elif low.startswith(".ends"):
            if inside and net is None:
                raise bench.BenchError(f"no device {device} in {cell}")
            if inside:
                out += [f"Vbrk brkgate {net} dc 0 ac {{acv}}", f"Ibrk 0 {net} dc 0 ac {{aci}}"]
            inside = False
        elif inside and low.split()[:1] == [device.lower()]:
            tokens = line.split()
            net, tokens[2] = tokens[2], "brkgate"
            line = " ".join(tokens)
        out.append(line)
    if net is None:
        raise bench.BenchError(f"no cell {cell} with device {device} in the netlist")
    return "\n".join(out), net


def deck(title, netlist_path, stimulus, slope, icpt, analysis, saves, params="acv=0 aci=0"):
    header = bench._env()[0]
    return f"""{title}
.include {header}
.include {netlist_path}
.param {params}
Vdd vdd 0 {{vdd}}
Ibias vdd ibias dc 20u
{bench.code_sources(slope, icpt)}
Rline tap 0 25
Cload out 0 {bench.C_LOAD}
{top_instances()}
{stimulus}
.control
{analysis}
wrdata data.txt {saves}
echo "RESULT done 1"
.endc
.end
"""


def injection_for(targets_v, slope, icpt, tag):
    """DC currents between msn and msp that set v(msp) - v(msn) to each target. The sweep runs
    from 0 outward and stops 25 % past the targets: beyond the range the root leaves regulation
    and the DC sweep can stop converging."""
    netlist = bench._env()[1]
    folder = bench._env()[2]
    probe = f"stab_vms_{tag}_slope"
    values = bench.run(deck(f"stability v_ms per injected current {tag}", netlist,
                            f"Iinj msn msp dc {INJ_PROBE_A:.6g}", slope, icpt,
                            "op\nlet vp = v(msp) - v(msn)\necho \"RESULT vp $&vp\"", "v(msp)"), probe)
    if "vp" not in values:
        raise bench.BenchError(f"{probe}: no v_ms was measured")
    ohms = values["vp"] / INJ_PROBE_A
    if ohms <= 0:
        raise bench.BenchError(f"{probe}: v_ms {values['vp']:.4g} V does not follow the injected current")
    hi = 1.25 * max(targets_v) / ohms + INJ_STEP_A
    lo = min(-INJ_STEP_A, 1.25 * min(targets_v) / ohms - INJ_STEP_A)
    name = f"stab_vms_{tag}"
    sweep = (f"dc Iinj 0 {lo:.6g} {-INJ_STEP_A:.6g}\nwrdata lo.txt v(msp)-v(msn) v(out)\n"
             f"dc Iinj 0 {hi:.6g} {INJ_STEP_A:.6g}")
    bench.run(deck(f"stability v_ms sweep {tag}", netlist, "Iinj msn msp dc 0", slope, icpt,
                   sweep, "v(msp)-v(msn) v(out)"), name)
    parts = [np.loadtxt(folder / name / f, usecols=(0, 1, 3)) for f in ("lo.txt", "data.txt")]
    data = np.vstack([parts[0][::-1], parts[1][1:]])
    current, vms, vout = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(vms) <= 0):
        raise bench.BenchError(f"{name}: v_ms does not rise with the injected current")
    out = []
    for v in targets_v:
        if not vms[0] <= v <= vms[-1]:
            raise bench.BenchError(f"{name}: v_ms {v} V outside the sweep's {vms[0]:.3f}..{vms[-1]:.3f} V")
        out.append((float(np.interp(v, vms, current)), float(np.interp(v, vms, vout))))
    return out


def loop_gain(loop, label, cell, device, path, stimulus, slope, icpt, tag):
    """Loop gain T(f) at one break and operating point: (f, T, the operating point's values)."""
    folder = bench._env()[2]
    netlist = bench._env()[1].read_text()
    text, net = broken_netlist(netlist, cell, device)
    brk = folder / f"netlist_{loop}_{label}_{tag}.spice"
    brk.write_text(text)
    drive, gate, vsrc = f"v({path}.{net})", f"v({path}.brkgate)", f"i(v.{path}.vbrk)"
    runs = {}
    for kind, params in (("v", "acv=1 aci=0"), ("i", "acv=0 aci=1")):
        name = f"stab_{loop}_{label}_{tag}_{kind}"
        body = deck(f"stability {loop} {label} {tag} {kind}", brk, stimulus, slope, icpt,
                    f"op\nlet vms_op = v(msp) - v(msn)\nlet out_op = v(out)\n"
                    f"echo \"RESULT vms $&vms_op\"\necho \"RESULT out $&out_op\"\n"
                    f"ac dec {PER_DECADE} {F_START} {F_STOP}",
                    f"{drive} {gate}" if kind == "v" else vsrc, params)
        values = bench.run(body, name)
        data = np.loadtxt(folder / name / "data.txt")
        runs[kind] = (values, data)
    (values, dv), (_, di) = runs["v"], runs["i"]
    f = dv[:, 0]
    tv = -(dv[:, 1] + 1j * dv[:, 2]) / (dv[:, 4] + 1j * dv[:, 5])
    iv = di[:, 1] + 1j * di[:, 2]
    ti = -(1 + iv) / iv
    return f, measure.loop_gain(tv, ti), values


def point(loop, label, cell, device, path, stimulus, slope, icpt, tag):
    """Margins of the loop gain at one break and operating point, v_ms and out."""
    f, t, values = loop_gain(loop, label, cell, device, path, stimulus, slope, icpt, tag)
    return measure.margins(f, t), values.get("vms"), values.get("out")


def judge(loop, results):
    """Least margins over a loop's points; a point without a value voids the loop's figure."""
    pms, gms, dcs = [], [], []
    for where, res in results:
        if isinstance(res, measure.NoValue):
            print(f"{loop} at {where}: no value, {res}", flush=True)
            return
        print(f"{loop} at {where}: pm {res['pm_deg']:.1f} deg, gm {res['gm_db']:.1f} dB, "
              f"dc {res['dc_db']:.1f} dB, f0 {res['f0_hz']:.3g} Hz", flush=True)
        if res["dc_db"] < MIN_DC_DB:
            print(f"{loop} at {where}: no value, DC loop gain {res['dc_db']:.1f} dB under {MIN_DC_DB} dB",
                  flush=True)
            return
        pms.append(res["pm_deg"])
        gms.append(res["gm_db"])
        dcs.append(res["dc_db"])
    bench.figure(f"pm_{loop}_deg", min(pms))
    bench.figure(f"gm_{loop}_db", min(gms))
    bench.figure(f"dc_{loop}_db", min(dcs))


def jobs():
    """Every (loop, where, call) of the bench."""
    rest = ("", law.SLOPE_POWER_ON, law.ICPT_MID)
    ceiling = law.ceiling(bench.vdd())
    work = []
    for loop in ("cmfb", "fvf"):
        for label, cell, device, path in BREAKS[loop]:
            work.append((loop, label, (label, cell, device, path, "", rest[1], rest[2], "rest")))
    currents = injection_for([v * 1e-3 for v in VI_POINTS_MV], rest[1], rest[2], "vi")
    for (label, cell, device, path), in [BREAKS["vi"]]:
        for mv, (ims, _) in zip(VI_POINTS_MV, currents):
            work.append(("vi", f"{mv} mV", (label, cell, device, path, f"Iinj msn msp dc {ims:.6g}",
                                           rest[1], rest[2], f"{mv}mV")))
    for code in ROOT_CODES:
        currents = injection_for([na * 1e-9 * R_VI for na in ROOT_POINTS_NA], code, law.ICPT_MID,
                                 f"root{code}")
        for (label, cell, device, path), in [BREAKS["root"]]:
            for na, (ims, vout) in zip(ROOT_POINTS_NA, currents):
                if vout >= ceiling:
                    print(f"root at {na} nA, code {code}: out {vout:.3f} V at or over the ceiling"
                          f" {ceiling:.2f} V in the DC sweep, outside the range", flush=True)
                    continue
                work.append(("root", f"{na} nA, code {code}",
                             (label, cell, device, path, f"Iinj msn msp dc {ims:.6g}", code,
                              law.ICPT_MID, f"{na}nA_c{code}")))
    return work


def main():
    work = jobs()

    def one(item):
        loop, where, args = item
        try:
            return point(loop, *args)
        except measure.NoValue as err:
            return err, None, None
        except bench.BenchError as err:
            print(f"{loop} at {where}: simulation failed, {err}", flush=True)
            return bench.BenchError(str(err)), None, None

    done = bench.parallel(one, work, jobs=8)
    ceiling = law.ceiling(bench.vdd())
    results = {loop: [] for loop in BREAKS}
    for (loop, where, _), (res, vms, out) in zip(work, done):
        if loop == "root" and out is not None and out >= ceiling:
            print(f"root at {where}: out {out:.3f} V at or over the ceiling {ceiling:.2f} V, outside the range",
                  flush=True)
            continue
        label = where if vms is None else f"{where} (v_ms {vms * 1e3:.1f} mV, out {out:.3f} V)"
        results[loop].append((label, res))
    for loop in BREAKS:
        judge(loop, [(where, res) for where, res in results[loop] if not isinstance(res, bench.BenchError)])
    failed = [where for loop in BREAKS for where, res in results[loop] if isinstance(res, bench.BenchError)]
    if failed:
        raise bench.BenchError(f"{len(failed)} point(s) failed to simulate: {failed}")
    return 0


if __name__ == "__main__":
    bench.command(main)
