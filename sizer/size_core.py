"""Honlo core sizer"""

import json
import math
import sys
from pathlib import Path

from gp import Infeasible, Posynomial, solve

HERE = Path(__file__).resolve().parent
FIT = HERE / "device_fit.json"
SIZES = HERE / "sizes.json"

BOLTZMANN = 1.380649e-23
F_TARGET = 1.8e9
# Place code 16 at 1.803 GHz at typical in this model. With the drawn core's wiring counted, the model
# put the drawn core at 3 nH at 1.7135 GHz, where the tuning bench read 1.7082 GHz on the extraction.
F_CODE16 = 1.803e9
F_OFFSET = 1e6
GAMMA_RMS = 0.7
L_MIN_UM = 0.15

# Flicker noise of the nfet pair, as the phase_noise bench saw it at typical on the schematic:
# code 18, 1.36 V differential amplitude, -115.91 dBc/Hz with 67% from the nfet pair's flicker.
# Its effective ISF mean, referred to the charge of the 2.52 pF tank at that amplitude, is
# the Gamma_dc below; gamma_dc_from_bench() repeats the arithmetic.
BENCH_NFET_FLICKER_DBC = -115.91 + 10 * math.log10(0.67)
BENCH_AMPLITUDE_V = 1.36
BENCH_TANK_F = 2.52e-12
BENCH_NFET = {"w_um": 130.0, "l_um": 0.15, "current_a": 2.1e-3}

# Inductor Q at 1.8 GHz from the kit's met5 resistor, measured with the inductor Q bench
Q_CORNER = {"tt": 10.0, "ss_hot": 6.35, "ss_cold": 10.0, "ff_cold": 18.2}
TEMP_C = {"tt": 27, "ss_hot": 85, "ss_cold": -40, "ff_cold": -40}

# Bank edges at typical, and the band that loop gain must hold over at every corner
BANK_SPAN = 0.12
F_LOW, F_HIGH = 1.50e9, 2.12e9

# Code 31 at ss_hot, from the tuning bench, where the amplitude is lowest
F_CODE31_SS_HOT = 1.55e9

SPEC = {
    "loop_gain_tt": 3.0,
    "loop_gain_corner": 1.5,
    "amplitude_tt_v": 1.05,
    "amplitude_ss_hot_v": 0.75,
    # About 11 mW at typical with the buffer and divider
    "tail_max_a": 5.6e-3,
    "pmos_density_ua_um": (2.0, 4.0),
    "nmos_density_ua_um": (2.0, 16.0),
    "inductance_h": (2.5e-9, 3.0e-9),
    # Varactor span as a fraction of the largest tank, both directions together. The drawn core holds
    # 0.163 and its smallest fine-tuning span is 2.39% (ss_cold) against 2%, so 0.14 keeps the row.
    "varactor_span": 0.14,
    "equal_gm": True,
}

# Fixed loads on each tank node: buffer input and the drawn core's extracted wiring (186 fF to the
# PMOS pair's tail node, 141 fF to vss, 112 fF to the varactor gate, 68 fF to bit 4 and the rest)
C_LOAD_SIDE = 0.005e-12
C_WIRING_SIDE = 0.63e-12

# Capacitance on each tank node that the whole circuit shows above this model at code 16
# and typical (large-signal pair and varactor charge), added to the budget
C_EXCESS_SIDE = 0.21e-12

# Bank unit: the switch width follows the unit for constant Q, so its
# off-state capacitance is a fixed fraction of the unit. The figure per um is
# fitted to the bank span of the tuning bench at typical, because the switch
# junctions and the bias resistors' own capacitance add to the switch alone.
SWITCH_UM_PER_PF = 100.0
SWITCH_OFF_F_PER_UM = 1.8e-15
BANK_Q = 40.0

# Inversion-mode varactor behind a coupling MIM equal to its largest capacitance:
# effective capacitance at mid-range and its full span, as fractions of that capacitance
VARACTOR_MID = 0.37
VARACTOR_SPAN = 0.27
VARACTOR_Q = 30.0

# MIM capacitance against typical for a 6.3 um unit, from the kit's area and edge terms
MIM_CORNER = {"tt": 1.0, "ss_hot": 1.149, "ss_cold": 1.149, "ff_cold": 0.864}

# Short-channel noise constants (velocity saturation field times minimum length)
NOISE_GAMMA = 2.0
NOISE_DELTA = 4.0
ESAT_L_V = {"nfet": 0.8, "pfet": 3.0}

# Current-limited swing of a complementary pair driven by a square current
SWITCHING_GAIN = 4 / math.pi


