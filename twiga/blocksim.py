"""ngspice runs of the project's own blocks at tt, for make size and the lookup tables."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
SPICE = REPO / "spice"
FIXTURES = REPO / "benches" / "fixtures"
KIT = "ihp-sg13g2"
CORNER_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))


class SimulationError(RuntimeError):
    pass


def kit_dir(pdk_root=None, pdk=None):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk").resolve()
    pdk = pdk or KIT
    ngspice_dir = pdk_root / pdk / "libs.tech" / "ngspice"
    for needed in (ngspice_dir / ".spiceinit", ngspice_dir / "models" / "cornerMOSlv.lib"):
        if not needed.is_file():
            raise SimulationError(f"kit {pdk} not found under {pdk_root} (no {needed})")
    return pdk_root, pdk, ngspice_dir


def run(deck, run_dir, name="run", pdk_root=None, pdk=None, timeout=600):
    """Run one batch deck in run_dir with the kit's start-up file; return its log."""
    pdk_root, pdk, ngspice_dir = kit_dir(pdk_root, pdk)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice not found on PATH")
    run_dir = Path(run_dir).resolve()
    shutil.copy(ngspice_dir / ".spiceinit", run_dir / ".spiceinit")
    (run_dir / f"{name}.cir").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=pdk, OMP_NUM_THREADS="1")

    # the time-out only guards against a hung simulator; expiry is a failure
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish within {timeout} s")
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-8:])
        raise SimulationError(f"ngspice failed (exit {result.returncode}):\n{tail}")
    return log


def corner_lines(ngspice_dir):
    return [f".lib {ngspice_dir / 'models' / lib} {section}" for lib, section in CORNER_LIBS]


CORE_DECK = """TWIGA at the top code, tt
{libs}
.temp 27
.include {stdcells}
.include twiga.spice
.include pad_esd.spice
.include mixer_load.spice
VDD vdd 0 1.2
VDDM vddm 0 1.2
Vin rfin 0 dc 0 ac 1
Vth th 0 0.6
Xpad rfin 0 pad_esd
Xtop rfin out 0 0 0 0 0 0 0 0 0 0 0 th th th clo chi vdd 0 twiga
Xmix out vddm 0 mixer_load
* the drawn core's wiring, which its schematic does not hold
Xwg xtop.g 0 cparasitic c={{cw_gate}}
Xwx xtop.xcore.x 0 cparasitic c={{cw_x}}
Xwo out 0 cparasitic c={{cw_out}}
.control
set num_threads=1
op
let id1 = @n.xtop.xcore.xm1.nsg13_lv_nmos[ids]
echo "id1 = $&id1"
ac lin 1 7e9 7e9
let yin = -i(Vin)
let gain = v(out)/v(xtop.g)
let yr = real(yin)
let yi = imag(yin)
let ar = real(gain)
let ai = imag(gain)
echo "yin = $&yr $&yi"
echo "gain = $&ar $&ai"
.endc
.end
"""
BLOCK_FILES = ("twiga", "twiga_core", "twiga_steer", "twiga_pass", "twiga_bias", "twiga_det", "twiga_cmp")


def measure_core(params_text, keep_dir=None):
    """M1's current in the top, the admittance at RFIN (pad included) and OUT/G at 7 GHz, on transistors."""
    pdk_root, pdk, ngspice_dir = kit_dir()
    stdcells = pdk_root / pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    with tempfile.TemporaryDirectory(prefix="twiga_core_") as scratch:
        run_dir = Path(keep_dir or scratch)
        run_dir.mkdir(parents=True, exist_ok=True)
        for name in BLOCK_FILES:
            shutil.copy(SPICE / f"{name}.spice", run_dir)
        for name in ("pad_esd", "mixer_load"):
            shutil.copy(FIXTURES / f"{name}.spice", run_dir)
        (run_dir / "twiga_params.spice").write_text(params_text)
        deck = CORE_DECK.format(libs="\n".join(corner_lines(ngspice_dir)), stdcells=stdcells)
        log = run(deck, run_dir, "core")

    def numbers(name, count):
        found = re.search(rf"^{name} = (\S+)" + r"\s+(\S+)" * (count - 1), log, re.MULTILINE)
        if not found:
            raise SimulationError(f"no {name} in the core run")
        return [float(x) for x in found.groups()]

    id1, = numbers("id1", 1)
    yr, yi = numbers("yin", 2)
    ar, ai = numbers("gain", 2)
    if not (np.isfinite([id1, yr, yi, ar, ai]).all() and id1 > 0):
        raise SimulationError("the core run gave no bias current or no AC result")
    return dict(id1=id1, yin=complex(yr, yi), gain=complex(ar, ai))
