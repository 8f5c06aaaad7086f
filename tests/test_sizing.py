# ----------------------------------------------------------------------------
# test_sizing.py : sizing table readers and lookups
# ----------------------------------------------------------------------------
import numpy
import pytest

from fridtc import sizing

CORNERS = ("tt", "ss", "ff")


# ---------------------------------------------------------------- synthetic tables
def gmid_table(folder, corner="tt"):
    """nfet table with id_per_w = 1e-4 * exp(-gm_id / 5) at L = 0.15 and 0.5."""
    rows = []
    for length in (0.15, 0.5):
        for vgs in numpy.arange(0.1, 1.8, 0.01):
            ratio = 30 - 15 * vgs
            rows.append([length, vgs, 1e-4 * numpy.exp(-ratio / 5), ratio, 1e10, 0.5])
    sizing.write_table(folder / f"gmid_nfet_01v8_{corner}.csv", sizing.GMID_COLUMNS, rows)


def inverter_table(folder, corner="tt"):
    """Rise 10 + 2 * load / wn and fall 14 + load / wn, so the worst edge changes with load/wn."""
    rows = [[wn, 2 * wn, load, 10 + 2 * load / wn, 14 + load / wn]
            for wn in (0.5, 1.0, 2.0, 4.0) for load in (5, 10, 20, 50)]
    sizing.write_table(folder / f"inverter_{corner}.csv", sizing.INVERTER_COLUMNS, rows)


def test_width_for_known_answer(tmp_path):
    gmid_table(tmp_path)
    expected = 10e-6 / (1e-4 * numpy.exp(-2))
    width = sizing.width_for("nfet_01v8", 0.15, 10, 10e-6, tables=tmp_path)
    assert width == pytest.approx(expected, rel=1e-3)
    assert sizing.width_for("sky130_fd_pr__nfet_01v8", 0.15, 10, 10e-6, tables=tmp_path) == width


def test_inverter_delay_known_answer(tmp_path):
    inverter_table(tmp_path)
    assert sizing.inverter_delay(1.0, 20, tables=tmp_path, edge="rise") == pytest.approx(50)
    assert sizing.inverter_delay(1.0, 20, tables=tmp_path, edge="fall") == pytest.approx(34)
    assert sizing.inverter_delay(1.0, 20, tables=tmp_path) == pytest.approx(42)
    assert sizing.inverter_delay(2.0, 15, tables=tmp_path, edge="rise") == pytest.approx(25)


def test_inverter_delay_worst_edge_both_orders(tmp_path):
    inverter_table(tmp_path)
    assert sizing.inverter_delay(4.0, 5, tables=tmp_path, edge="max") == pytest.approx(15.25)
    assert sizing.inverter_delay(0.5, 50, tables=tmp_path, edge="max") == pytest.approx(210)


def test_gmid_rows_known_answer():
    vgs = numpy.arange(0.1, 0.5, 0.01)
    center = 1e-9 * numpy.exp(vgs / 0.05)
    high, low = center * (1 + 0.2 * sizing.DRAIN_STEP), center * (1 - 0.2 * sizing.DRAIN_STEP)
    rows = sizing.gmid_rows(0.5, vgs, center, high, low, numpy.full(len(vgs), 1e-15))
    assert rows.shape == (len(vgs) - 2, len(sizing.GMID_COLUMNS))
    assert rows[:, 0] == pytest.approx(0.5)
    assert rows[:, 2] == pytest.approx(center[1:-1] / 5)
    assert rows[:, 3] == pytest.approx(20, rel=1e-3)
    assert rows[:, 4] == pytest.approx(20 * center[1:-1] / (2 * numpy.pi * 1e-15), rel=1e-3)
    assert rows[:, 5] == pytest.approx(0.2)


def test_crossing():
    x = numpy.array([1.0, 2.0, 3.0])
    assert sizing.crossing(x, numpy.array([4.0, 1.0, -2.0])) == pytest.approx(7 / 3)
    assert sizing.crossing(x, numpy.array([-1.0, -0.5, 1.5])) == pytest.approx(2.25)
    with pytest.raises(ValueError):
        sizing.crossing(x, numpy.array([1.0, 2.0, 3.0]))


# ---------------------------------------------------------------- bad input
def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.width_for("nfet_01v8", 0.15, 10, 1e-5, tables=tmp_path)
    with pytest.raises(FileNotFoundError):
        sizing.inverter_delay(1.0, 10, corner="nokit")


