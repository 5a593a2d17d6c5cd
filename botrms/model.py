"""Model of the detector: its blocks' transfers, from their own simulations, composed.

    v_ms(P)       = v_ms0 + k_rf * ( <F(a_g(P) D sin th)>_th - F(0) )          core
    i_sig(P, ic)  = I_ota(v_ms(P)) + I_dac(ic) - I_dac(512)                     OTA, intercept DAC
    out(P, n, ic) = R_n(i_sig(P, ic))                                            root, slope DAC

F is the core's DC transfer, v(msp, msn) against the driver's gate difference, from a DC sweep
with every block in place. A current from the reference gate into the input gate moves the two
apart through their bias resistors and leaves the bias node's own current alone, which can't
source more than 20 uA.
a_g(P) is the gate amplitude at 2.4 GHz per line amplitude, and D the driver's gain at 2.4 GHz
against 1 MHz, both from .ac. k_rf, the squarer's and the driver's large-signal gain at 2.4 GHz
against the composition, comes from one short transient of the whole detector at -15 dBm. Its
averaging filter starts charged to the composed value, and the steady state is taken from the
filter's Thevenin form, V = v_f + rho (v_ms - v_f), with rho = (R_o + R_f) / R_f measured at DC.
I_ota is the OTA's output current into the root against v(msp, msn), at intercept code 512, from
a DC sweep of a current between msn and msp. I_dac is the DAC's current at each code that a
reading asks for, from an operating point. R_n is the root's output against its whole input current at slope code n, from a DC
sweep of a current added at the root's input, with the slope DAC at code n.

Every simulation runs the blocks of $SIGNOFF_NETLIST with the models of $SIGNOFF_HEADER (the
bench's corner and sample), wired as in cells/botrmsprobe.spice with sense sources on the root's
two inputs. Results are kept only inside one Model (one part at one corner); nothing is shared
between benches or runs.

The output noise is an estimate from .noise at the operating point that the -25 dBm ms signal
gives at DC (ngspice's devices are silent in transient, and the squarer mixes noise near 2.4 GHz
down in a way that .noise does not see).
"""
import math
import pathlib

import numpy as np
from scipy import interpolate

from botrms import law, spice
from botrms.stimulus import CodeError, code_sources, line_source

P_RF_CHECK = -15.0          # dBm: the transient that sets k_rf
T_RF = 60e-9                # s: that transient; means over 40-50 and 50-60 ns (24 cycles each)
RF_WINDOWS = ((40e-9, 50e-9), (50e-9, 60e-9))
F_RF = 2.4e9
F_LOW = 1e6
T_STEP = 25e-12
# Each sweep starts at 0 and runs outward in halves: a sweep that starts at its far end can find
# the driver's CM loop railed and stay there.
GATE_SWEEP_UA = (-110.0, 110.0, 4.0)         # from the reference gate into the input gate: +-0.32 V over 2.9 kohm
MS_SWEEP_UA = (-4.0, 13.0, 0.4)              # between msn and msp: v_ms about -0.2 to 0.65 V; beyond it the root leaves regulation at ss_cold and the sweep stops converging
ROOT_LOW_UA = (-1.5, 0.0, 0.02)              # added at the root's input, under its pedestal to the clamp
ROOT_FINE_UA = (0.0, 1.0, 0.02)              # above it, where the lowest levels read
ROOT_COARSE_UA = (2.0, 32.0, 2.0)           # out^2 nearly straight here
RHO_UA = 0.5
PHASES = 256
NOISE_F = (1e4, 1e10)         # Hz: a reading repeated over 100 us at the bottom; the 2 pF, the averaging and the root set the top

# BLOCKS AS IN THE TOP, WITH SENSE SOURCES
WIRING = """Xdac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd 0 botrms_dac
Xcore tap msp msn ib_drv ib_sqr vcm vdd 0 botrms_core
Xota msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 ims ib_ota vdd 0 botrms_ota
Vsig ims iin dc 0
Vref iref irf dc 0
Xsqrt iin irf out ib_sqrt vdd 0 botrms_sqrt
Cload out 0 2p"""
GATE = "xcore.xdrv.g1"
GATE_REF = "xcore.xdrv.g2"
FILTER = ("xota.fp", "xota.fn")


