# ----------------------------------------------------------------------------
# plots.py : datasheet plots from block simulations
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"


# ---------------------------------------------------------------- oscillator tuning
def vco_tuning(table, path, title="vco tuning, tt"):
    """Tuning curves of every band, frequency against control voltage."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for band in sorted(table):
        points = sorted(table[band])
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], marker=".", label=f"band {band}")
    axes.axhspan(2.96, 3.10, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# ---------------------------------------------------------------- lock transient
def lock_transient(run, path, title="lock run, tt, fitted oscillator and divider"):
    """Divider-minus-reference error and control voltage of one closed-loop run folder."""
    import numpy
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from fridtc import ngspice

    error = numpy.loadtxt(Path(run) / "phase_error.txt", ndmin=2)
    control = ngspice.read_wrdata(Path(run) / "vctrl.txt")
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    upper.plot(error[:, 0] * 1e6, error[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.6)
    upper.set_ylabel("div - ref_d (ps)")
    upper.grid(True, linewidth=0.3)
    upper.set_title(title, fontsize=10)
    lower.plot(control[0] * 1e6, control[1], linewidth=0.5)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def main(corner="tt"):
    from fridtc import corners, tuning

    vdd = corners.corners()[corner]["vdd"]
    cells = "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("vco", "coil"))
    points = [0.4 + step * (vdd - 0.8) / 8 for step in range(9)]
    table = tuning.sweep(corners.header(corner), cells, ROOT / "build" / "work" / "plots", range(8), points, vdd)
    vco_tuning(table, PLOTS / f"vco_tuning_{corner}.png", f"vco tuning, {corner}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["lock"]:
        lock_transient(sys.argv[2], PLOTS / "lock_tt.png")
    else:
        main(*sys.argv[1:])
