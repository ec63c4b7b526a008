import os
import re
from pathlib import Path

import numpy as np

from kealin.im3 import two_tone
from kealin.waveform import MeasurementError, read_wrdata

LOWER, UPPER = 1.945e9, 1.955e9
TARGETS = (0, 3, 6)
# a corrected run lands within a fraction of a dB, so a short reach past the
# measured points is allowed
REACH_DB = 0.5


def runs(folder):
    found = {}
    for path in Path(folder).glob("im3_run_*_target_*.txt"):
        target = int(re.search(r"_target_(-?\d+)", path.stem)[1])
        waveforms = read_wrdata(path)
        result = two_tone(waveforms["time"], waveforms["output"], LOWER, UPPER)
        found.setdefault(target, []).append(result)
        print(f"# {path.stem}: total {result.total_dbm:6.2f} dBm  lower {result.lower_dbc:7.2f} dBc  "
              f"upper {result.upper_dbc:7.2f} dBc")
    return found


def at_target(results, target):
    points = sorted((result.total_dbm, result.im3_dbc) for result in results)
    totals = [total for total, _ in points]
    if len(points) < 2 or len(set(totals)) < 2:
        raise MeasurementError(f"{target} dBm: need two runs at different drive")
    if not totals[0] - REACH_DB <= target <= totals[-1] + REACH_DB:
        raise MeasurementError(f"{target} dBm: runs reached {totals[0]:.2f} to {totals[-1]:.2f} dBm")
    if totals[0] <= target <= totals[-1]:
        return float(np.interp(target, totals, [im3 for _, im3 in points]))
    near = points[:2] if target < totals[0] else points[-2:]
    (x0, y0), (x1, y1) = near
    return y0 + (target - x0) * (y1 - y0) / (x1 - x0)


def main():
    found = runs(os.environ.get("SIGNOFF_DIR", "."))
    for target in TARGETS:
        if target not in found:
            raise MeasurementError(f"no two-tone run for {target} dBm")
        print(f"im3_{target}dbm_dbc = {at_target(found[target], target):.3f}")


if __name__ == "__main__":
    main()