class FitError(Exception):
    pass


def load_fit(path=FIT):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FitError(f"device fit {path} is missing; run sizer/fit_devices.py")
    except json.JSONDecodeError as err:
        raise FitError(f"device fit {path} is not valid JSON: {err}")
    if not isinstance(data, dict) or not str(data.get("generated", "")).startswith("by "):
        raise FitError(f"device fit {path} has no 'generated' field")
    try:
        for corner in Q_CORNER:
            for device in ("nfet", "pfet"):
                entry = data["corners"][corner][device]
                for key in ("gm_over_id", "gds_over_id", "node_cap_f_per_um"):
                    coef = float(entry[key]["coef"])
                    float(entry[key]["exp"])
                    if not coef > 0:
                        raise FitError(f"device fit {path}: {corner} {device} {key} is not positive")
                if not float(entry["flicker_v2_um2"]) > 0:
                    raise FitError(f"device fit {path}: {corner} {device} flicker_v2_um2 is not positive")
    except (KeyError, TypeError, ValueError) as err:
        raise FitError(f"device fit {path} lacks {err} for a corner or device")
    return data


def monomial(coef, **exps):
    return Posynomial([(coef, exps)])


def gamma_dc_from_bench(model):
    # Refer the bench's nfet flicker phase noise to its own tank charge
    point = {"itail": 2 * BENCH_NFET["current_a"], "wn": BENCH_NFET["w_um"], "ln": BENCH_NFET["l_um"]}
    density = 0.5 * model.flicker("tt", "nfet").value(point)
    charge = BENCH_TANK_F * BENCH_AMPLITUDE_V
    noise = 10 ** (BENCH_NFET_FLICKER_DBC / 10)
    return math.sqrt(noise * 8 * math.pi ** 2 * F_OFFSET ** 2 * charge ** 2 / density)


