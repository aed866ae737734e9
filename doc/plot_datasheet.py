"""Honlo datasheet plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from phase_noise import CURVE_OFFSETS_HZ, curve_name  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
REFERENCE_NS = 25.0
TUNING = re.compile(r"tuning: code (\d+) f ([\d.eE+-]+) GHz span [\d.eE+-]+ % at the lowest vtune ([\d.eE+-]+) GHz "
                    r"at the highest ([\d.eE+-]+) GHz")
DECISION = re.compile(r"decision (\d+|final) cycle (\d+) count (\d+) code (\d+)")
FIGURE = re.compile(r"^(\w+) = ([\d.eE+-]+)\s*$", re.M)
SHARES = ("tank_white", "tank_flicker", "tail_white", "tail_flicker")
KVCO_CODES = (0, 16, 31)
KVCO_POINTS = 9


class PlotError(RuntimeError):
    pass


def read(runs, bench, corner, name):
    """A file of one bench's run at one corner, from the first run folder that holds it."""
    for folder in runs:
        path = folder / "spec" / bench / corner / name
        if path.is_file():
            return path.read_text(errors="replace")
    raise PlotError(f"no run folder holds spec/{bench}/{corner}/{name}")


def tuning_table(runs, corner):
    """Frequency at the middle, lowest and highest vtune for each code, in GHz."""
    rows = [tuple(float(word) for word in match.groups()) for match in TUNING.finditer(read(runs, "tuning", corner, "run.log"))]
    if len(rows) != 32:
        raise PlotError(f"the tuning run at {corner} printed {len(rows)} codes, not 32")
    return rows


