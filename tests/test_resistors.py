import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
# rhigh's first-order coefficient in the process specification
RHIGH_TC_PPM = -2300
# a segment of the bias degeneration and a ladder unit, as drawn
DEVICES = {
    "rhigh": "w=0.5u l=7.035u b=0",
    "rppd": "w=0.5u l=9.575u b=0",
}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    assert (root / "models/cornerRES.lib").is_file(), f"the kit's resistor models are missing under {root}"
    osdi = sorted((root / "osdi").glob("*.osdi"))
    assert osdi, f"the kit's compiled models are missing under {root}/osdi"
    return root, osdi


def simulate(folder, device, temp):
    """Impedance and noise density of one resistor at 1 kHz, fed by a 1 A AC current at zero bias."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    root, osdi = kit_models()
    # loaded as signoff loads them: compiled models in the start-up file, the corner section by .lib
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    deck = folder / f"{device}_{temp}.sp"
    deck.write_text(
        f"{device} at {temp} C\n"
        f".lib {root}/models/cornerRES.lib res_typ\n"
        f".option num_threads=1\n"
        f".temp {temp}\n"
        f"ifeed 0 top dc 0 ac 1\n"
        f"xresistor top 0 0 {device} {DEVICES[device]}\n"
        ".control\n"
        "ac lin 1 1k 1k\n"
        "let impedance = mag(v(top))\n"
        "print impedance\n"
        "noise v(top) ifeed lin 1 1k 1k\n"
        "setplot noise1\n"
        "let density = onoise_spectrum\n"
        "print density\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed on {deck.name}:\n{log[-2000:]}"
    assert not re.search(r"(?im)^\s*error", log), f"ngspice reported an error on {deck.name}:\n{log[-2000:]}"
    figures = {}
    for name in ("impedance", "density"):
        found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
        assert len(found) == 1, f"{deck.name} printed {len(found)} values of {name}:\n{log[-2000:]}"
        figures[name] = float(found[0])
    return figures


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_thermal_noise_is_4ktr(tmp_path, device):
    run = simulate(tmp_path, device, 27)
    resistance, density = run["impedance"], run["density"]
    # about 23 kOhm and 5 kOhm as drawn
    assert 1e3 < resistance < 1e5
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance)
    assert density == pytest.approx(expected, rel=0.2)


def test_rhigh_temperature_coefficient(tmp_path):
    cool = simulate(tmp_path, "rhigh", 27)["impedance"]
    hot = simulate(tmp_path, "rhigh", 70)["impedance"]
    coefficient_ppm = (hot / cool - 1) / (70 - 27) * 1e6
    assert coefficient_ppm < 0
    assert coefficient_ppm == pytest.approx(RHIGH_TC_PPM, rel=0.3)