@pytest.mark.parametrize("text", [
    "l_um,vgs,id_per_w,gm_id,ft_hz,gds_id\n0.15,0.5,1e-6,10,1e9,0.5\n0.15,0.6,2e-6,9,1e9,0.5\n",
    f"{sizing.STAMP}\nl_um,vgs,id_per_w,gm_id\n0.15,0.5,1e-6,10\n",
    f"{sizing.STAMP}\nl_um,vgs,id_per_w,gm_id,ft_hz,gds_id\n0.15,0.5,1e-6,ten,1e9,0.5\n",
    f"{sizing.STAMP}\nl_um,vgs,id_per_w,gm_id,ft_hz,gds_id\n0.15,0.5,1e-6,10,1e9\n",
    f"{sizing.STAMP}\nl_um,vgs,id_per_w,gm_id,ft_hz,gds_id\n",
])
def test_garbled_table_raises(tmp_path, text):
    (tmp_path / "gmid_nfet_01v8_tt.csv").write_text(text)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_01v8", 0.15, 10, 1e-5, tables=tmp_path)


def test_out_of_range_raises(tmp_path):
    gmid_table(tmp_path)
    inverter_table(tmp_path)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_01v8", 0.15, 40, 1e-5, tables=tmp_path)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_01v8", 0.3, 10, 1e-5, tables=tmp_path)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_01v8", 0.15, 10, -1e-5, tables=tmp_path)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_03v3", 0.15, 10, 1e-5, tables=tmp_path)
    with pytest.raises(ValueError):
        sizing.inverter_delay(8.0, 10, tables=tmp_path)
    with pytest.raises(ValueError):
        sizing.inverter_delay(1.0, 10, tables=tmp_path, edge="worst")


# ---------------------------------------------------------------- committed tables
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", sizing.DEVICES)
def test_density_falls_with_gm_id(device, corner):
    for length in sizing.LENGTHS:
        densities = [sizing.id_per_w(device, length, ratio, corner) for ratio in (4, 6, 8, 10)]
        assert numpy.all(numpy.diff(densities) < 0)
        assert 1e-7 < densities[-1] < 1e-4


@pytest.mark.parametrize("corner", CORNERS)
def test_width_doubles_with_current(corner):
    for device in sizing.DEVICES:
        single = sizing.width_for(device, 0.3, 10, 20e-6, corner)
        assert sizing.width_for(device, 0.3, 10, 40e-6, corner) == pytest.approx(2 * single, rel=1e-9)


def test_pfet_weaker_than_nfet():
    for corner in CORNERS:
        assert sizing.width_for("pfet_01v8", 0.15, 10, 1e-4, corner) > \
            2 * sizing.width_for("nfet_01v8", 0.15, 10, 1e-4, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_grows_with_load_and_falls_with_width(corner):
    for edge in ("rise", "fall"):
        assert sizing.inverter_delay(1.0, 50, corner, edge) > 2 * sizing.inverter_delay(1.0, 5, corner, edge)
        assert sizing.inverter_delay(4.0, 20, corner, edge) < sizing.inverter_delay(1.0, 20, corner, edge)


def test_corner_order():
    delays = [sizing.inverter_delay(1.0, 20, corner) for corner in ("ff", "tt", "ss")]
    assert delays[0] < delays[1] < delays[2]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", sizing.DEVICES)
def test_gm_id_matches_slope(device, corner):
    table = sizing.read_table(sizing.TABLES / f"gmid_{device}_{corner}.csv", sizing.GMID_COLUMNS)
    for length in sizing.LENGTHS:
        match = numpy.isclose(table["l_um"], length)
        slope = numpy.gradient(numpy.log(table["id_per_w"][match]), table["vgs"][match])[1:-1]
        ratio = table["gm_id"][match][1:-1]
        moderate = (ratio > 3) & (ratio < 12)
        assert moderate.sum() > 10
        assert slope[moderate] == pytest.approx(ratio[moderate], rel=0.01)


def test_lookup_columns():
    fast = sizing.lookup("nfet_01v8", 0.15, 10, "ft_hz")
    assert 5e9 < fast < 1e11
    assert sizing.lookup("nfet_01v8", 1.0, 10, "ft_hz") < fast / 10
    assert sizing.lookup("nfet_01v8", 0.15, 8, "vgs") > sizing.lookup("nfet_01v8", 0.15, 12, "vgs")
    assert sizing.lookup("nfet_01v8", 1.0, 10, "gds_id") < sizing.lookup("nfet_01v8", 0.15, 10, "gds_id")
    with pytest.raises(ValueError):
        sizing.lookup("nfet_01v8", 0.15, 10, "gm_id")
