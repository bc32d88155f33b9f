# ---------------------------------------------------------------
# plot_loss.py    Plot the channel insertion loss table
# ---------------------------------------------------------------
"""Read the wrdata table of benches/channel_ac.sp and draw the loss curve."""

import argparse
import pathlib
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DEFAULT_OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "doc" / "channel_loss.png"


def read_table(path):
    """Return frequency (Hz) and loss (dB) columns, or raise ValueError."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and several rows, got {table.shape}")
    frequency, loss = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(frequency) > 0)):
        raise ValueError(f"{path}: frequencies must be finite and rising")
    return frequency, loss


def plot(frequency, loss, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue", linewidth=1.5)
    at_8g = np.interp(8e9, frequency, loss)
    axes.plot([8.0], [at_8g], "o", color="tab:red")
    axes.annotate(f"{at_8g:.2f} dB at 8 GHz", (8.0, at_8g), xytext=(10, -15),
                  textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Channel insertion loss, 50 ohm ports, pads included")
    axes.set_xlim(0, frequency[-1] / 1e9)
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table written by benches/channel_ac.sp")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        frequency, loss = read_table(arguments.table)
    except ValueError as error:
        print(f"plot_loss: {error}", file=sys.stderr)
        return 1
    plot(frequency, loss, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