class ModelError(RuntimeError):
    """A block simulation failed or gave a transfer the model can't use."""


class OutOfRange(ModelError):
    """A reading that needs a block beyond the range that its sweep covers."""


def _halves(source, values, vectors, name):
    """Two DC sweeps of source from 0 to each end of values, written to name_lo and name_hi."""
    lo, hi, step = values
    lines = []
    for half, end, sign in (("lo", lo, -1), ("hi", hi, 1)):
        if end * sign > 0:
            lines += [f"dc {source} 0 {end}u {sign * step}u", f"wrdata {name}_{half}.txt {vectors}"]
    return "\n".join(lines)


class Model:
    """One part (the corner and sample of the header) composed from its blocks' simulations."""

    def __init__(self, header, netlist, workdir, vdd, tag="model"):
        self.header, self.netlist = pathlib.Path(header), pathlib.Path(netlist)
        self.workdir, self.vdd, self.tag = pathlib.Path(workdir), float(vdd), tag
        self.root = {}                      # slope code -> (i_in, out) of its sweep
        self.dac = {law.ICPT_MID: 0.0}      # intercept code -> current against code 512
        self.notes = []                     # what each figure came from
        self._dc()
        self._ac()
        self._rf()

    # ---------------------------------------------------------------- decks
    def _deck(self, title, slope, icpt, control, source="Vs0 src0 0 dc 0", extra=""):
        try:
            codes = code_sources(slope, icpt)
        except CodeError as err:
            raise ModelError(str(err)) from None
        return f"""{title}
.include {self.header}
.include {self.netlist}
Vdd vdd 0 {{vdd}}
Ibias vdd ibias dc 20u
{codes}
{source}
Rsrc src0 tap 50
Rterm tap 0 50
{WIRING}
{extra}
.control
{control}
.endc
.end
"""

    def _run(self, name, text):
        folder = self.workdir / f"{self.tag}_{name}"
        try:
            log = spice.run(text, folder, name="run", own_init=False)
            return folder, spice.results(log, folder)
        except spice.SimError as err:
            raise ModelError(str(err)) from None

    @staticmethod
    def _table(folder, name, columns):
        path = folder / name
        if not path.exists():
            raise ModelError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] < 2 * columns:
            raise ModelError(f"{path}: {data.shape[1]} columns, {2 * columns} expected")
        return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]

    def _halves_table(self, folder, name, columns):
        parts = [self._table(folder, f"{name}_{half}.txt", columns) for half in ("lo", "hi")]
        x = np.concatenate([p[0] for p in parts])
        ys = [np.concatenate([p[1][k] for p in parts]) for k in range(columns)]
        x, first = np.unique(x, return_index=True)          # 0 is in both halves
        return x, [y[first] for y in ys]

    # ---------------------------------------------------------------- DC: core, OTA, DACs
    def _dc(self):
        control = f"""op
let vms = v(msp) - v(msn)
let isg = i(vsig)
echo "RESULT vms0 $&vms"
echo "RESULT isig0 $&isg"
let cm_ms = (v(msp) + v(msn)) / 2
let cm_f = (v({FILTER[0]}) + v({FILTER[1]})) / 2
echo "RESULT cmms $&cm_ms"
echo "RESULT cmf $&cm_f"
alter irho dc={RHO_UA}u
op
let dvf = v({FILTER[0]}) - v({FILTER[1]})
let vms = v(msp) - v(msn)
echo "RESULT rhovf $&dvf"
echo "RESULT rhovms $&vms"
alter irho dc=0
{_halves("igate", GATE_SWEEP_UA, f"v({GATE},{GATE_REF}) v(msp,msn) v(xcore.xp,xcore.xn)", "core")}
{_halves("ims", MS_SWEEP_UA, "v(msp,msn) i(vsig)", "ota")}
"""
        extra = (f"Igate {GATE_REF} {GATE} dc 0\nIms msn msp dc 0\nIrho {FILTER[1]} {FILTER[0]} dc 0")
        folder, r = self._run("dc", self._deck("model: DC transfers of core, OTA and intercept DAC",
                                                law.SLOPE_POWER_ON, law.ICPT_MID, control, extra=extra))
        need = ["vms0", "isig0", "rhovf", "rhovms", "cmms", "cmf"]
        missing = [k for k in need if k not in r]
        if missing:
            raise ModelError(f"DC deck gave no {missing}")
        self.vms0, self.isig0 = r["vms0"], r["isig0"]
        self.cm_ms, self.cm_f = r["cmms"], r["cmf"]
        dvf, dvms = r["rhovf"] - r["vms0"], r["rhovms"] - r["vms0"]
        if not dvf > dvms > 0:
            raise ModelError(f"filter injection gave v_f {dvf:.4g} V, v_ms {dvms:.4g} V")
        self.rho = dvf / (dvf - dvms)

        _, (delta, vms, _) = self._halves_table(folder, "core", 3)
        order = np.argsort(delta)
        self.core_f = interpolate.CubicSpline(delta[order], vms[order])
        self.gate_range = (float(delta.min()), float(delta.max()))

        current, (vms_axis, isig) = self._halves_table(folder, "ota", 2)
        order = np.argsort(vms_axis)
        self.ota_i = interpolate.CubicSpline(vms_axis[order], isig[order])
        self.ms_current = interpolate.CubicSpline(vms_axis[order], current[order])
        self.ms_range = (float(vms_axis.min()), float(vms_axis.max()))

        self.notes.append(f"core, OTA and intercept DAC: DC deck {folder.name}")

    def idac(self, icpt):
        """The intercept DAC's current into the root at a code, against code 512, at rest.

        Measured at each code (an operating point with every block in place) rather than summed
        from bit weights: the bits measured one at a time from code 0 add up 45 nA (13 LSB) away
        from the middle code at tt, because the V-to-I loop around them does not superpose."""
        if icpt not in self.dac:
            folder, r = self._run(f"icpt{icpt}", self._deck(
                f"model: intercept DAC at code {icpt}", law.SLOPE_POWER_ON, icpt,
                'op\nlet isg = i(vsig)\necho "RESULT isig $&isg"'))
            if "isig" not in r:
                raise ModelError(f"{folder.name} gave no current")
            self.dac[icpt] = r["isig"] - self.isig0
        return self.dac[icpt]

    @property
    def icpt_step_uv(self):
        """Mean intercept step referred to v_ms (V per code): I_dac's LSB through I_ota's slope."""
        slope = float(self.ota_i(self.vms0, 1))
        return (self.idac(law.ICPT_MID + 256) - self.idac(law.ICPT_MID - 256)) / 512 / slope

    # ---------------------------------------------------------------- .ac: gate and driver gain
    def _ac(self):
        control = f"""ac lin 1 {F_RF} {F_RF}
let hg = mag(v({GATE}) - v({GATE_REF}))
let hg0 = hg
echo "RESULT hgate $&hg0"
alter vs0 acmag=0
alter igac acmag=1
ac lin 1 {F_LOW} {F_LOW}
let gl = mag((v(xcore.xp) - v(xcore.xn)) / (v({GATE}) - v({GATE_REF})))
let gl0 = gl
echo "RESULT glow $&gl0"
ac lin 1 {F_RF} {F_RF}
let gh = mag((v(xcore.xp) - v(xcore.xn)) / (v({GATE}) - v({GATE_REF})))
let gh0 = gh
echo "RESULT ghigh $&gh0"
"""
        folder, r = self._run("ac", self._deck("model: RF gain of the input and the driver",
                                                law.SLOPE_POWER_ON, law.ICPT_MID, control,
                                                source="Vs0 src0 0 dc 0 ac 1",
                                                extra=f"Igac 0 {GATE} dc 0 ac 0"))
        if not all(k in r for k in ("hgate", "glow", "ghigh")):
            raise ModelError(f"AC deck gave {sorted(r)}")
        # the source's 1 V open circuit is 0.5 V on the line with the detector absent
        self.gate_per_line = r["hgate"] / 0.5
        self.droop = r["ghigh"] / r["glow"]
        self.notes.append(f"gate per line amplitude {self.gate_per_line:.4f}, driver droop "
                          f"{20 * math.log10(self.droop):+.3f} dB at 2.4 GHz: .ac deck {folder.name}")

    # ---------------------------------------------------------------- core at RF
    def ms_composed(self, p_dbm):
        """<F(a D sin th)> - F(0), the DC composition of the ms signal at p_dbm (no k_rf)."""
        a = math.sqrt(2.0) * float(law.vrms(p_dbm)) * self.gate_per_line * self.droop
        if not (self.gate_range[0] <= -a and a <= self.gate_range[1]):
            raise OutOfRange(f"{p_dbm} dBm needs a gate swing of {a:.3f} V, beyond the sweep {self.gate_range}")
        theta = (np.arange(PHASES) + 0.5) * 2 * math.pi / PHASES
        return float(np.mean(self.core_f(a * np.sin(theta)))) - float(self.core_f(0.0))

    def _rf(self):
        composed = self.ms_composed(P_RF_CHECK)
        predicted = self.vms0 + composed
        ics = (f".ic v(msp)={self.cm_ms + predicted / 2:.6g} v(msn)={self.cm_ms - predicted / 2:.6g} "
               f"v({FILTER[0]})={self.cm_f + predicted / 2:.6g} v({FILTER[1]})={self.cm_f - predicted / 2:.6g}")
        control = f"""tran {T_STEP} {T_RF} 0 {T_STEP}
linearize v(msp) v(msn) v({FILTER[0]}) v({FILTER[1]})
let vms = v(msp) - v(msn)
let vf = v({FILTER[0]}) - v({FILTER[1]})
wrdata rf.txt vms vf
"""
        deck = self._deck(f"model: core at {P_RF_CHECK} dBm, 2.4 GHz, filter charged to the composition",
                          law.SLOPE_POWER_ON, law.ICPT_MID, control,
                          source=line_source([(P_RF_CHECK, F_RF)]),
                          extra=".option method=trap\n" + ics)
        folder, _ = self._run("rf", deck)
        t, (vms, vf) = self._table(folder, "rf.txt", 2)
        steady = []
        for lo, hi in RF_WINDOWS:
            k = (t >= lo) & (t <= hi)
            if k.sum() < 10:
                raise ModelError(f"transient window {lo}..{hi} s holds {k.sum()} points")
            steady.append(float(np.mean(vf[k]) + self.rho * (np.mean(vms[k]) - np.mean(vf[k]))))
        self.k_rf = (steady[-1] - self.vms0) / composed
        self.rf_drift_db = 10 * math.log10((steady[-1] - self.vms0) / (steady[0] - self.vms0))
        self.notes.append(f"k_rf {self.k_rf:.4f} at {P_RF_CHECK} dBm (windows {self.rf_drift_db:+.4f} dB "
                          f"apart): transient deck {folder.name}")

    def v_ms(self, p_dbm):
        """The core's ms output in volts at p_dbm, 2.4 GHz, DC offset included."""
        return self.vms0 + self.k_rf * self.ms_composed(p_dbm)

    # ---------------------------------------------------------------- OTA and root
    def i_sig(self, p_dbm, icpt):
        v = self.v_ms(p_dbm)
        if not self.ms_range[0] <= v <= self.ms_range[1]:
            raise OutOfRange(f"v_ms {v:.4f} V at {p_dbm} dBm is outside the OTA sweep {self.ms_range}")
        return float(self.ota_i(v)) + self.idac(icpt)

    def _root(self, slope):
        if slope in self.root:
            return self.root[slope]
        control = f"""{_halves("iroot", ROOT_LOW_UA, "i(vsig) v(out)", "low")}
{_halves("iroot", ROOT_FINE_UA, "i(vsig) v(out)", "fine")}
dc iroot {ROOT_COARSE_UA[0]}u {ROOT_COARSE_UA[1]}u {ROOT_COARSE_UA[2]}u
wrdata coarse.txt i(vsig) v(out)
"""
        folder, _ = self._run(f"root_sl{slope}", self._deck(
            f"model: root against its input current, slope code {slope}", slope, law.ICPT_MID, control,
            extra="Iroot 0 iin dc 0"))
        pieces = []
        for name in ("low_lo.txt", "fine_hi.txt", "coarse.txt"):
            added, (isig, out) = self._table(folder, name, 2)
            pieces.append((isig + added, out))
        i_in = np.concatenate([p[0] for p in pieces])
        out = np.concatenate([p[1] for p in pieces])
        order = np.argsort(i_in)
        i_in, out = i_in[order], out[order]
        keep = np.concatenate([[True], np.diff(i_in) > 1e-12])
        self.root[slope] = (i_in[keep], out[keep])
        return self.root[slope]

    def offset_v(self, slope=law.SLOPE_POWER_ON):
        """The part's ms offset in volts at the OTA input, at intercept 512: the root's zero, out^2
        extrapolated to 0 from its straight part (out 0.1 to 0.4 V), through the OTA's slope at rest."""
        i_in, out = self._root(slope)
        straight = (out >= 0.1) & (out <= 0.4)
        if straight.sum() < 3:
            # a large offset leaves few points in the window: the wider one serves
            straight = (out >= 0.05) & (out <= 0.5)
        if straight.sum() < 3:
            raise OutOfRange(f"the root sweep at slope code {slope} has no straight part to extrapolate")
        fit = np.polyfit(i_in[straight], np.square(out[straight]), 1)
        i_zero = -fit[1] / fit[0]
        return (float(self.ota_i(self.vms0)) - i_zero) / float(self.ota_i(self.vms0, 1))

    def out(self, p_dbm, slope, icpt):
        """The composed reading at p_dbm, 2.4 GHz, slope and intercept codes."""
        i_in, out = self._root(slope)
        i = self.i_sig(p_dbm, icpt)
        if not i_in[0] <= i <= i_in[-1]:
            raise OutOfRange(f"root input {i * 1e6:.3f} uA at {p_dbm} dBm is outside its sweep "
                             f"{i_in[0] * 1e6:.3f}..{i_in[-1] * 1e6:.3f} uA")
        # out^2 is nearly linear in the input current, out itself is not near the floor
        return float(np.sqrt(max(np.interp(i, i_in, np.square(out)), 0.0)))

    # ---------------------------------------------------------------- noise (estimate)
    def noise_v(self, slope, icpt, p_dbm=-25.0):
        """Output noise (V rms) over NOISE_F at the DC operating point of the p_dbm ms signal,
        set by a current between msn and msp: an estimate, from .noise."""
        target = self.v_ms(p_dbm)
        folder, r = self._run(f"noise_sl{slope}_ic{icpt}", self._deck(
            f"model: output noise at the {p_dbm} dBm operating point", slope, icpt,
            f"""op
let vms = v(msp) - v(msn)
echo "RESULT vms $&vms"
noise v(out) vs0 dec 10 {NOISE_F[0]} {NOISE_F[1]}
setplot noise2
echo "RESULT onoise $&onoise_total"
""", source="Vs0 src0 0 dc 0 ac 1", extra=f"Ims msn msp dc {float(self.ms_current(target)):.6g}"))
        if "onoise" not in r:
            raise ModelError(f"noise deck {folder.name} gave no total")
        self.notes.append(f"output noise at {p_dbm} dBm (estimate): .noise deck {folder.name}, v_ms "
                          f"{r.get('vms', math.nan):.4f} V against {target:.4f} V")
        return r["onoise"]
