"""Device fit generator"""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / "device_sweep.sp"
OUTPUT = HERE / "device_fit.json"

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "typical"),
    "ss_hot": ("ss", 1.7, 85, "high", "high"),
    "ss_cold": ("ss", 1.7, -40, "high", "high"),
    "ff_cold": ("ff", 1.9, -40, "low", "low"),
}

# Current densities that the fit must cover, in uA/um
FIT_RANGE = (1.0, 12.0)
WIDTH_UM = 10.0
LENGTH_UM = 0.15
FLICKER_HZ = 1e6


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    cap_file = "nom" if cap == "typical" else cap
    lines = [f"* device sweep at {corner}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap_file}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", f"corners/{process}.spice",
                 f"rescap/{rescap}.spice"]:
        lines.append(f".include {kit / name}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run_sweep(corner, workdir):
    deck = DECK.read_text().split("\n", 1)[1]
    path = Path(workdir) / f"sweep_{corner}.sp"
    path.write_text(header(corner) + deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}: {result.stderr[-400:]}")
    data = {}
    for device in ("nfet", "pfet"):
        table = np.loadtxt(Path(workdir) / f"sweep_{device}.txt", skiprows=1)
        data[device] = {"table": table[:, 1:8]}

    # Read the flicker copies
    for line in (Path(workdir) / "flicker.txt").read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in data:
            raise RuntimeError(f"ngspice wrote an unreadable flicker line at {corner}: {line!r}")
        density, gm = float(words[1]), float(words[2])
        if not (density > 0 and gm > 0):
            raise RuntimeError(f"no flicker noise or transconductance for the {words[0]} at {corner}")
        data[words[0]]["flicker"] = (density, gm)
    missing = [device for device in data if "flicker" not in data[device]]
    if missing:
        raise RuntimeError(f"no flicker figure for {', '.join(missing)} at {corner}")
    return data


def power_fit(x, y):
    slope, intercept = np.polyfit(np.log(x), np.log(y), 1)
    residual = np.max(np.abs(np.log(y) - (intercept + slope * np.log(x))))
    return {"coef": float(np.exp(intercept)), "exp": float(slope), "max_log_error": float(residual)}


def flicker_coefficient(density, gm):
    # Gate-referred flicker density times gate area and frequency, in V^2 um^2
    return density * FLICKER_HZ * WIDTH_UM * LENGTH_UM / gm ** 2


def fit_device(data):
    vgs, current, gm, gds, cgg, cgd, cdb = data["table"].T
    density = current / WIDTH_UM * 1e6
    keep = (density >= FIT_RANGE[0]) & (density <= FIT_RANGE[1])
    if keep.sum() < 5:
        raise RuntimeError("sweep does not cover the fit range")
    j = density[keep]
    node_cap = (cgg + 3 * cgd + cdb)[keep] / WIDTH_UM
    return {
        "gm_over_id": power_fit(j, gm[keep] / current[keep]),
        "gds_over_id": power_fit(j, gds[keep] / current[keep]),
        "node_cap_f_per_um": power_fit(j, node_cap),
        "flicker_v2_um2": flicker_coefficient(*data["flicker"]),
        "vgs_v": {"density": [float(v) for v in j[::4]], "value": [float(v) for v in vgs[keep][::4]]},
    }


def main():
    fits = {"generated": "by sizer/fit_devices.py from sizer/device_sweep.sp; do not edit",
            "length_um": LENGTH_UM, "density_unit": "uA/um", "fit_range": list(FIT_RANGE), "corners": {}}
    with tempfile.TemporaryDirectory() as workdir:
        for corner in CORNERS:
            print(f"fit_devices: sweeping {corner}", flush=True)
            data = run_sweep(corner, workdir)
            fits["corners"][corner] = {device: fit_device(data[device]) for device in data}
    OUTPUT.write_text(json.dumps(fits, indent=1) + "\n")
    print(f"fit_devices: wrote {OUTPUT.name}")


if __name__ == "__main__":
    sys.exit(main())
