"""Figures over the mismatch samples of a signoff sim run: offset statistics, and the spread of a frame.

signoff sim OUT keeps each sample in OUT/spec/BENCH/CORNER_sample_SEED/, with the deck that it ran (run.sp,
whose .option line holds the seed) and the output of the bench's post script (post.log), whose lines
'name = value' are the sample's figures.
"""

import argparse
import math
import re
from pathlib import Path

from measure.waves import MeasureError, main_guard, report

CONFIDENCE = 0.95
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) *= *(\S+)\s*$")


# CHI-SQUARE QUANTILES
# The interval of sigma needs quantiles of the chi-square distribution, which the standard library lacks.
# They are found exactly, to 1e-10 relative: the distribution function is the regularized lower incomplete
# gamma function P(k/2, x/2), summed as its power series below x = a + 1 and as the continued fraction of
# the upper function above (both converge fast there), and the quantile is found by bisection on it.

def _lower_gamma_series(a, x):
    term = total = 1.0 / a
    n = a
    while abs(term) > abs(total) * 1e-15:
        n += 1
        term *= x / n
        total += term
    return total * math.exp(-x + a * math.log(x) - math.lgamma(a))


def _upper_gamma_fraction(a, x):
    # modified Lentz evaluation of Q(a, x) = exp(-x) x^a / Gamma(a) / (x + 1 - a - 1(1-a)/(x + 3 - a - ...))
    tiny = 1e-300
    b = x + 1.0 - a
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2.0
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < 1e-15:
            break
    return math.exp(-x + a * math.log(x) - math.lgamma(a)) * h


def chi2_cdf(x, k):
    """Probability that a chi-square variable of k degrees of freedom is below x."""
    if k <= 0:
        raise MeasureError(f"{k} degrees of freedom")
    if x <= 0:
        return 0.0
    a, half = k / 2.0, x / 2.0
    if half < a + 1.0:
        return _lower_gamma_series(a, half)
    return 1.0 - _upper_gamma_fraction(a, half)


