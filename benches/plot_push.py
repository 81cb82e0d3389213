import re
import sys
from pathlib import Path

from benches.plot_curves import CORNERS, NUMBER, run_log, save

SUPPLIES = (1.62, 1.80, 1.98)
REFERENCE = 1.80
LIMIT = 3.0         # %/V, the specification's static pushing


def read_push(path):
    """{VDD: MHz} from the f_162_mhz, f_180_mhz and f_198_mhz lines of one push run."""
    text = Path(path).read_text()
    found = {}
    for supply in SUPPLIES:
        name = f"f_{round(supply * 100)}_mhz"
        match = re.search(rf"(?m)^{name} = {NUMBER}\s*$", text)
        try:
            found[supply] = float(match[1])
        except (TypeError, ValueError):
            sys.exit(f"{path}: no number for {name}")
        if not found[supply] > 0:
            sys.exit(f"{path}: {name} is not positive")
    return found


def relative(frequencies, reference=REFERENCE):
    """Each frequency as its percent change from the one at the reference supply."""
    base = frequencies[reference]
    return {supply: 100.0 * (value / base - 1.0) for supply, value in sorted(frequencies.items())}


def main(runs, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        change = relative(read_push(run_log(runs, "push", corner)))
        axes.plot(list(change), list(change.values()), marker="o", markersize=3, label=corner)
    ends = [SUPPLIES[0], SUPPLIES[-1]]
    for sign in (1, -1):
        axes.plot(ends, [sign * LIMIT * (supply - REFERENCE) for supply in ends], color="0.5", linestyle=":", linewidth=1,
                  label=f"±{LIMIT:g} %/V" if sign > 0 else None)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Frequency change from 1.80 V (%)")
    axes.set_title("Static pushing at 440 MHz, VTUNE held, extracted core", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.plot_push PUSH_RUNS OUTPUT")
    main(*sys.argv[1:])
