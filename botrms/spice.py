"""Small helpers to run ngspice in batch mode, one thread a run, from the project's scripts.

The kit's models are loaded the way IHP's own .spiceinit does (OSDI PSP 103.6 and r3_cmc).
"""
import os
import pathlib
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

# process corner -> .lib section names of the kit
def corner_libs(process="tt", res="typ", cap="typ"):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
    ])


class SimError(RuntimeError):
    """ngspice failed or printed an error."""


def run(deck_text, workdir, name="run", timeout_s=None):
    """Write deck_text to workdir/name.sp beside a .spiceinit, run ngspice -b, return the log text.

    Raises SimError when ngspice exits non-zero or its log holds an error line.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout_s)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if l.lstrip().lower().startswith("error")]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {proc.returncode}): {bad[:3]}")
    return log
