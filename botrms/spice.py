import os
import pathlib
import re
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

SPICEINIT = f"""set ngbehavior=hsa
set num_threads=1
osdi '{KIT}/osdi/psp103.osdi'
osdi '{KIT}/osdi/psp103_nqs.osdi'
osdi '{KIT}/osdi/r3_cmc.osdi'
"""

_RESULT = re.compile(r"^RESULT (\w+) (\S+)$")


class SimError(RuntimeError):
    """ngspice failed, printed an error, or a measure gave no number."""


def corner_libs(process="tt", res="typ", cap="typ"):
    """The kit's .lib sections for one process corner."""
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
    ])


def run(deck_text, workdir, name="run", own_init=True):
    """Write deck_text to workdir/name.sp, run ngspice -b there, return the log text.

    own_init writes the kit's .spiceinit beside the deck (signoff supplies its own). Raises
    SimError when ngspice exits non-zero, or its log holds an error, a time step too small or an
    aborted simulation.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if own_init:
        (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [l.strip() for l in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", l, re.I) or "Timestep too small" in l
           or "simulation(s) aborted" in l]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {proc.returncode}): {bad[:3]}")
    return log


def results(log, where):
    """{name: value} of the log's 'RESULT name value' lines; a value that is no number raises."""
    values = {}
    for line in log.splitlines():
        m = _RESULT.match(line.strip())
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SimError(f"{where}: measure {m.group(1)} gave {m.group(2)!r}, not a number") from None
    return values
