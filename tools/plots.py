"""Datasheet plots from a sign-off run's folder (build/signoff/nutrec/spec by default)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.waveform import MeasurementError, crossings, load  # noqa: E402
from model.loop_margin import RATES, MarginError, read_figures, values_from, worst_margin  # noqa: E402

CORNERS = ["tt_1v20_27C", "ss_1v08_m40C", "ff_1v32_105C"]
STEP = re.compile(r"^step vctrl (\S+) f_mhz (\S+) td_ns (\S+)")
SIZE = (6.4, 3.6)

# the margin curve must pass this close to each margin that loop_pm printed
MARGIN_AGREEMENT_DEG = 0.1


class PlotError(Exception):
    pass


def tuning_curve(log):
    """VCTRL and frequency of each vco_tune step that oscillated."""
    points = []
    for line in Path(log).read_text().splitlines():
        match = STEP.match(line)
        if match:
            vctrl, frequency = float(match.group(1)), float(match.group(2))
            if frequency > 0:
                points.append((vctrl, frequency))
    if len(points) < 3:
        raise PlotError(f"{log}: fewer than three oscillating steps")
    return np.array(points)


def clock_periods(folder, vdd):
    columns = load(folder / "cdr.txt", ["line", "en", "rclk", "rdata", "lock", "idd"])
    rises = crossings(columns["time"], columns["rclk"], vdd / 2)
    if len(rises) < 3:
        raise PlotError(f"{folder}: RCLK does not toggle")
    return columns, rises


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "tools/plots.py", "Description": f"generated from {source}"})


def plot_tuning(spec, out, plt):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = tuning_curve(spec / "vco_tune" / corner / "run.log")
        axis.plot(curve[:, 0], curve[:, 1], marker=".", label=corner)
    axis.axhspan(6.4, 20, color="0.9", label="6.4 to 20 MHz")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(plt.matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(plt.matplotlib.ticker.NullFormatter())
    axis.set_yticks([4, 6.4, 10, 20, 40, 80])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out / "plot_tuning.png", spec / "vco_tune")


def plot_lock(spec, out, plt, corner="tt_1v20_27C"):
    folder = spec / "cdr16" / corner
    vdd = float(re.search(r"_(\d)v(\d\d)_", corner).expand(r"\1.\2"))
    columns, rises = clock_periods(folder, vdd)
    vctrl = load(folder / "vctrl.txt", ["vctrl"])
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], 5.4), sharex=True)
    axes[0].plot(vctrl["time"] * 1e6, vctrl["vctrl"])
    axes[0].set_ylabel("VCTRL (V)")
    axes[1].plot(rises[1:] * 1e6, np.diff(rises) * 1e9, ".", markersize=2)
    axes[1].axhline(62.5, color="0.5", linewidth=0.8)
    axes[1].set_ylabel("RCLK period (ns)")
    axes[1].set_ylim(0, 150)
    axes[2].plot(columns["time"] * 1e6, columns["lock"], label="LOCK")
    axes[2].plot(columns["time"] * 1e6, columns["en"], label="EN", alpha=0.6)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="center right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.set_xlim(0, 8)
    save(figure, out / "plot_lock.png", folder)


def plot_half_period(spec, out, plt):
    values = []
    for log in sorted((spec / "vco_duty").glob("tt_1v20_27C_sample_*/run.log")):
        text = read_figures([log]).get("half_diff_pct")
        if text is None:
            raise PlotError(f"{log}: no half_diff_pct")
        values.append(float(text))
    if len(values) < 2:
        raise PlotError(f"{spec / 'vco_duty'}: fewer than two mismatch samples")
    values = np.array(values)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=12, color="0.4")
    for edge in (values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1)):
        axis.axvline(edge, color="C1", linestyle="--")
    axis.set_xlabel(f"half-period difference (% of period), {len(values)} mismatch samples")
    axis.set_ylabel("samples")
    save(figure, out / "plot_half_period.png", spec / "vco_duty")


def margin_at_rate(values, rate):
    """Worst margin over the two pump currents, as loop_pm gives it: each current from the pump law at the
    rate's own VCTRL, with T0 and td of the nearer measured point."""
    return worst_margin(values, rate)[0]


def printed_margins(values, figures, source):
    """The margins that loop_pm printed, by rate, once the curve has been found to pass through them."""
    printed = {}
    for key, rate in RATES.items():
        text = figures.get(f"pm_{key}_deg")
        if text is None:
            raise PlotError(f"{source}: no pm_{key}_deg")
        printed[rate] = float(text)
        drawn = margin_at_rate(values, rate)
        if abs(drawn - printed[rate]) > MARGIN_AGREEMENT_DEG:
            raise PlotError(f"{source}: the curve gives {drawn:.2f} deg at {rate / 1e6:g} Mbit/s, "
                            f"loop_pm printed {printed[rate]:.2f}")
    return printed


def plot_margin(spec, out, plt):
    rates = np.linspace(6.4e6, 20e6, 69)
    figure, axis = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(CORNERS):
        command_log = spec / "loop_pm" / corner / "command.log"
        if not command_log.exists():
            raise PlotError(f"{command_log} is missing")
        figures = read_figures([command_log])
        values = values_from(figures)
        printed = printed_margins(values, figures, command_log)
        color = f"C{number}"
        axis.plot(rates / 1e6, [margin_at_rate(values, rate) for rate in rates], color=color, label=corner)
        axis.plot(np.array(list(printed)) / 1e6, list(printed.values()), "o", color=color, markersize=4)
    axis.plot([], [], "o", color="0.3", markersize=4, label="printed by loop_pm")
    axis.axhline(50, color="0.5", linewidth=0.8)
    axis.set_xlabel("bit rate (Mbit/s)")
    axis.set_ylabel("phase margin (deg)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, out / "plot_margin.png", spec / "loop_pm")


PLOTS = {"tuning": plot_tuning, "lock": plot_lock, "half_period": plot_half_period, "margin": plot_margin}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/nutrec/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default: all)")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        print(f"error: no plot named {', '.join(unknown)}", file=sys.stderr)
        return 1
    spec, out = Path(arguments.spec), Path(arguments.out)
    if not spec.is_dir():
        print(f"error: {spec} is not a folder", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for name in arguments.plots or list(PLOTS):
        try:
            PLOTS[name](spec, out, plt)
        except (PlotError, MeasurementError, MarginError, OSError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        plt.close("all")
        print(f"{name}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