def chi2_quantile(p, k):
    """x at which the chi-square distribution of k degrees of freedom reaches p."""
    if not 0 < p < 1:
        raise MeasureError(f"probability {p} lies outside (0, 1)")
    low, high = 0.0, max(1.0, 2.0 * k)
    while chi2_cdf(high, k) < p:
        high *= 2.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if chi2_cdf(middle, k) < p:
            low = middle
        else:
            high = middle
        if high - low <= 1e-12 * high:
            break
    return 0.5 * (low + high)


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    """Interval of the true sigma, given the sample standard deviation of count normal values."""
    if count < 2:
        raise MeasureError("a sigma needs two samples or more")
    freedom, tail = count - 1, (1.0 - confidence) / 2.0
    return (sigma * math.sqrt(freedom / chi2_quantile(1.0 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2_quantile(tail, freedom)))


# READING THE SAMPLES

def read_figures(path):
    """{name: value} of the 'name = value' lines of a post script's output."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {match[1]} is not finite")
        if match[1] in figures:
            raise MeasureError(f"{path}:{number}: {match[1]} is printed twice")
        figures[match[1]] = value
    return figures


def read_seed(deck):
    """The ngspice seed of a deck that signoff wrote, which must load the kit's mismatch models."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    text = deck.read_text()
    seeds = re.findall(r"(?im)^\.option\s+seed=(\d+)", text)
    if len(seeds) != 1:
        raise MeasureError(f"{deck}: {len(seeds)} seed options, not one")
    if not re.search(r"(?im)^\.lib\s+\S+cornerMOShv\.lib\s+mos_\w+_mismatch\s*$", text):
        raise MeasureError(f"{deck}: the MOS models are not the mismatch ones")
    return int(seeds[0])


def read_run(folder, bench, count, names):
    """[(seed, {name: value})] of the count samples of bench, in seed order."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise MeasureError(f"{root}: no such folder")
    found = []
    for sample in sorted(root.glob("*_sample_*")):
        seed = read_seed(sample / "run.sp")
        if not sample.name.endswith(f"_sample_{seed}"):
            raise MeasureError(f"{sample}: the deck's seed is {seed}")
        figures = read_figures(sample / "post.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{sample}/post.log: no {', '.join(missing)}; see {sample}/run.log")
        found.append((seed, {name: figures[name] for name in names}))
    if len(found) != count:
        raise MeasureError(f"{root}: {len(found)} samples, expected {count}")
    return sorted(found)


# FIGURES

def statistics(values):
    """count, mean, sample sigma (n - 1) and its interval."""
    count = len(values)
    if count < 2:
        raise MeasureError("a sigma needs two samples or more")
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    if sigma == 0:
        raise MeasureError(f"all {count} samples are equal, so mismatch did not act")
    low, high = sigma_interval(sigma, count)
    return {"count": count, "mean": mean, "sigma": sigma, "sigma_low": low, "sigma_high": high}


OFFSET_LEVELS = (("input_mv", ""), ("input_bottom_mv", "bottom_"), ("input_top_mv", "top_"))


def offset_figures(samples):
    """Input-referred offset over the samples [(seed, {'input_mv': value, ...})], in mV: mid-scale, and
    the bottom and top thirds where the samples hold them."""
    figures = {"count": len(samples)}
    for name, prefix in OFFSET_LEVELS:
        if name not in samples[0][1]:
            if name == "input_mv":
                raise MeasureError("the samples hold no mid-scale offset (input_mv)")
            continue
        found = statistics([one[name] for _, one in samples])
        figures |= {f"{prefix}mean_mv": found["mean"], f"{prefix}sigma_mv": found["sigma"],
                    f"{prefix}sigma_low{CONFIDENCE * 100:.0f}_mv": found["sigma_low"],
                    f"{prefix}sigma_high{CONFIDENCE * 100:.0f}_mv": found["sigma_high"]}
    figures |= {"seed_first": samples[0][0], "seed_last": samples[-1][0]}
    return figures


def frame_figures(samples):
    """Each sample's seed, wrong slots, worst error and gain, then the worst over samples and the gain spread."""
    if not samples:
        raise MeasureError("no sample")
    figures = {}
    for number, (seed, one) in enumerate(samples, start=1):
        figures[f"sample{number}_seed"] = seed
        figures[f"sample{number}_wrong_slots"] = one["wrong_slots"]
        figures[f"sample{number}_worst_error_pct"] = one["worst_error_pct"]
        figures[f"sample{number}_gain"] = one["gain"]
    gains = [one["gain"] for _, one in samples]
    worst_slots = max(samples, key=lambda sample: sample[1]["wrong_slots"])
    worst_error = max(samples, key=lambda sample: sample[1]["worst_error_pct"])
    figures |= {
        "count": len(samples),
        "wrong_slots_max": worst_slots[1]["wrong_slots"],
        "wrong_slots_max_seed": worst_slots[0],
        "worst_error_pct": worst_error[1]["worst_error_pct"],
        "worst_error_seed": worst_error[0],
        "gain_min": min(gains),
        "gain_max": max(gains),
        "gain_spread": max(gains) - min(gains),
    }
    return figures


KINDS = {
    "offset": ("offset", ("input_mv", "input_bottom_mv", "input_top_mv"), offset_figures),
    "frame": ("frame_fast", ("wrong_slots", "worst_error_pct", "gain"), frame_figures),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="how many samples the run must hold")
    parser.add_argument("--out", help="a file that gets the same lines")
    args = parser.parse_args()
    bench, names, summary = KINDS[args.kind]
    figures = summary(read_run(args.folder, bench, args.samples, names))
    report(figures)
    if args.out:
        Path(args.out).write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


if __name__ == "__main__":
    main_guard(main)
