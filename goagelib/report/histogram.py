# Histograms of D

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

# equal bins between the least and greatest D
BINS = 20

# width of the one bin around a set of equal values, in percent
SINGLE_WIDTH = 1.0


def bin_edges(values, bins=BINS):
    """Edges of equal bins spanning the values, or one bin around equal values."""
    least, greatest = min(values), max(values)
    if least == greatest:
        return [least - SINGLE_WIDTH / 2, least + SINGLE_WIDTH / 2]
    width = (greatest - least) / bins
    return [least + width * step for step in range(bins)] + [greatest]


def plot(values, path, title, bins=BINS):
    """Draw one histogram of D in percent to a PNG and return the counts drawn and the edges."""
    if not values:
        raise ValueError(f"histogram {path} has no values")
    edges = bin_edges(values, bins)
    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    try:
        counts, _, _ = axes.hist(values, bins=edges, color="#4c72b0", edgecolor="black", linewidth=0.5)
        axes.set_xlabel("D = 1 - aged/fresh (%)")
        axes.set_ylabel("table entries")
        axes.set_title(title, fontsize=10)
        axes.grid(axis="y", linewidth=0.3)
        figure.tight_layout()
        figure.savefig(path, dpi=100)
    finally:
        plt.close(figure)
    return [int(count) for count in counts], edges
