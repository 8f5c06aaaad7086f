# ----------------------------------------------------------------------------
# bbpd.py : bang-bang flop testbench, sign, threshold and trim
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

from fridtc import bbsign, corners, ngspice

ROOT = corners.ROOT
EDGE = 40e-12
REF_RISE = 1e-9
REF_FALL = 5e-9
STOP = 9e-9
SWEEP = list(range(-40, 41, 4))
BITS = 6
MID = 2 ** (BITS - 1)
SIGN_CASES = [(MID, -5, 1), (MID, 5, 0), (0, -20, 1), (0, -5, 0), (63, 0, 1), (63, 20, 0)]
# The div buffers are lighter loaded than the ref_d ones, so the sources lead
# by this much to put the skew at the pins near the nominal offset.
SOURCE_LEAD = 5.2e-12
TRIM_CODES = [0, 1, 2, 4, 8, 15, 16, 17, 31, 32, 33, 63]


def bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(BITS)]


# ---------------------------------------------------------------- decisions
def decision_deck(corner, cases):
    vdd = corners.corners()[corner]["vdd"]
    lines = []
    for index, (code, offset) in enumerate(cases):
        start = REF_RISE + offset * 1e-12 + SOURCE_LEAD
        trim = " ".join(f"t{index}_{bit}" for bit in range(BITS))
        lines += [f"vt{index}_{bit} t{index}_{bit} 0 {level}" for bit, level in enumerate(bits(code, vdd))]
        lines += [
            f"vd{index} sd{index} 0 pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {vdd})",
            f"xd{index}a sd{index} 0 0 vdd vdd dn{index} sky130_fd_sc_hd__inv_2",
            f"xd{index}b dn{index} 0 0 vdd vdd div{index} sky130_fd_sc_hd__inv_2",
            f"xr{index}a sr 0 0 vdd vdd rn{index} sky130_fd_sc_hd__inv_2",
            f"xr{index}b rn{index} 0 0 vdd vdd ref{index} sky130_fd_sc_hd__inv_2",
            f"xb{index} ref{index} div{index} early{index} {trim} vdd 0 bbpd",
        ]
    measures = []
    for index in range(len(cases)):
        measures += [
            f"meas tran tr{index} when v(ref{index})={vdd / 2} rise=1",
            f"meas tran td{index} when v(div{index})={vdd / 2} rise=1",
            f"meas tran ve{index} find v(early{index}) at={STOP - 0.5e-9:.4e}",
            f"let skew{index} = (td{index} - tr{index}) * 1e12",
            f"print skew{index}",
            f"print ve{index}",
        ]
    body = "\n".join(lines)
    return f"""* bbpd decision testbench
{corners.header(corner)}
.include {corners.HD_SPICE}
.include {ROOT / 'spice' / 'bbpd.spice'}
vdd vdd 0 {vdd}
vr sr 0 pwl(0 0 {REF_RISE:.4e} 0 {REF_RISE + EDGE:.4e} {vdd} {REF_FALL:.4e} {vdd} {REF_FALL + EDGE:.4e} 0)
{body}
.tran 2p {STOP:.4e}
.control
run
{chr(10).join(measures)}
.endc
.end
"""


def decisions(corner, cases, folder):
    figures, _ = ngspice.run(decision_deck(corner, cases), folder)
    vdd = corners.corners()[corner]["vdd"]
    result = []
    for index in range(len(cases)):
        if f"skew{index}" not in figures or f"ve{index}" not in figures:
            raise bbsign.MeasureError(f"case {index} not measured")
        result.append((figures[f"skew{index}"], int(figures[f"ve{index}"] > vdd / 2)))
    return result


# ---------------------------------------------------------------- trim
def trim_deck(corner):
    vdd = corners.corners()[corner]["vdd"]
    runs = []
    for code in TRIM_CODES:
        runs += [f"alter vt{bit} dc={level}" for bit, level in enumerate(bits(code, vdd))]
        runs += ["tran 1p 2.5n",
                 f"meas tran d{code} trig v(ref_d) val={vdd / 2} rise=1 targ v(xb.cks) val={vdd / 2} rise=1",
                 f"print d{code}"]
    sources = "\n".join(f"vt{bit} t{bit} 0 0" for bit in range(BITS))
    return f"""* bbpd trim testbench
{corners.header(corner)}
.include {corners.HD_SPICE}
.include {ROOT / 'spice' / 'bbpd.spice'}
vdd vdd 0 {vdd}
vr sr 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {vdd})
xr1 sr 0 0 vdd vdd rn sky130_fd_sc_hd__inv_2
xr2 rn 0 0 vdd vdd ref_d sky130_fd_sc_hd__inv_2
vdiv div 0 0
{sources}
xb ref_d div early t0 t1 t2 t3 t4 t5 vdd 0 bbpd
.control
{chr(10).join(runs)}
.endc
.end
"""


# ---------------------------------------------------------------- power
def power_deck(corner):
    vdd = corners.corners()[corner]["vdd"]
    return f"""* bbpd power testbench
{corners.header(corner)}
.include {corners.HD_SPICE}
.include {ROOT / 'spice' / 'bbpd.spice'}
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
vr sr 0 pulse(0 {vdd} 1n {EDGE} {EDGE} 5n 10n)
vd sd 0 pulse(0 {vdd} 1n {EDGE} {EDGE} 0.6n 10n)
xr1 sr 0 0 vdd vdd rn sky130_fd_sc_hd__inv_2
xr2 rn 0 0 vdd vdd ref_d sky130_fd_sc_hd__inv_2
xd1 sd 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xd2 dn 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
xb ref_d div early 0 0 0 0 0 vbb vbb 0 bbpd
.tran 5p 41n
.control
run
meas tran ibb avg i(vbb) from=11n to=41n
let power_uw = -ibb * {vdd} * 1e6
print power_uw
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="bbpd testbench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "work" / "bbpd" / f"bench_{args.corner}")

    # sign at fixed offsets and threshold at mid-code
    cases = [(code, offset) for code, offset, _ in SIGN_CASES] + [(MID, offset) for offset in SWEEP]
    result = decisions(args.corner, cases, folder / "decisions")
    errors = 0
    for (code, offset, expected), (skew, early) in zip(SIGN_CASES, result):
        print(f"case code {code:2d} skew {skew:6.2f} ps early {early} expected {expected}")
        errors += int(early != expected)
    sweep = result[len(SIGN_CASES):]
    mid = bbsign.threshold([skew for skew, _ in sweep], [early for _, early in sweep])

    # trim table
    figures, _ = ngspice.run(trim_deck(args.corner), folder / "trim")
    missing = [code for code in TRIM_CODES if f"d{code}" not in figures]
    if missing:
        raise bbsign.MeasureError(f"trim codes {missing} not measured")
    delays = [figures[f"d{code}"] * 1e12 for code in TRIM_CODES]
    step, low, high = bbsign.trim_steps(TRIM_CODES, delays)

    figures, _ = ngspice.run(power_deck(args.corner), folder / "power")
    if "power_uw" not in figures:
        raise bbsign.MeasureError("power not measured")

    print(f"sign_errors = {errors}")
    print(f"threshold_ps = {mid:.2f}")
    print(f"trim_step_ps = {step:.3f}")
    print(f"trim_step_min_ps = {low:.3f}")
    print(f"trim_step_max_ps = {high:.3f}")
    print(f"trim_range_ps = {delays[-1] - delays[0]:.2f}")
    print(f"power_uw = {figures['power_uw']:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0 if errors == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
