# ----------------------------------------------------------------------------
# outbuf_post.py : LO duty cycle from the outbuf bench data
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy

from fridtc import duty

DATA = "outbuf_lo.dat"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    signals = duty.read_wrdata(folder / DATA, 2)
    duties = [duty.duty_cycle(time, value, vdd / 2) for time, value in signals]
    rising, _ = duty.crossings(*signals[0], vdd / 2)
    frequency = 1 / numpy.median(numpy.diff(rising))

    print(f"duty_p_pct = {duties[0]:.3f}")
    print(f"duty_n_pct = {duties[1]:.3f}")
    print(f"duty_pct = {duty.worst(duties):.3f}")
    print(f"lo_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    main()
