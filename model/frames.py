"""Random frames, the full-scale changes of the slot bench, and the linearity record, on the model."""

import numpy as np

from measure.linearity import endpoint_figures
from model.port import error_pct, read_slots

CELLS = 32
FULL_SCALE = 1.3
FRAME_SEED = 2026
HOLD_S = 1e-6
HOLD_PAUSE_S = 1.02e-6     # the clock stops for 1 us and 20 ns after a reference cell
LINEARITY_SLOT_S = 50e-9


def random_frames(parameters, mode, frames, seed=FRAME_SEED):
    """Worst slot error and its spread over frames of uniform random samples, each frame from idle."""
    storage, bus, core, timing = parameters.mode(mode)
    generator = np.random.default_rng(seed)
    samples = generator.uniform(-FULL_SCALE, FULL_SCALE, size=(frames, CELLS))
    read, settled = read_slots(storage, bus, core, timing, samples)
    gain = parameters.gain(mode)
    errors = np.abs(error_pct(read[:, :, 0], settled, gain))
    worst = errors.max(axis=1)
    return {
        "worst_pct": float(errors.max()),
        "frame_worst_median_pct": float(np.median(worst)),
        "frame_worst_p99_pct": float(np.percentile(worst, 99)),
        "slot_median_pct": float(np.median(errors)),
        "slot_p99_pct": float(np.percentile(errors, 99)),
        "slots_over_0p1_pct": float(np.mean(errors > 0.1) * 100),
    }


def slot_changes(parameters, mode="fast"):
    """The slot bench's two full-scale changes and their references held 1 us, judged as the
    bench judges them: cells -FS, +FS, +FS held, -FS, -FS held."""
    storage, bus, core, timing = parameters.mode(mode)
    written = np.array([-FULL_SCALE, FULL_SCALE, FULL_SCALE, -FULL_SCALE, -FULL_SCALE])
    holds = np.array([0, 0, HOLD_PAUSE_S, 0, HOLD_PAUSE_S])
    read, _ = read_slots(storage, bus, core, timing, written[None, :], holds, [timing.sample_s, HOLD_S])
    at_sample, held = read[0, :, 0], read[0, :, 1]
    gain = (held[2] - held[4]) / (written[2] - written[4])
    up = error_pct(at_sample[1], held[2] + gain * (written[1] - written[2]), gain)
    down = error_pct(at_sample[3], held[4] + gain * (written[3] - written[4]), gain)
    return {"error_pct": float(max(abs(up), abs(down))), "error_up_pct": float(up),
            "error_down_pct": float(down), "gain": float(gain)}


def linearity(parameters, mode="fast"):
    """32 levels read in order, each 50 ns and sampled 1 ns before the next slot, as the
    linearity bench reads them; endpoint deviation in % of full scale."""
    storage, bus, core, timing = parameters.mode(mode)
    written = np.linspace(-FULL_SCALE, FULL_SCALE, CELLS)
    holds = np.full(CELLS, LINEARITY_SLOT_S - timing.slot_s)
    instant = LINEARITY_SLOT_S - timing.select_s - 1e-9
    read, _ = read_slots(storage, bus, core, timing, written[None, :], holds, [instant])
    return endpoint_figures(written, read[0, :, 0])
