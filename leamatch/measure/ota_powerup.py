"""Post script of the ota_powerup bench: python -m leamatch.measure.ota_powerup [RUN_DIR]

The bench finds the OTA's operating point, then ramps the supply and vcm from 0 V with no initial
condition. This script prints t_bias_us, the time after the ramp's end from which the supply current
and vbtc, the gate line of the NMOS cascodes in the bias, stay within their bands around the
operating point. When either is outside its band at the window's end, the bias never started, and
the figure is the window's length after the ramp. It also prints start_off_v, vbtc less ibias at the
operating point: the start-up device's gate lies that far below its source.
"""

import sys
from pathlib import Path

import numpy as np

from leamatch.measure import post_script
from leamatch.ngspice import read_columns, read_values

# files of the bench's run
OPERATING_POINT = "ota_powerup_op.txt"
WAVES = "ota_powerup_tran.txt"
OPERATING_VALUES = ("idd_op", "vbtc_op", "vdd_op", "ibias_op", "ramp_end", "stop_end")
WAVE_COLUMNS = ("time", "idd", "vbtc", "vsup")

CURRENT_BAND = 0.05     # of the operating point's supply current
VBTC_BAND = 0.05        # V
# Below this the operating point is not the working one: the tail alone carries 0.65 mA.
LEAST_CURRENT = 0.5e-3  # A
SUPPLY_TOLERANCE = 1e-3  # V, the ramp's end and the window's against the operating point's supply
# The window after the ramp, ten times the goal's bound, so that a bias that never starts cannot pass.
# A transient that stops short of the deck's stop time or of this window gives no figure.
WINDOW = 20e-6          # s


class PowerupError(ValueError):
    pass


def start_time(time, idd, vbtc, idd_op, vbtc_op, ramp_end):
    """Seconds after ramp_end from which idd and vbtc stay in their bands, the first sample of that
    stretch counted; the window's length after ramp_end when either is outside at the last sample."""
    time, idd, vbtc = (np.asarray(values, dtype=float) for values in (time, idd, vbtc))
    if not (len(time) == len(idd) == len(vbtc)) or len(time) < 2:
        raise PowerupError("the waveforms are not of one length of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise PowerupError("the time axis does not rise")
    if not idd_op >= LEAST_CURRENT:
        raise PowerupError(f"the operating point draws {idd_op * 1e3:.4g} mA, below {LEAST_CURRENT * 1e3:g} mA, "
                           "so it is not the working one")
    if not 0 <= ramp_end < time[-1]:
        raise PowerupError(f"the ramp ends at {ramp_end:.4g} s, not within the window of {time[-1]:.4g} s")

    outside = (np.abs(idd - idd_op) > CURRENT_BAND * idd_op) | (np.abs(vbtc - vbtc_op) > VBTC_BAND)
    window = time[-1] - ramp_end
    if outside[-1]:
        return window
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return max(time[last + 1] - ramp_end, 0.0)


def bench_figures(run_dir):
    """t_bias_us, window_us and start_off_v from the bench's files."""
    run_dir = Path(run_dir)
    point = read_values(run_dir / OPERATING_POINT, OPERATING_VALUES, PowerupError)
    rows = read_columns(run_dir / WAVES, WAVE_COLUMNS, PowerupError)
    if len(rows) < 2:
        raise PowerupError(f"{run_dir / WAVES}: fewer than two samples")
    time, idd, vbtc, supply = np.array(rows).T

    ramp_end, stop_end = point["ramp_end"], point["stop_end"]
    if time[-1] < stop_end * (1 - 1e-9):
        raise PowerupError(f"{run_dir / WAVES}: the transient stopped at {time[-1]:.6g} s, short of the deck's "
                           f"{stop_end:.6g} s")
    if stop_end - ramp_end < WINDOW * (1 - 1e-9):
        raise PowerupError(f"{run_dir / OPERATING_POINT}: the window after the ramp is "
                           f"{(stop_end - ramp_end) * 1e6:.6g} us, shorter than {WINDOW * 1e6:g} us")

    # the supply must have reached the operating point's value at the ramp's end and held it
    held = supply[time >= ramp_end]
    if not len(held) or np.max(np.abs(held - point["vdd_op"])) > SUPPLY_TOLERANCE:
        raise PowerupError(f"{run_dir / WAVES}: the supply is not at {point['vdd_op']:.4g} V from the ramp's end "
                           f"at {ramp_end:.4g} s to the window's end")
    seconds = start_time(time, idd, vbtc, point["idd_op"], point["vbtc_op"], ramp_end)
    return {"t_bias_us": seconds * 1e6, "window_us": (time[-1] - ramp_end) * 1e6,
            "start_off_v": point["vbtc_op"] - point["ibias_op"]}


def main(argv=None):
    return post_script("ota_powerup", "start-up time of the OTA's bias from the ota_powerup bench", bench_figures,
                       argv)


if __name__ == "__main__":
    sys.exit(main())
