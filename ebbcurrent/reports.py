# ==============================================================================
#  reports.py  error histograms of the first-order estimates
# ==============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

METHODS = ("differential", "average")
LABELS = {"differential": "differential equation", "average": "average current"}


def signed_error_pct(estimate, measured):
    estimate = np.asarray(estimate, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if estimate.shape != measured.shape or estimate.size == 0:
        raise ValueError("estimates and measurements must pair up")
    if not (np.all(np.isfinite(estimate)) and np.all(measured > 0)):
        raise ValueError("estimates must be finite and measurements positive")
    return 100.0 * (estimate - measured) / measured


def first_order_histograms(groups, path, caption):
    """One panel a study; groups maps a study name to {method: errors in %}."""
    figure, axes = plt.subplots(1, len(groups), figsize=(3.2 * len(groups), 2.8), squeeze=False)
    for axis, (study, errors) in zip(axes[0], groups.items()):
        values = np.concatenate([errors[method] for method in METHODS])
        low, high = np.floor(values.min() / 5) * 5 - 5, np.ceil(values.max() / 5) * 5 + 5
        bins = np.arange(low, high + 2.5, 2.5)
        for method in METHODS:
            axis.hist(errors[method], bins=bins, alpha=0.6, label=LABELS[method])
        axis.axvline(0.0, color="black", linewidth=0.6)
        axis.set_title(f"{study} ({len(errors[METHODS[0]])} each)", fontsize=9)
        axis.set_xlabel("estimate error (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("count", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.text(0.01, 0.01, caption, fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
