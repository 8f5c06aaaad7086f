# ----------------------------------------------------------------------------
# test_tracking_rtl.py : divider-domain RTL against DividerLogic
# ----------------------------------------------------------------------------
import random
import shutil
import subprocess

import pytest

from fridtc import logicref, modulator, rtl

BENCH = rtl.RTL / "tb" / "fridtc_tracking_tb.sv"
TOP   = "fridtc_tracking_tb"
FAULT = rtl.ROOT / "tests" / "faults" / "code_gain_late.patch"
EDGES = 4000
STEP_AT = 3200
FIELDS = ("div_p", "dtc_code", "gain", "bb_trim")

# edge: lms_run, skew_run from that edge on
RUNS = ((0, 0, 0), (40, 1, 1), (1500, 0, 1), (1620, 1, 1), (2500, 1, 0), (2650, 1, 1))


# ---------------------------------------------------------------- stimulus
def run_bits(edges=EDGES):
    bits, schedule = [], list(RUNS)
    current = (0, 0)
    for edge in range(edges):
        while schedule and schedule[0][0] == edge:
            current = schedule.pop(0)[1:]
        bits.append(current)
    return bits


def early_signs(ratio, runs, seed=1):
    """Seeded bb_early bits in spells that lean with or against the residue sign,
    or hold the flop early or late on a share of the edges.

    The residue does not depend on the signs, so it is read from a copy of
    the reference run.
    """
    draw = random.Random(seed)
    logic = logicref.DividerLogic(ratio)
    signs = []
    for edge in range(len(runs)):
        if edge % 300 == 0:
            lean = draw.choice((0.0, 0.05, 0.3, 0.5, 0.7, 0.95, 1.0))
            held, early = draw.choice((0.0, 0.0, 0.5, 0.8)), draw.randrange(2)
        residue_high = logic.residue >> 15
        if draw.random() < held:
            signs.append(early)
        else:
            signs.append(residue_high if draw.random() < lean else 1 - residue_high)
        logic.on_div(0)
    return signs


def reference(ratio, signs, runs, ratio_to=None):
    """(div_p, dtc_code, gain, bb_trim) of DividerLogic after each edge."""
    logic = logicref.DividerLogic(ratio)
    rows, lms, skew = [], False, False
    for edge, (early, (lms_now, skew_now)) in enumerate(zip(signs, runs)):
        if ratio_to is not None and edge == STEP_AT:
            logic.set_channel(ratio_to)
        if lms_now and not lms:
            logic.start(lms=True, skew=bool(skew_now))
        logic.lms_run, logic.skew_run = bool(lms_now), bool(skew_now)
        lms, skew = lms_now, skew_now
        div_p, code = logic.on_div(early)
        rows.append((div_p, code, logic.gain, logic.bb_trim))
    return rows


# ---------------------------------------------------------------- Icarus
def run_rtl(folder, ratio, signs, runs, ratio_to=None, root=rtl.ROOT):
    """Rows of the RTL after each edge, one edge after reset ahead of the reference's first.

    The channel steps to ratio_to at the edge that the reference takes it at.
    """
    nint, frac = modulator.channel(ratio)
    frac_step = frac if ratio_to is None else modulator.channel(ratio_to)[1]
    folder.mkdir(parents=True, exist_ok=True)
    vectors = folder / "vectors.txt"
    lines = ["0000"] + [f"{early}{lms}{skew}{int(ratio_to is not None and edge >= STEP_AT)}"
                        for edge, (early, (lms, skew)) in enumerate(zip(signs, runs))]
    vectors.write_text("\n".join(lines) + "\n")
    vvp = rtl.compile_bench(folder, TOP, extra=[root / "rtl" / "tb" / BENCH.name],
                            parameters={"NINT": nint, "FRAC": frac, "FRAC_STEP": frac_step}, root=root)
    out = folder / "rows.txt"
    out.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={vectors}", f"+out={out}"],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise rtl.RtlError(f"bench did not finish:\n{done.stdout}{done.stderr}")
    cycles = rtl.figures(done.stdout, ("cycles",))["cycles"]
    return read_rows(out, cycles, len(lines))


