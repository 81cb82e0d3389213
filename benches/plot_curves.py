import io
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NUMBER = r"([0-9.eE+-]+)"


def read_curve(path, prefix="f_"):
    """(VTUNE, MHz) pairs from the PREFIXnn_mhz lines that a bench printed at one corner.

    The curve bench prints f_nn_mhz; the model bench prints its own frequencies as model_f_nn_mhz.
    """
    pattern = re.compile(rf"{re.escape(prefix)}(\d\d)_mhz = {NUMBER}")
    points = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith(prefix):
            continue
        match = pattern.fullmatch(line.strip())
        try:
            points.append((int(match[1]) / 10, float(match[2])))
        except (TypeError, ValueError):
            sys.exit(f"{path}: cannot read '{line.strip()}'")
    if len(points) < 2:
        sys.exit(f"{path}: fewer than two curve points")
    return sorted(points)


def run_log(folder, bench, corner):
    """The command log of a bench at one corner under a signoff output folder.

    folder may hold {corner} (build/h5_push_{corner}), have a subfolder for each corner
    (build/curves/tt), or hold every corner itself.
    """
    if "{corner}" in folder:
        folder = folder.format(corner=corner)
    elif (Path(folder) / corner).is_dir():
        folder = Path(folder) / corner
    return Path(folder) / "spec" / bench / corner / "command.log"


def save(figure, output, colours=64):
    """The figure as a palette PNG, which keeps a plot of a few thousand ring cycles to tens of kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=colours).save(output, optimize=True)


def model_curve(folder, corner, levels):
    """The model's frequencies at the curve bench's tuning voltages; exits if the two disagree on them."""
    points = read_curve(run_log(folder, "model", corner), "model_f_")
    if [level for level, _ in points] != levels:
        sys.exit(f"{corner}: the model bench gives VTUNE {[level for level, _ in points]}, the curve bench {levels}")
    return points


def main(build, output, models=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if models:
        figure, (axes, error) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": (2.6, 1)})
    else:
        figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for number, corner in enumerate(CORNERS):
        colour = f"C{number}"
        points = read_curve(run_log(build, "curve", corner))
        axes.plot(*zip(*points), marker="o", markersize=3, color=colour, label=corner)
        if models:
            model = model_curve(models, corner, [level for level, _ in points])
            axes.plot(*zip(*model), linestyle="--", linewidth=1, color=colour)
            error.plot([level for level, _ in points], [100 * (modelled / simulated - 1) for (_, simulated), (_, modelled) in zip(points, model)],
                       marker="o", markersize=2, linewidth=0.8, color=colour)
    axes.axhspan(400, 480, color="0.9", zorder=0)
    axes.set_ylabel("Frequency (MHz)")
    if models:
        axes.plot([], [], linestyle="--", linewidth=1, color="0.3", label="model")
        axes.set_title("Tuning curve, extracted core (solid) and model (dashed)", fontsize=9)
        error.set_ylabel("Model error (%)")
        error.set_xlabel("VTUNE (V)")
        error.grid(True, linewidth=0.3)
    else:
        axes.set_title("Tuning curve, extracted core, at each corner's VDD", fontsize=9)
        axes.set_xlabel("VTUNE (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 -m benches.plot_curves CURVE_RUNS OUTPUT [MODEL_RUNS]")
    main(*sys.argv[1:])
