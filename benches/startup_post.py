import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from botrms import measure  # noqa: E402

RAMP_END = 1e-6
BAND_V = 5e-3
NAMES = ("vcm", "x_cm", "ota_out", "out")


def nodes(data):
    """Columns of wrdata (scale, value pairs) as vcm, x common mode, ims, out."""
    v = data[:, 1::2]
    return {"vcm": v[:, 0], "x_cm": (v[:, 1] + v[:, 2]) / 2, "ota_out": v[:, 3], "out": v[:, 4]}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    op_file, tran_file = folder / "op.txt", folder / "tran.txt"
    if not op_file.exists() or not tran_file.exists():
        print(f"startup: no value, missing {op_file.name} or {tran_file.name}")
        return 1
    op = nodes(np.atleast_2d(np.loadtxt(op_file)))
    tran = np.loadtxt(tran_file)
    t, wave = tran[:, 0], nodes(tran)
    worst = 0.0
    for name in NAMES:
        try:
            late = measure.last_outside(t, wave[name], op[name][0], BAND_V, RAMP_END)
        except measure.NoValue as err:
            print(f"startup: no value, {name} {err}")
            return 0
        print(f"startup {name}: op {op[name][0]:.4f} V, within 5 mV from {late * 1e6:.3f} us after the ramp")
        worst = max(worst, late)
    print(f"t_us = {worst * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
