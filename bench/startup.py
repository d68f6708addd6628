#!/usr/bin/env python3
import os
import sys

from envelope import WaveError, power_up, read_wrdata
from postlib import run_folder

# the one power-up of startup_tb: code 15 at VCTRL = VDD, the slowest start
# on the schematic (doc/vco.md)
WHAT = "code 15, VCTRL VDD"


def main(arguments):
    folder = run_folder(arguments, "startup.py [FOLDER]")
    try:
        wave = read_wrdata(os.path.join(folder, "startup_wave"), ["outp", "outn"])
        t90, final, _, reason = power_up(wave["time"], wave["outp"] - wave["outn"], WHAT)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if final is None:
        print(f"{WHAT}: not settled by {t90 * 1e6:g} us, which stands as a lower bound of t90 ({reason})")
    else:
        print(f"{WHAT}: settled at {final:.3f} Vpp, window {wave['time'][-1] * 1e6:.2f} us")
    print(f"t90_us = {t90 * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
