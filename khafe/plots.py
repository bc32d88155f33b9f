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
    ax.set_title(title, fontsize=8)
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


def training_png(trace, path, title):
    """Tap and phase codes against word clocks, from the training's code trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = np.asarray(trace, dtype=float)
    # traces written before the skew trim carry eleven fields
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] not in (11, 12):
        raise ValueError("the trace needs two or more rows of eleven or twelve fields")
    words = np.append(rows[:, 0], rows[-1, 0]) / 1e3
    fig, (taps, phases) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for tap in range(5):
        taps.step(words, np.append(rows[:, 3 + tap], rows[-1, 3 + tap]), where="post",
                  linewidth=0.8, label=f"tap {tap}")
    taps.set_ylabel("tap code")
    taps.legend(fontsize=7, ncol=5, loc="lower right")
    columns = [(8, "data phase"), (9, "monitor phase"), (10, "threshold"), (11, "skew trim")]
    for column, name in columns[:rows.shape[1] - 8]:
        phases.step(words, np.append(rows[:, column], rows[-1, column]), where="post",
                    linewidth=0.8, label=name)
    phases.set_ylabel("code (select adds 64)")
    phases.set_xlabel("word clocks (thousands)")
    phases.legend(fontsize=7, ncol=4, loc="upper right")

    # steps of the sequencer
    names = ["idle", "offset", "phase", "delay", "lms", "recentre", "scan", "done"]
    changes = np.flatnonzero(np.diff(rows[:, 1])) + 1
    labelled = -np.inf
    for index in changes:
        for axis in (taps, phases):
            axis.axvline(words[index], color="grey", linewidth=0.4)
        # steps shorter than 3 % of the run share one label
        if words[index] - labelled > 0.03 * words[-1]:
            taps.text(words[index], taps.get_ylim()[1], names[int(rows[index, 1]) & 7],
                      fontsize=6, rotation=90, va="top", ha="right")
            labelled = words[index]
    for axis in (taps, phases):
        axis.grid(True, linewidth=0.3)
    taps.set_title(title, fontsize=9)
    fig.tight_layout()
    save_small(fig, path)
    plt.close(fig)


def bathtub_png(curves, target, path, title):
    """Error rate against sampling instant for each slicer, the target and trained instants marked.

    curves holds (name, instants in UI, error rates, trained instant in UI) for each slicer.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    floor = 1e-20
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (name, x, ber, trained), colour in zip(curves, ("tab:blue", "tab:orange")):
        ax.semilogy(x, np.clip(ber, floor, None), color=colour, linewidth=1.0,
                    label=f"{name} slicer")
        ax.axvline(trained, color=colour, linewidth=0.8, linestyle="--")
    ax.axhline(target, color="tab:red", linewidth=0.8)
    ax.text(ax.get_xlim()[0], target, f" {target:g}", color="tab:red", fontsize=7, va="bottom")

    ax.set_ylim(floor, 1)
    ax.set_xlabel("sampling instant from the trained even instant (UI)")
    ax.set_ylabel("bit error rate")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    save_small(fig, path)
    plt.close(fig)
