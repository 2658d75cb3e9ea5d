"""Longer model records from a parameter file that the model bench wrote: more frames in each mode."""

import argparse

from measure.waves import main_guard, report
from model import frames, parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json from a model bench run folder")
    parser.add_argument("--frames", type=int, default=20000)
    parser.add_argument("--seed", type=int, default=frames.FRAME_SEED)
    args = parser.parse_args()
    fitted = parameters.load(args.parameters)
    figures = {}
    for mode in ("fast", "slow"):
        for name, number in frames.random_frames(fitted, mode, args.frames, args.seed).items():
            figures[f"frames_{mode}_{name}"] = number
    report(figures)


if __name__ == "__main__":
    main_guard(main)
