"""Small PNG plots for the datasheet, drawn from bench results."""

import sys
from pathlib import Path

import numpy as np


def lock_transient(run_folder, output):
    """Phase error at the PFD inputs against time, transistors and model, from the loop bench's phase_error.txt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(run_folder) / "phase_error.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no transistor and model records")
    corner = path.read_text().split(":", 1)[0].lstrip("# ").strip()
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, marker=".", linewidth=1, label="transistors (schematic)")
    axis.plot(data[:, 0] * 1e9, data[:, 2] * 1e12, linewidth=1, label="model")
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-50, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("fb - ref at PFD (ps)")
    axis.set_title(f"Loop from a 400 ps step, {corner} corner")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def tuning_curves(run_folders, output):
    """Frequency against vctrl for every coarse band, from the vco bench's band runs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from haytank import oscillator

    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for folder, style in zip(run_folders, ("-", "--")):
        folder = Path(folder)
        for coarse in range(8):
            points = []
            for index, vctrl in enumerate(oscillator.VCTRL_POINTS):
                table = oscillator.read_run(folder, f"band_{coarse}_{index}")
                # judged over the run's own length after settling, as the bench judged it
                options = oscillator.window_options(table["time"][-1] - oscillator.SETTLE)
                points.append((vctrl, oscillator.oscillation(table, **options)["frequency"] / 1e9))
            voltages, frequencies = zip(*points)
            axis.plot(voltages, frequencies, style, color=f"C{coarse}", linewidth=1,
                      label=f"coarse {coarse}" if style == "-" else None)
    axis.axhspan(3.9, 4.1, color="grey", alpha=0.15)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Typical corner, fine 8: -40 C solid, 125 C dashed", fontsize=9)
    axis.legend(fontsize=6, ncol=2, loc="upper left")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


USAGE = """usage: python3 -m haytank.plots lock RUN_FOLDER OUTPUT.png
       python3 -m haytank.plots tuning RUN_FOLDER [RUN_FOLDER] OUTPUT.png"""


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "lock":
        lock_transient(arguments[1], arguments[2])
    elif len(arguments) in (3, 4) and arguments[0] == "tuning":
        tuning_curves(arguments[1:-1], arguments[-1])
    else:
        print(USAGE, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
