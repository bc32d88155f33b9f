# ---------------------------------------------------------------------------
# plots.py    small PNG plots for the datasheet
# ---------------------------------------------------------------------------

import numpy as np


def eye_png(t, v, t0, ui, t_from, t_to, path, title, centre=None, instants=()):
    """Eye diagram of v folded over two UI, with the eye centre and sampling instants marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    span = 2 * ui
    start = t0 + np.ceil((t_from - t0) / span) * span
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    trace = start
    while trace + span <= t_to:
        window = (t >= trace) & (t <= trace + span)
        ax.plot((t[window] - trace) * 1e12, v[window] * 1e3, color="tab:blue",
                linewidth=0.4, alpha=0.5)
        trace += span

    # markers
    if centre is not None:
        for k in range(3):
            x = ((centre - t0) % ui + k * ui)
            if x <= span:
                ax.axvline(x * 1e12, color="tab:green", linewidth=0.8, linestyle="--")
    for instant in instants:
        ax.axvline(((instant - t0) % span) * 1e12, color="tab:red", linewidth=0.8)

    ax.set_xlim(0, span * 1e12)
    ax.set_xlabel("time in two UI (ps)")
    ax.set_ylabel("differential voltage (mV)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    save_small(fig, path)
    plt.close(fig)


def save_small(fig, path, colours=64):
    """PNG with a reduced palette, so the committed plots stay small."""
    from io import BytesIO
    from PIL import Image

    buffer = BytesIO()
    fig.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colours).save(path, optimize=True)