def read_rows(path, cycles, expected):
    if cycles != expected:
        raise rtl.RtlError(f"{cycles} edges run, {expected} given")
    text = path.read_text().splitlines() if path.is_file() else []
    if len(text) != expected:
        raise rtl.RtlError(f"{path}: {len(text)} rows for {expected} edges")
    rows = []
    for number, line in enumerate(text):
        fields = line.split()
        if len(fields) != len(FIELDS) or not all(field.isdigit() for field in fields):
            raise rtl.RtlError(f"{path}: row {number} unreadable: {line!r}")
        rows.append(tuple(int(field) for field in fields))
    return rows


def mismatches(found, expected):
    """Edges and fields where the RTL differs from the reference."""
    if len(found) != len(expected):
        raise rtl.RtlError(f"{len(found)} RTL rows against {len(expected)} reference rows")
    return [(edge, name, got, want)
            for edge, (row, wanted) in enumerate(zip(found, expected))
            for name, got, want in zip(FIELDS, row, wanted) if got != want]


def compare(folder, ratio, ratio_to=None, root=rtl.ROOT):
    runs = run_bits()
    signs = early_signs(ratio, runs)
    found = run_rtl(folder, ratio, signs, runs, ratio_to, root)
    nint, _ = modulator.channel(ratio)
    first = (nint - 16, round(logicref.GAIN_RESET / logicref.GAIN_ONE), logicref.GAIN_RESET, 32)
    if found[0] != first:
        raise rtl.RtlError(f"first edge after reset wrote {found[0]}, not {first}")
    return found[1:], mismatches(found[1:], reference(ratio, signs, runs, ratio_to))


# ---------------------------------------------------------------- tests
# Listed miss: the logic reference has the coarse gain step, the reset word
# 234.0 and the new near-integer rules, and the RTL has not been changed to
# follow them yet (signoff/pending review_r26 and review_r29).
RTL_BEHIND = pytest.mark.xfail(strict=True, raises=(AssertionError, rtl.RtlError),
                               reason="RTL does not yet follow the coarse gain step, reset word and "
                                      "near-integer rules of the logic reference")


@RTL_BEHIND
@pytest.mark.parametrize("ratio, ratio_to", [(30.3, 30.32), (30 + 2 ** -9, None), (31.0, None)])
def test_rtl_follows_divider_logic_edge_for_edge(tmp_path, ratio, ratio_to):
    rows, missed = compare(tmp_path, ratio, ratio_to)
    assert missed == [], missed[:5]

    # the stimulus moves what it compares
    gains = {row[2] for row in rows}
    trims = {row[3] for row in rows}
    assert len(trims) > 3
    if ratio == 30.3:
        assert len(gains) > 10 and len({row[1] for row in rows}) > 50
    elif ratio != 31.0:
        assert len(gains) > 2


@RTL_BEHIND
def test_a_gain_one_edge_late_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(rtl.RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    _, missed = compare(tmp_path / "run", 30.3, root=copy)
    assert len(missed) > 100
    assert {name for _, name, _, _ in missed} == {"dtc_code"}


def test_short_or_garbled_rows_fail(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("14 312 19968 32\n14 218 19968 32\n")
    assert read_rows(path, 2, 2) == [(14, 312, 19968, 32), (14, 218, 19968, 32)]
    with pytest.raises(rtl.RtlError):
        read_rows(path, 2, 3)
    with pytest.raises(rtl.RtlError):
        read_rows(path, 3, 3)
    path.write_text("14 312 19968 32\n14 218 x 32\n")
    with pytest.raises(rtl.RtlError):
        read_rows(path, 2, 2)
    with pytest.raises(rtl.RtlError):
        read_rows(tmp_path / "missing.txt", 2, 2)
    with pytest.raises(rtl.RtlError):
        mismatches([(1, 2, 3, 4)], [])
    assert mismatches([(14, 5, 7, 32)], [(14, 6, 7, 32)]) == [(0, "dtc_code", 5, 6)]
