# ----------------------------------------------------------------------------
# test_rtl.py : loop logic against the modulator reference
# ----------------------------------------------------------------------------
import random
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fridtc import cosim, modulator
from fridtc.modulator import MODULUS, channel, code, sequence

RTL   = cosim.RTL
BENCH = RTL / "tb" / "fridtc_ctrl_tb.sv"
CORE  = ("fridtc_modulator.sv", "fridtc_ctrl.sv")
GAIN  = 312


# ---------------------------------------------------------------- helpers
def signs(count, seed=1):
    draw = random.Random(seed)
    return [draw.randint(0, 1) for _ in range(count)]


def write_vectors(path, rows, sign_list):
    lines = [f"{sign:x} {row.div_p:x} {row.dtc_code:x} {row.lms_sign:x} {row.lms_residue:x}"
             for sign, row in zip(sign_list, rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(folder, nint, frac, gain, vectors):
    vvp = folder / "tb.vvp"
    command = ["iverilog", "-g2012", "-s", "fridtc_ctrl_tb", "-o", str(vvp),
               f"-Pfridtc_ctrl_tb.NINT={nint}", f"-Pfridtc_ctrl_tb.FRAC={frac}",
               f"-Pfridtc_ctrl_tb.GAIN={gain}", str(BENCH)]
    command += [str(RTL / source) for source in CORE]
    subprocess.run(command, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={vectors}"],
                          capture_output=True, text=True, cwd=folder)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value.strip().isdigit():
            found[name.strip()] = int(value)
    if done.returncode != 0 or {"cycles", "failures", "unknown_outputs"} - found.keys():
        raise RuntimeError(f"bench did not finish:\n{done.stdout}{done.stderr}")
    return found


def bench_case(tmp_path, ratio, gain=GAIN, cycles=120, corrupt=None):
    nint, frac = channel(ratio)
    sign_list = signs(cycles)
    rows = modulator.trace(nint, frac, gain, sign_list)
    if corrupt:
        rows = corrupt(rows)
    vectors = write_vectors(tmp_path / "vectors.txt", rows, sign_list)
    return run_bench(tmp_path, nint, frac, gain, vectors)


# ---------------------------------------------------------------- reference
def test_channel_words():
    assert channel(30.3) == (30, 19661)
    assert channel(29.7) == (29, 45875)
    assert channel(30.0) == (30, 0)
    assert channel(31.0) == (31, 0)
    for bad in (29.5, 31.01, "thirty"):
        with pytest.raises(ValueError):
            channel(bad)


def test_code_rounds_and_saturates():
    assert code(312, 0) == 312
    assert code(312, 19661) == 218          # 312 * 0.7 = 218.4
    assert code(312, 39322) == 125          # 124.8 rounds up
    assert code(100, MODULUS // 2) == 50
    assert code(511, 0) == 511
    assert code(0, 1234) == 0


def test_sequence_at_30p3():
    steps = sequence(30, 19661, GAIN, 5)
    assert [step.acc for step in steps] == [19661, 39322, 58983, 13108, 32769]
    assert [step.modulus for step in steps] == [30, 30, 30, 31, 30]
    assert [step.div_p for step in steps] == [14, 14, 14, 15, 14]
    assert [step.dtc_code for step in steps] == [218, 125, 31, 250, 156]


def test_bad_words_raise():
    for word in ((28, 0, GAIN), (31, 5, GAIN), (30, MODULUS, GAIN), (30, 0, 512)):
        with pytest.raises(ValueError):
            sequence(*word, 4)
    with pytest.raises(ValueError):
        modulator.trace(30, 100, GAIN, [0, 2])


@pytest.mark.parametrize("ratio", [30.3, 30.5, 29.7, 30 + 2 ** -10, 29.6, 30.99])
def test_divider_edge_is_early_by_its_residue(ratio):
    nint, frac = channel(ratio)
    steps = sequence(nint, frac, GAIN, 300)
    errors = modulator.edge_error(nint, frac, [step.modulus for step in steps])
    residues = np.array([step.acc for step in steps]) / MODULUS
    assert errors[0] == 0
    assert np.allclose(errors[1:], -residues, atol=1e-9)


@pytest.mark.parametrize("ratio", [30.3, 30.5, 29.7, 30 + 2 ** -10])
def test_dtc_delay_cancels_edge_error(ratio):
    nint, frac = channel(ratio)
    steps = sequence(nint, frac, GAIN, 1100)
    alignment = np.array(modulator.alignment(nint, frac, GAIN, steps))
    assert np.allclose(alignment, -1.0, atol=0.5 / GAIN + 1e-9)

    # the same codes one reference edge late leave the residue in place
    late = [step._replace(dtc_code=before.dtc_code) for before, step in zip(steps, steps[1:])]
    slipped = np.array(modulator.alignment(nint, frac, GAIN, late))
    assert np.ptp(slipped) > 0.25


def test_trace_holds_reset_values_while_synchronising():
    rows = modulator.trace(30, 19661, GAIN, [1, 1, 0, 1, 0])
    assert rows[0] == rows[1] == (14, GAIN, 0, 0)
    assert rows[2] == (14, 218, 1, 0)
    assert rows[3] == (14, 125, 0, 0)
    # the word leads by one sum: 58983 + 19661 carries, so the next cycle is 31
    assert rows[4] == (15, 31, 1, 19661)


# ---------------------------------------------------------------- Icarus
@pytest.mark.parametrize("ratio, gain", [(30.3, GAIN), (30.5, GAIN), (29.7, GAIN),
                                         (30 + 2 ** -10, GAIN), (30.0, 511),
                                         (31.0, 200), (29.6, 511), (30.3, 0)])
def test_rtl_matches_reference(tmp_path, ratio, gain):
    found = bench_case(tmp_path, ratio, gain)
    assert found["cycles"] == 120
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0


def test_bench_catches_a_wrong_code(tmp_path):
    def corrupt(rows):
        rows[40] = rows[40]._replace(dtc_code=rows[40].dtc_code ^ 1)
        return rows
    assert bench_case(tmp_path, 30.3, corrupt=corrupt)["failures"] == 1


def test_bench_catches_a_sign_one_cycle_late(tmp_path):
    def corrupt(rows):
        return rows[:3] + [row._replace(lms_sign=previous.lms_sign)
                           for previous, row in zip(rows[2:], rows[3:])]
    assert bench_case(tmp_path, 30.3, corrupt=corrupt)["failures"] > 20


def test_bench_catches_a_residue_one_cycle_early(tmp_path):
    def corrupt(rows):
        return [row._replace(lms_residue=later.lms_residue)
                for row, later in zip(rows, rows[1:])]
    assert bench_case(tmp_path, 30.5, corrupt=corrupt)["failures"] > 20


def test_bench_without_vectors_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, 30, 19661, GAIN, tmp_path / "missing.txt")


# ---------------------------------------------------------------- synthesis
def test_yosys_elaborates_the_core(tmp_path):
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    script = f"read_slang --top fridtc_ctrl {sources}; synth -top fridtc_ctrl; stat"
    done = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True)
    log = (tmp_path / "yosys.log").read_text()
    assert done.returncode == 0, done.stderr
    assert "ERROR" not in log
    assert "$_DFF_PN0_" in log


# ---------------------------------------------------------------- d_cosim
def test_compile_logic_rejects_bad_parameters(tmp_path):
    with pytest.raises(ValueError):
        cosim.compile_logic(tmp_path, NSTEP=3)
    with pytest.raises(ValueError):
        cosim.compile_logic(tmp_path, GAIN=512)
    with pytest.raises(cosim.CosimError):
        cosim.compile_logic(tmp_path, NINT=31, FRAC=5)
    assert not (tmp_path / "fridtc_cosim.vvp").exists()


def test_deck_lines_order_and_explicit_bridges(tmp_path):
    vvp = cosim.compile_logic(tmp_path, NINT=30, FRAC=19661, GAIN=GAIN)
    lines = cosim.deck_lines(vvp.name, nets={"clk_div": "div_out"})
    text = "\n".join(lines)
    nets = cosim.output_nets()
    assert len(nets) == 14
    assert nets[0] == "cp_en" and nets[1:5] == [f"div_p{bit}" for bit in range(3, -1, -1)]
    assert nets[-9:] == [f"dtc_code{bit}" for bit in range(8, -1, -1)]
    assert "[logic_frac_step_d logic_rst_n_d logic_bb_early_d logic_clk_ref_d logic_clk_div_d]" in text
    assert "xlogic_clk_div      div_out" in text and "cw_div_out" in text
    for key in ("delay=", "rise_delay=", "fall_delay=", "t_rise=", "t_fall=", "input_load="):
        assert key in text
    assert f'sim_args=["{vvp.name}"]' in text
    assert sum(line.startswith("xlogic_") for line in lines) == 3 + 14
    assert sum(line.startswith("rlogic_") for line in lines) == 2


def test_deck_lines_take_event_nodes_without_a_bridge(tmp_path):
    lines = cosim.deck_lines("loop_behav.vvp", digital_in=["osc_clk"], extra_out=["div_raw"])
    sensed = next(line for line in lines if line.startswith("alogic_in "))
    logic = next(line for line in lines if line.startswith("alogic "))
    assert "osc_clk" not in sensed
    assert logic.split("[")[1].split()[0] == "osc_clk"
    bridged = next(line for line in lines if line.startswith("+") and "logic_dac" in line)
    assert bridged.split("[")[1].split()[0] == "div_raw"


def test_deck_lines_refuse_a_path_ngspice_would_lower():
    with pytest.raises(cosim.CosimError):
        cosim.deck_lines("/tmp/Run.A1/fridtc_cosim.vvp")


def test_deck_lines_tie_constant_nets(tmp_path):
    vvp = cosim.compile_logic(tmp_path, NINT=30, FRAC=19661, GAIN=GAIN)
    lines = cosim.deck_lines(vvp.name, constants={"band2": 1, "band1": 0, "cp_en": 0})
    high = [line for line in lines if line.startswith("xlogic_band2 ")]
    low = [line for line in lines if line.startswith("xlogic_band1 ")]
    pump = [line for line in lines if line.startswith("xlogic_cp_en ")]
    assert high and high[0].split()[5:8] == ["band2", "logic_band2_lo", cosim.TIE_CELL]
    assert low and low[0].split()[5:8] == ["logic_band1_hi", "band1", cosim.TIE_CELL]
    assert len(pump) == 1 and pump[0].split()[5:8] == ["logic_cp_en_hi", "cp_en", cosim.TIE_CELL]
    assert sum(cosim.TIE_CELL in line for line in lines) == 3
    assert sum(line.startswith("cw_band") for line in lines) == 2


def test_sample_codes_known_answer(tmp_path):
    vdd = 1.8
    words = [(14, 312), (15, 218), (14, 5)]
    rows = []
    for time in np.arange(0, 32e-9, 0.25e-9):
        phase = time - 2.5e-9
        div_p, dtc_code = words[max(int(phase // 10e-9), 0)]
        values = [vdd * (time > 1e-9), vdd * (phase >= 0 and phase % 10e-9 < 5e-9)]
        values += [vdd * ((div_p >> bit) & 1) for bit in range(3, -1, -1)]
        values += [vdd * ((dtc_code >> bit) & 1) for bit in range(8, -1, -1)]
        rows.append([item for value in values for item in (time, value)])
    np.savetxt(tmp_path / "wave.dat", rows)
    assert cosim.sample_codes(tmp_path / "wave.dat", vdd) == words


def test_sample_codes_rejects_short_file(tmp_path):
    np.savetxt(tmp_path / "wave.dat", np.ones((10, 6)))
    with pytest.raises(cosim.CosimError):
        cosim.sample_codes(tmp_path / "wave.dat", 1.8)


def test_smoke_deck_follows_reference(tmp_path):
    mismatches, cycles = cosim.smoke(tmp_path)
    assert cycles == 20 + modulator.RESET_LATENCY
    assert mismatches == 0
