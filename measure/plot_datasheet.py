"""Plots of the datasheet: slot steps over the corners, loop gain, offset samples and the model's slot errors."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import plot_frame  # noqa: E402
from measure.frame import CELLS, COLUMNS  # noqa: E402
from measure.slot import DOWN, DOWN_REFERENCE, UP, UP_REFERENCE, first_rises, held_output  # noqa: E402
from measure.stability import MODES, margins  # noqa: E402
from measure.waves import FULL_SCALE_V, MeasureError, crossings, read_samples, read_table  # noqa: E402

DPI = 90
BEFORE_NS = 3.0
ZOOM_PCT = 1.5
LARGEST_BYTES = 80_000


def save(figure, png):
    png = Path(png)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    if png.stat().st_size > LARGEST_BYTES:
        raise MeasureError(f"{png}: {png.stat().st_size} bytes, more than {LARGEST_BYTES}")


def frame(folder, png, settle_ns):
    plot_frame.plot(folder, png, settle_ns)
    if Path(png).stat().st_size > LARGEST_BYTES:
        raise MeasureError(f"{png}: more than {LARGEST_BYTES} bytes")


# SLOT STEPS

def steps(folders, settle_ns, png):
    """Output and error of the full-scale changes up and down up to the next bus reset, one trace a corner."""
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for corner, folder in folders.items():
        table = read_table(Path(folder) / "frame.txt", COLUMNS)
        written = read_samples(Path(folder) / "written.txt", CELLS)
        rises = first_rises(table, DOWN_REFERENCE + 1)
        up_reference = held_output(table, rises, UP_REFERENCE)
        down_reference = held_output(table, rises, DOWN_REFERENCE)
        gain = (up_reference - down_reference) / (written[UP_REFERENCE] - written[DOWN_REFERENCE])
        resets = crossings(table["time"], table["reset_tg"], np.median(table["supply"]) / 2)
        for column, (cell, reference_cell, reference) in enumerate(((UP, UP_REFERENCE, up_reference),
                                                                     (DOWN, DOWN_REFERENCE, down_reference))):
            time_ns = (table["time"] - rises[cell]) * 1e9
            following = resets[resets > rises[cell]]
            if not len(following):
                raise MeasureError(f"{folder}: no bus reset after the select of cell {cell}")
            span = (time_ns >= -BEFORE_NS) & (table["time"] <= following[0])
            expected = reference + gain * (written[cell] - written[reference_cell])
            error = (table["out"][span] - expected) / gain / FULL_SCALE_V * 100
            axes[0, column].plot(time_ns[span], table["out"][span], lw=0.9, label=corner)
            axes[1, column].plot(time_ns[span], error, lw=0.9, label=corner)
    for column, title in enumerate(("full-scale change up", "full-scale change down")):
        axes[0, column].set_title(title, fontsize=9)
        axes[0, column].set_ylabel("out (V)")
        axis = axes[1, column]
        axis.set_ylim(-ZOOM_PCT, ZOOM_PCT)
        axis.axhspan(-0.5, 0.5, color="0.9", zorder=0)
        axis.axvline(settle_ns, color="0.4", lw=0.8, ls="--")
        axis.set_ylabel("error (% FS)")
        axis.set_xlabel("time from select (ns)")
        for row in range(2):
            axes[row, column].grid(lw=0.3)
    axes[0, 0].legend(fontsize=7, loc="lower right")
    save(figure, png)


# LOOP GAIN

def loop_cases(figures):
    """(mode, level) at mid-scale and at the least phase margin of each mode."""
    cases = []
    for mode in MODES:
        margins = {name[len(f"pm_{mode}_"):-len("_deg")]: value for name, value in figures.items()
                   if name.startswith(f"pm_{mode}_") and name.endswith("_deg")}
        if "mid" not in margins:
            raise MeasureError(f"no pm_{mode}_mid_deg among the stability figures")
        least = min(margins, key=margins.get)
        cases += [(mode, "mid")] + [(mode, least)] * (least != "mid")
    return cases


def loop_gain(folder, figures, png):
    cases = loop_cases(figures)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for mode, level in cases:
        table = read_table(Path(folder) / f"loop_{mode}_{level}.txt", ("frequency", "loop_re", "loop_im"))
        gain = table["loop_re"] + 1j * table["loop_im"]
        angle = np.degrees(np.unwrap(np.angle(gain)))
        angle -= 360 * np.round(angle[0] / 360)
        crossover, margin, _ = margins(table["frequency"], table["loop_re"], table["loop_im"])
        label = f"{mode} {level}: {crossover / 1e6:.0f} MHz, {margin:.1f} deg"
        line, = magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), lw=0.9, label=label)
        phase.semilogx(table["frequency"], angle, lw=0.9, color=line.get_color())
    magnitude.axhline(0, color="0.4", lw=0.6)
    phase.axhline(-180, color="0.4", lw=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(lw=0.3, which="both")
    save(figure, png)
    return cases


# OFFSET

def offsets(samples, levels, png):
    """Histogram of each level's input-referred offset over the samples [(seed, {name: mV})]."""
    figure, axis = plt.subplots(figsize=(6, 3.2))
    values = {name: np.array([one[name] for _, one in samples]) for name, _ in levels}
    every = np.concatenate(list(values.values()))
    bins = np.linspace(every.min(), every.max(), 16)
    for name, label in levels:
        axis.hist(values[name], bins=bins, histtype="step", lw=1.2,
                  label=f"{label}: sigma {np.std(values[name], ddof=1):.2f} mV")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel(f"samples of {len(samples)}")
    axis.legend(fontsize=7)
    axis.grid(lw=0.3)
    save(figure, png)


# MODEL

def model_errors(errors, png):
    """Distribution of every slot's error and of each frame's worst slot, both modes."""
    figure, (slots, frames) = plt.subplots(1, 2, figsize=(8, 3.2))
    largest = max(float(found.max()) for found in errors.values())
    bins = np.linspace(0, largest * 1.02, 41)
    for mode, found in errors.items():
        slots.hist(found.ravel(), bins=bins, histtype="step", lw=1.1, label=f"{mode}, {found.size:,} slots")
        frames.hist(found.max(axis=1), bins=bins, histtype="step", lw=1.1, label=f"{mode}, {len(found):,} frames")
    slots.set_yscale("log")
    slots.set_ylabel("slots")
    frames.set_ylabel("frames")
    slots.set_title("every slot", fontsize=9)
    frames.set_title("worst slot of a frame", fontsize=9)
    for axis in (slots, frames):
        axis.set_xlabel("slot error (% FS)")
        axis.legend(fontsize=7)
        axis.grid(lw=0.3)
    save(figure, png)