class CoreModel:
    def __init__(self, fit, spec=SPEC):
        self.fit = fit["corners"]
        self.spec = spec
        self.w0 = 2 * math.pi * F_TARGET
        self.w_low = 2 * math.pi * F_LOW
        self.w_high = 2 * math.pi * F_HIGH
        self.gamma_dc = gamma_dc_from_bench(self)

    # Device figures as monomials of the variables
    # Only the nfet pair's channel length is free. The pfet pair stays at minimum length for headroom.
    def length(self, device):
        return monomial(1.0, ln=1) if device == "nfet" else monomial(L_MIN_UM)

    def density(self, device):
        width = "wn" if device == "nfet" else "wp"
        return monomial(0.5e6 / L_MIN_UM, itail=1, **{width: -1}) * self.length(device)

    def ratio(self, corner, device, key):
        entry = self.fit[corner][device][key]
        return entry["coef"] * self.density(device) ** entry["exp"]

    def gm(self, corner, device):
        return self.ratio(corner, device, "gm_over_id") * monomial(0.5, itail=1)

    def gds(self, corner, device):
        return self.ratio(corner, device, "gds_over_id") * monomial(0.5 * L_MIN_UM, itail=1) / self.length(device)

    def node_cap(self, corner, device):
        width = "wn" if device == "nfet" else "wp"
        return self.ratio(corner, device, "node_cap_f_per_um") * monomial(1 / L_MIN_UM, **{width: 1}) * self.length(device)

    def flicker(self, corner, device):
        # Drain flicker density of one device at the offset, from the gate-referred coefficient
        width = "wn" if device == "nfet" else "wp"
        area = monomial(1.0, **{width: 1}) * self.length(device)
        coefficient = self.fit[corner][device]["flicker_v2_um2"]
        return coefficient / F_OFFSET * self.gm(corner, device) ** 2 / area

    # Differential tank capacitances
    def device_cap(self, corner="tt"):
        return 0.5 * (self.node_cap(corner, "nfet") + self.node_cap(corner, "pfet"))

    def switch_off_cap(self):
        return monomial(0.5 * SWITCH_UM_PER_PF * 1e12 * SWITCH_OFF_F_PER_UM, cu=1)

    def unit_step(self):
        # Difference of on and off halves, kept as a monomial through the fixed ratio
        fraction = 1 - SWITCH_UM_PER_PF * 1e12 * SWITCH_OFF_F_PER_UM
        return monomial(0.5 * fraction, cu=1)

    def fixed_cap(self):
        return (self.device_cap() + (C_LOAD_SIDE + C_WIRING_SIDE + C_EXCESS_SIDE) / 2 + monomial(VARACTOR_MID / 2, cv=1)
                + 31 * self.switch_off_cap())

    # Losses
    def tank_conductance(self, corner, omega, code):
        inductor = monomial(self.w0 / (Q_CORNER[corner] * omega ** 2), ind=-1)
        bank = monomial(omega * code * 0.5 / BANK_Q, cu=1)
        varactor = monomial(omega * VARACTOR_MID * 0.5 / VARACTOR_Q, cv=1)
        return inductor + bank + varactor

    def device_conductance(self, corner):
        return 0.5 * (self.gds(corner, "nfet") + self.gds(corner, "pfet"))

    # Phase noise at typical and mid-bank, 1/f^2 region
    def phase_noise(self):
        kt4 = 4 * BOLTZMANN * (273.15 + TEMP_C["tt"])
        tank = self.tank_conductance("tt", self.w0, 16)
        channel = 0
        gate = 0
        for device in ("nfet", "pfet"):
            saturation = ESAT_L_V[device] / L_MIN_UM * self.length(device)
            channel = channel + 0.5 * NOISE_GAMMA * monomial(1.0, itail=1) / saturation
            cgs = self.node_cap("tt", device) * 0.5
            gate = gate + 0.5 * NOISE_DELTA * self.w0 ** 2 * saturation / 5 * cgs ** 2 * monomial(1.0, itail=-1)
        charge = monomial(SWITCHING_GAIN * Q_CORNER["tt"] / self.w0, itail=1)
        white = GAMMA_RMS ** 2 * kt4 * (tank + channel + gate)
        return (white + self.gamma_dc ** 2 * self.pair_flicker()) / (8 * math.pi ** 2 * F_OFFSET ** 2) / charge ** 2

    # Differential flicker density of the nfet pair, half of one device's as for the channel noise
    def pair_flicker(self):
        return 0.5 * self.flicker("tt", "nfet")

    def problem(self):
        spec = self.spec
        ineq = []

        # Loop gain at both bank ends and every corner
        for corner in Q_CORNER:
            need = spec["loop_gain_tt"] if corner == "tt" else spec["loop_gain_corner"]
            for omega, code in ((self.w_high, 0), (self.w_low, 31)):
                loss = self.tank_conductance(corner, omega, code) + self.device_conductance(corner)
                ineq.append(need * loss / self.gm(corner, "nfet"))

        # Amplitude, current limited
        # Hold ss_hot at code 31, where the inductor's Q is lowest
        w_code31 = 2 * math.pi * F_CODE31_SS_HOT
        for corner, volts, omega, code in (("tt", spec["amplitude_tt_v"], self.w0, 16),
                                           ("ss_hot", spec["amplitude_ss_hot_v"], w_code31, 31)):
            loss = self.tank_conductance(corner, omega, code)
            ineq.append(volts * loss / monomial(SWITCHING_GAIN, itail=1))

        # Current density windows
        for device, key in (("nfet", "nmos_density_ua_um"), ("pfet", "pmos_density_ua_um")):
            low, high = spec[key]
            ineq.append(low / self.density(device))
            ineq.append(self.density(device) / high)

        # Tank budget at mid-bank: the slack is filled by a fixed MIM
        ineq.append((self.fixed_cap() + 16 * self.unit_step()) / monomial(1.0, ctank=1))

        # Bank span in posynomial form
        ratio = ((1 + BANK_SPAN) / (1 - BANK_SPAN)) ** 2
        ineq.append((ratio - 1) * monomial(1.0, ctank=1) / ((15 + 16 * ratio) * self.unit_step()))

        # Varactor span against the largest tank
        largest = monomial(1.0, ctank=1) + 15 * self.unit_step()
        ineq.append(spec["varactor_span"] * largest / monomial(VARACTOR_SPAN / 2, cv=1))

        # Resonance at mid-bank and equal transconductance
        w16 = 2 * math.pi * F_CODE16
        eq = [monomial(w16 ** 2 * (1 - 1 / Q_CORNER["tt"] ** 2) ** -1, ind=1, ctank=1)]
        if spec["equal_gm"]:
            eq.append(self.gm("tt", "nfet") / self.gm("tt", "pfet"))

        bounds = {"itail": (0.5e-3, spec["tail_max_a"]), "ind": spec["inductance_h"],
                  "ln": (L_MIN_UM, 0.5), "wn": (20, 3000), "wp": (20, 3000),
                  "cu": (10e-15, 1e-12), "cv": (0.1e-12, 20e-12), "ctank": (0.5e-12, 10e-12)}
        return self.phase_noise(), ineq, eq, bounds

    def size(self):
        objective, ineq, eq, bounds = self.problem()
        point = solve(objective, ineq, eq, bounds)
        point["pn_dbc"] = 10 * math.log10(objective.value(point))
        return point


