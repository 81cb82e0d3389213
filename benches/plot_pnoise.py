import math
import re
import sys
from pathlib import Path

from benches.plot_curves import CORNERS, NUMBER, run_log, save

TERMS = ("pn_cell_dbc", "pn_bias_dbc", "pn_1mhz_dbc")
LIMIT = -88.0       # dBc/Hz at 1 MHz from 440 MHz, the specification's


def read_terms(path):
    """The delay-cell term, the bias term and their sum, in dBc/Hz, from one pnoise run.

    The two terms are uncorrelated, so the printed sum must be their power sum.
    """
    text = Path(path).read_text()
    found = {}
    for name in TERMS:
        match = re.search(rf"(?m)^{name} = {NUMBER}\s*$", text)
        try:
            found[name] = float(match[1])
        except (TypeError, ValueError):
            sys.exit(f"{path}: no number for {name}")
    power = 10 * math.log10(10 ** (found["pn_cell_dbc"] / 10) + 10 ** (found["pn_bias_dbc"] / 10))
    if abs(power - found["pn_1mhz_dbc"]) > 0.05:
        sys.exit(f"{path}: the sum {found['pn_1mhz_dbc']} is not the power sum {power:.2f} of its terms")
    return found


def main(runs, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    width = 0.26
    for offset, (name, label) in enumerate(zip(TERMS, ("delay cell", "bias path (VBN)", "sum"))):
        values = [read_terms(run_log(runs, "pnoise", corner))[name] for corner in CORNERS]
        axes.bar([index + (offset - 1) * width for index in range(len(CORNERS))], [value + 110 for value in values],
                 width, bottom=-110, label=label)
    axes.axhline(LIMIT, color="0.3", linestyle="--", linewidth=1, label=f"{LIMIT:g} dBc/Hz")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(-110, -80)
    axes.set_ylabel("L(1 MHz) (dBc/Hz)")
    axes.set_title("Phase-noise estimate at 1 MHz from 440 MHz (model)", fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.plot_pnoise PNOISE_RUNS OUTPUT")
    main(*sys.argv[1:])
