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


# ---------------------------------------------------------------- model against transistors
def model_lock(run, log, parameters, path, title="lock run, tt: model and transistors"):
    """Settling run of the loop bench beside the model's run from the same preset state.

    run is the bench's lock-run folder and log its printed figures, which give
    the preset (band, control voltage, gain word) that both runs start from.
    """
    import json
    import numpy
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from fridtc import modelsim, ngspice
    from fridtc.benches import loop
    from fridtc.model import Corner

    printed = ngspice.figures(Path(log).read_text())
    corner = Corner(json.loads(Path(parameters).read_text()))
    lock = dict(ratio=loop.RATIO, band=int(printed["lock_band"]), vctrl=printed["lock_vctrl_v"],
                gain=printed["gain_word"])
    rows = loop.from_first_comparison(Path(run), numpy.loadtxt(Path(run) / "phase_error.txt"), corner.vdd)
    measured = rows[:, 1]
    _, model, _ = modelsim.lock_run(corner, loop.model_preset(lock), lock["ratio"],
                                    start_error=measured[0], cycles=measured.size)
    cycles = numpy.arange(measured.size)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(cycles, measured * 1e12, marker=".", markersize=3, linewidth=0.6,
              label="transistors, fitted oscillator and divider")
    axes.plot(cycles, numpy.asarray(model) * 1e12, linewidth=1.0, label="edge-by-edge model")
    axes.set_xlabel("reference cycle from the pump's first comparison")
    axes.set_ylabel("div - ref_d (ps)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def model_tuning(parameters, path, title):
    """Tuning points of the model's block run, from its parameter file."""
    import json
    from fridtc.model import Corner

    corner = Corner(json.loads(Path(parameters).read_text()))
    vco_tuning(corner.tuning, path, title)


def main(corner="tt"):
    from fridtc import corners, tuning

    vdd = corners.corners()[corner]["vdd"]
    cells = "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in tuning.CELLS)
    points = [0.4 + step * (vdd - 0.8) / 8 for step in range(9)]
    table = tuning.sweep(corners.header(corner), cells, ROOT / "build" / "work" / "plots", range(8), points, vdd)
    vco_tuning(table, PLOTS / f"vco_tuning_{corner}.png", f"vco tuning, {corner}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["lock"]:
        lock_transient(sys.argv[2], PLOTS / "lock_tt.png")
    elif sys.argv[1:2] == ["model-lock"]:
        model_lock(sys.argv[2], sys.argv[3], ROOT / "tests" / "cases" / "model_tt.json",
                   PLOTS / "lock_model_tt.png")
    elif sys.argv[1:2] == ["model"]:
        name = sys.argv[2] if len(sys.argv) > 2 else "tt"
        model_tuning(ROOT / "tests" / "cases" / f"model_{name}.json",
                     PLOTS / f"model_tuning_{name}.png", f"vco tuning, model block run, {name}")
    else:
        main(*sys.argv[1:])
