import sys
from pathlib import Path

from benches.plot_curves import save
from ringvco import wave
from ringvco.measure import MeasurementError

LEVEL = "0.2"
SHOWN = 60.0        # ns; the bias has settled and the ring runs at full swing well before
STATES = (("down", "from power-down"), ("inverted", "every stage inverted"))


def traces(path):
    """Time in ns, stage 4's differential, VBN, VBP, BIAS_OK and EN from one start-bench record."""
    columns = wave.read(path)
    names = ("v(xdut.outp)", "v(xdut.outn)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.bias_ok)", "v(en)")
    outp, outn, vbn, vbp, bias_ok, enable = (wave.column(columns, name) for name in names)
    return columns["time"] * 1e9, outp - outn, vbn, vbp, bias_ok, enable


def main(folder, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (ring, bias, logic) = plt.subplots(3, 1, figsize=(5, 4.6), dpi=90, sharex=True,
                                                gridspec_kw={"height_ratios": (2, 1.4, 1)})
    for number, (state, label) in enumerate(STATES):
        try:
            time, difference, vbn, vbp, bias_ok, enable = traces(Path(folder) / f"start_{LEVEL}_{state}.txt")
        except MeasurementError as error:
            sys.exit(f"plot_start: {error}")
        colour = f"C{number}"
        ring.plot(time, difference, linewidth=0.6, color=colour, label=label)
        bias.plot(time, vbn, linewidth=0.8, color=colour, label="VBN" if number == 0 else None)
        bias.plot(time, vbp, linewidth=0.8, color=colour, linestyle="--", label="VBP" if number == 0 else None)
        logic.plot(time, bias_ok, linewidth=0.8, color=colour)
        if number == 0:
            logic.plot(time, enable, linewidth=0.8, color="0.5", linestyle=":", label="EN")
    logic.plot([], [], color="0.3", linewidth=0.8, label="bias_ok")

    ring.set_ylabel("Stage 4 (V)")
    ring.set_title(f"Start-up at tt, VTUNE {LEVEL} V, extracted core", fontsize=9)
    bias.set_ylabel("Bias (V)")
    logic.set_ylabel("Logic (V)")
    logic.set_xlabel("Time (ns)")
    logic.set_xlim(0, SHOWN)
    for axes in (ring, bias, logic):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.plot_start START_RUN_FOLDER OUTPUT")
    main(*sys.argv[1:])
