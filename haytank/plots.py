"""Small PNG plots for the datasheet, drawn from bench results."""

import sys
from pathlib import Path

import numpy as np


def lock_transient(run_folder, output):
    """Phase error at the PFD inputs against time, from the loop bench's phase_error.txt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(Path(run_folder) / "phase_error.txt", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ValueError(f"{run_folder}/phase_error.txt holds no phase-error record")
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, marker=".", linewidth=1)
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-50, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("fb - ref at PFD (ps)")
    axis.set_title("Transistor loop, typical corner (schematic)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "lock":
        print("usage: python3 -m haytank.plots lock RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    lock_transient(arguments[1], arguments[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
