import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from botrms import bench, law, model, trim  # noqa: E402

LEVELS = law.STEP_LEVELS_DBM
SHOWN = (-25, -20, -15, -10, -5)


class Composed:
    """The model's composition with one block swapped for its ideal form."""

    def __init__(self, m, root="real", core="real", vi="real"):
        self.m, self.root, self.core, self.vi = m, root, core, vi
        self.fits = {}

    def v_ms(self, p_dbm):
        if self.core == "real":
            return self.m.v_ms(p_dbm)
        # the small-signal ms gain at -30 dBm, carried linearly in Vrms^2
        ref = -30.0
        gain = self.m.ms_composed(ref) / float(law.vrms(ref)) ** 2
        return self.m.vms0 + self.m.k_rf * gain * float(law.vrms(p_dbm)) ** 2

    def i_sig(self, p_dbm, icpt):
        v = self.v_ms(p_dbm)
        if self.vi == "real":
            i = float(self.m.ota_i(v))
        else:
            i = float(self.m.ota_i(self.m.vms0)) + float(self.m.ota_i(self.m.vms0, 1)) * (v - self.m.vms0)
        return i + self.idac(icpt)

    def idac(self, icpt):
        lo = math.floor(icpt)
        if lo == icpt:
            return self.m.idac(int(icpt))
        a, b = self.m.idac(lo), self.m.idac(lo + 1)
        return a + (icpt - lo) * (b - a)

    def root_out(self, i, slope):
        i_in, out = self.m._root(slope)
        if self.root == "real":
            if not i_in[0] <= i <= i_in[-1]:
                raise model.OutOfRange(f"root input {i * 1e6:.3f} uA outside its sweep")
            return float(np.sqrt(max(np.interp(i, i_in, np.square(out)), 0.0)))
        if slope not in self.fits:
            # out^2 = a (i - i0) through the root's straight part, clear of floor and ceiling
            keep = (out >= 0.03) & (out <= 0.7 * law.ceiling(self.m.vdd))
            self.fits[slope] = np.polyfit(i_in[keep], np.square(out[keep]), 1)
        a, c = self.fits[slope]
        return float(np.sqrt(max(a * i + c, 0.0)))

    def out(self, p_dbm, slope, icpt, slope_scale=1.0):
        return slope_scale * self.root_out(self.i_sig(p_dbm, icpt), slope)


def errors(out_fn, slope, icpt):
    return {p: float(law.law_error_db(out_fn(p, slope, icpt), p)) for p in LEVELS}


def trimmed(view, g):
    result = trim.trim(view.out, part=f"budget@{bench.corner()}", g=g,
                       b_aim_u=law.b_aim_u(bench.temp()), ceiling_v=law.ceiling(bench.vdd()))
    return result, errors(view.out, result.slope, result.icpt)


def continuous(view, result):
    """The codes of `result` made continuous: the intercept code that puts the fitted offset at
    b_aim (the DAC's current interpolated between codes), the slope by the DAC law to s_target."""
    g = result.g

    def fitted(x):
        v20, v10 = (view.out(p, result.slope, x) for p in law.TRIM_LEVELS_DBM)
        return law.fit_two_point(v20, v10, g)

    aim = law.b_aim_u(bench.temp()) * law.U_LINE
    x = brentq(lambda c: fitted(c)[1] - aim, result.icpt - 3, result.icpt + 3, xtol=1e-4)
    scale = law.s_target(g) / fitted(x)[0]
    return {p: float(law.law_error_db(view.out(p, result.slope, x, scale), p)) for p in LEVELS}, x


def show(name, errs):
    worst = max(abs(e) for e in errs.values())
    bench.figure(f"{name}_worst_db", worst)
    for p in SHOWN:
        bench.figure(f"{name}_m{-p}_db", errs[p])


def main():
    header, netlist, workdir = bench._env()
    m = model.Model(header, netlist, workdir, bench.vdd())
    real = Composed(m)
    result, full = trimmed(real, law.G_CURV)
    bench.print_trim(result)
    show("full", full)
    cont, x = continuous(real, result)
    bench.figure("continuous_icpt_code", x)
    show("dac", cont)
    for name, view, g in (("root", Composed(m, root="ideal"), law.G_CURV),
                          ("core", Composed(m, core="ideal"), 0.0),
                          ("vi", Composed(m, vi="ideal"), law.G_CURV)):
        try:
            show(name, trimmed(view, g)[1])
        except trim.TrimError as err:
            print(f"{name} ideal: trim refused, {err.reason} ({err.detail})", flush=True)
    return 0


if __name__ == "__main__":
    bench.command(main, errors=(model.ModelError,))