def report(model, point):
    lines = []
    tank = point["ctank"]
    parts = {
        "nfet pair": model.device_cap().value(point) - model.node_cap("tt", "pfet").value(point) / 2,
        "pfet pair": model.node_cap("tt", "pfet").value(point) / 2,
        "buffer": C_LOAD_SIDE / 2,
        "extracted wiring": C_WIRING_SIDE / 2,
        "large-signal excess": C_EXCESS_SIDE / 2,
        "varactor": VARACTOR_MID / 2 * point["cv"],
        "bank off": 31 * model.switch_off_cap().value(point),
        "bank on (code 16)": 16 * model.unit_step().value(point),
    }
    parts["fixed MIM"] = tank - sum(parts.values())
    lines.append("Tank capacitance at code 16, typical (differential)")
    for name, value in parts.items():
        lines.append(f"  {name:18s} {value * 1e15:7.1f} fF  {100 * value / tank:5.1f} %")

    # Lossy-tank resonance at the bank ends
    step = model.unit_step().value(point)
    qfactor = math.sqrt(1 - 1 / Q_CORNER["tt"] ** 2)
    for code in (0, 16, 31):
        cap = tank + (code - 16) * step
        freq = qfactor / (2 * math.pi * math.sqrt(point["ind"] * cap))
        lines.append(f"  f({code}) = {freq / 1e9:.3f} GHz")
    lines.append(f"  phase noise estimate at 1 MHz, typical: {point['pn_dbc']:.1f} dBc/Hz")
    charge = SWITCHING_GAIN * Q_CORNER["tt"] / model.w0 * point["itail"]
    flicker = model.gamma_dc ** 2 * model.pair_flicker().value(point) / (8 * math.pi ** 2 * F_OFFSET ** 2 * charge ** 2)
    lines.append(f"  nfet pair flicker at 1 MHz: {10 * math.log10(flicker):.1f} dBc/Hz with Gamma_dc {model.gamma_dc:.3f},"
                 f" channel {point['ln']:.3f} um")

    # Scale every MIM-borne part by the corner and take the pairs from the corner fit
    lines.append("Estimated f(code) in GHz at each corner")
    lines.append("  corner    " + "".join(f"{code:>8d}" for code in (0, 8, 16, 24, 31)))
    for corner in Q_CORNER:
        fixed = (C_LOAD_SIDE + C_WIRING_SIDE + C_EXCESS_SIDE) / 2
        mim = tank - model.device_cap().value(point) - fixed
        base = model.device_cap(corner).value(point) + fixed + MIM_CORNER[corner] * mim
        shift = math.sqrt(1 - 1 / Q_CORNER[corner] ** 2)
        row = []
        for code in (0, 8, 16, 24, 31):
            cap = base + MIM_CORNER[corner] * (code - 16) * step
            row.append(shift / (2 * math.pi * math.sqrt(point["ind"] * cap)) / 1e9)
        lines.append(f"  {corner:9s} " + "".join(f"{value:8.3f}" for value in row))
    return "\n".join(lines)


def main(argv):
    fit_path = Path(argv[1]) if len(argv) > 1 else FIT
    print(f"size_core: reading {fit_path.name}", flush=True)
    try:
        model = CoreModel(load_fit(fit_path))
        print("size_core: solving", flush=True)
        point = model.size()
    except (FitError, Infeasible) as err:
        print(f"size_core: {err}", file=sys.stderr)
        return 1

    print(report(model, point))
    sizes = {"generated": "by sizer/size_core.py from sizer/device_fit.json; do not edit",
             "wn_um": point["wn"], "wp_um": point["wp"], "ln_um": point["ln"], "lp_um": L_MIN_UM,
             "itail_a": point["itail"], "inductance_h": point["ind"],
             "bank_unit_f": point["cu"], "varactor_cmax_f": point["cv"], "ctank_f": point["ctank"],
             "fixed_mim_f": point["ctank"] - (model.fixed_cap() + 16 * model.unit_step()).value(point),
             "density_n_ua_um": model.density("nfet").value(point),
             "density_p_ua_um": model.density("pfet").value(point),
             "pn_1mhz_dbc": point["pn_dbc"]}
    SIZES.write_text(json.dumps(sizes, indent=1) + "\n")
    print(f"size_core: wrote {SIZES.name}")
    for key, value in sizes.items():
        if key != "generated":
            print(f"  {key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