def plot_codes(runs, folder):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = tuning_table(runs, corner)
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker=".", label=corner)
    axes.axhline(1.8, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Frequency at vtune = vdd/2, extracted core, tuning bench")
    axes.legend()
    axes.grid(alpha=0.3)
    return save(figure, folder / "datasheet_frequency_code.png")


def plot_tuning(runs, folder, code):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        row = tuning_table(runs, corner)[code]
        figures = dict(FIGURE.findall(read(runs, "tuning", corner, "run.log")))
        vdd = {"tt": 1.8, "ss_hot": 1.7, "ss_cold": 1.7, "ff_cold": 1.9}[corner]
        volts = [vdd / 2 - 0.43, vdd / 2, vdd / 2 + 0.43]
        axes.plot(volts, [row[2], row[1], row[3]], marker="o", label=corner)
        if "span_min_pct" not in figures:
            raise PlotError(f"the tuning run at {corner} printed no span_min_pct")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Fine tuning at code {code}, extracted core, tuning bench")
    axes.legend()
    axes.grid(alpha=0.3)
    return save(figure, folder / "datasheet_fine_tuning.png")


def plot_noise(runs, folder):
    figure, axes = plt.subplots(figsize=(6, 4))
    bottoms = [0.0] * len(CORNERS)
    totals = []
    for share in SHARES:
        values = []
        for corner in CORNERS:
            figures = dict(FIGURE.findall(read(runs, "phase_noise", corner, "command.log")))
            if f"share_{share}_pct" not in figures or "pn_1mhz_dbc" not in figures:
                raise PlotError(f"the phase_noise run at {corner} printed no share_{share}_pct or pn_1mhz_dbc")
            values.append(float(figures[f"share_{share}_pct"]))
            if share == SHARES[0]:
                totals.append(float(figures["pn_1mhz_dbc"]))
        axes.bar(CORNERS, values, bottom=bottoms, label=share.replace("_", " "))
        bottoms = [bottom + value for bottom, value in zip(bottoms, values)]
    for index, total in enumerate(totals):
        axes.text(index, 102, f"{total:.1f} dBc/Hz", ha="center", fontsize=8)
    axes.set_ylim(0, 125)
    axes.set_ylabel("share of the estimate (%)")
    axes.set_title("Phase noise at 1 MHz by source, estimate, extracted core")
    axes.legend(fontsize=8, loc="upper center", ncol=4)
    return save(figure, folder / "datasheet_phase_noise.png")


def kvco_curve(runs, corner, code):
    """vtune in V, frequency in GHz and KVCO between neighbouring points in MHz per V at one code."""
    figures = dict(FIGURE.findall(read(runs, "kvco", corner, "run.log")))
    try:
        volts = [float(figures[f"vtune_code{code}_point{index}_v"]) for index in range(KVCO_POINTS)]
        frequency = [float(figures[f"f_code{code}_point{index}_ghz"]) for index in range(KVCO_POINTS)]
        slope = [float(figures[f"kvco_code{code}_step{index}_mhz_per_v"]) for index in range(KVCO_POINTS - 1)]
    except KeyError as error:
        raise PlotError(f"the kvco run at {corner} printed no {error}")
    if float(figures.get("kvco_failed", 1)) != 0:
        raise PlotError(f"the kvco run at {corner} lost oscillation at some point")
    return volts, frequency, slope


def plot_kvco(runs, folder):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    colours = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for corner in CORNERS:
        for code, style in zip(KVCO_CODES, ("-", "--", ":")):
            volts, frequency, slope = kvco_curve(runs, corner, code)
            middles = [(low + high) / 2 for low, high in zip(volts, volts[1:])]
            top.plot(volts, frequency, style, marker=".", color=colours[corner], label=f"{corner}, code {code}")
            bottom.plot(middles, slope, style, marker=".", color=colours[corner])
    top.set_ylabel("frequency (GHz)")
    top.set_title("Frequency and KVCO against vtune, extracted core, kvco bench")
    top.legend(fontsize=6, ncol=2)
    top.grid(alpha=0.3)
    bottom.set_ylabel("KVCO (MHz/V)")
    bottom.set_xlabel("vtune (V)")
    bottom.grid(alpha=0.3)
    return save(figure, folder / "datasheet_kvco.png")


def plot_offset(runs, folder):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        figures = dict(FIGURE.findall(read(runs, "phase_noise", corner, "command.log")))
        names = [curve_name(offset) for offset in CURVE_OFFSETS_HZ]
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotError(f"the phase_noise run at {corner} printed no {', '.join(missing)}")
        axes.semilogx(CURVE_OFFSETS_HZ, [float(figures[name]) for name in names], marker="o",
                      label=f"{corner}, code {figures.get('code', '?')}")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise at the calibrated code, estimate, extracted core")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    return save(figure, folder / "datasheet_phase_noise_offset.png")


def plot_calibration(runs, folder):
    found = DECISION.findall(read(runs, "calibration", "tt", "run.log"))
    if len(found) != 7:
        raise PlotError(f"the calibration run printed {len(found)} decisions, not 7")
    times = [int(cycle) * REFERENCE_NS / 1e3 for _, cycle, _, _ in found]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.step([0.0] + times, [16] + [int(code) for *_, code in found], where="post", marker="o")
    top.set_ylabel("bank code")
    top.set_title("Whole-circuit calibration at tt, extracted core")
    top.grid(alpha=0.3)
    bottom.bar(times, [int(count) for _, _, count, _ in found], width=0.25)
    bottom.set_ylabel("count of the window")
    bottom.set_xlabel("time after enable (us)")
    bottom.grid(alpha=0.3)
    return save(figure, folder / "datasheet_calibration.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}", flush=True)
    return path


def main():
    if len(sys.argv) < 2:
        print("plot_datasheet: say the output folders of the signoff runs to plot", file=sys.stderr)
        return 2
    runs = [Path(argument) for argument in sys.argv[1:]]
    folder = Path(__file__).resolve().parent
    print(f"plot_datasheet: reading runs under {', '.join(map(str, runs))}", flush=True)
    try:
        plot_codes(runs, folder)
        plot_tuning(runs, folder, 16)
        plot_noise(runs, folder)
        plot_offset(runs, folder)
        plot_kvco(runs, folder)
        plot_calibration(runs, folder)
    except PlotError as error:
        print(f"plot_datasheet: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
