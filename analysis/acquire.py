"""Power-up acquisition time of the whole filter"""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.waveform import MeasurementError, read_columns  # noqa: E402

BAND = 5e-3
TAIL = 0.1


def supply_time(time, supply):
    """First rise of the supply through 90% of its final value."""
    final = supply[-1]
    if not final > 0:
        raise MeasurementError("the supply ends at or below 0 V")
    above = np.where(supply >= 0.9 * final)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError("the supply never rises through 90% of its final value")
    k = above[0] - 1
    fraction = (0.9 * final - supply[k]) / (supply[k + 1] - supply[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def acquisition(time, supply, error, band=BAND):
    """Time from 90% supply until |error| stays within band, in s, and the worst error over the last TAIL of the record."""
    start = supply_time(time, supply)
    outside = np.abs(error) > band
    if not outside.any():
        raise MeasurementError("the output is within the band from the first point: no acquisition to time")
    k = int(np.where(outside)[0][-1])
    if k == len(time) - 1:
        raise MeasurementError(f"the output ends {error[-1] * 1e3:.3g} mV from the input, outside the band")
    edge = np.sign(error[k]) * band
    fraction = (edge - error[k]) / (error[k + 1] - error[k])
    settled = float(time[k] + fraction * (time[k + 1] - time[k]))
    tail_start = time[-1] - TAIL * (time[-1] - time[0])
    if settled >= tail_start:
        raise MeasurementError("the output settles only in the last tenth of the record: record too short")
    return settled - start, float(np.max(np.abs(error[time >= tail_start])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="acquire.dat", help="wrdata file, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--band", type=float, default=BAND, help="band about the input, V")
    args = parser.parse_args(argv)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    print(f"acquire: reading {path}", file=sys.stderr)
    try:
        columns = read_columns(path, ["supply", "input", "output"])
        taken, tail = acquisition(columns["time"], columns["supply"], columns["output"] - columns["input"], args.band)
    except MeasurementError as error:
        print(f"acquire: no value: {error}", file=sys.stderr)
        return 1
    print(f"tail_error_mv = {tail * 1e3:.5g}")
    print(f"t_ms = {taken * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
