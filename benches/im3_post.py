import os
import re

import numpy as np

from kealin.im3 import two_tone
from kealin.settle import RECORD_GAP, paired_files, read_pair, settled_two_tone
from kealin.waveform import MeasurementError

LOWER, UPPER = 1.945e9, 1.955e9
LOWER_PERIODS = 389  # 200 ns
TARGETS = (0, 3, 6)
# a corrected run lands within a fraction of a dB, so a short reach past the
# measured points is allowed
REACH_DB = 0.5


def measure(early_path, late_path):
    early, late = read_pair(early_path, late_path, ("output",), LOWER, LOWER_PERIODS)
    result = two_tone(late["time"], late["output"], LOWER, UPPER)
    settling = settled_two_tone(two_tone(early["time"], early["output"], LOWER, UPPER), result,
                                late_path.stem)
    return result, settling, late["time"][0]


def runs(folder):
    found = {}
    settling = []
    for run, (early_path, late_path) in paired_files(folder, "im3_run_*_target_*").items():
        match = re.fullmatch(r"im3_run_\d+_target_(-?\d+)", run)
        if match is None:
            raise MeasurementError(f"{folder}: {run} is not a two-tone run")
        result, difference, late_start = measure(early_path, late_path)
        found.setdefault(int(match[1]), []).append(result)
        settling.append(difference)
        print(f"# {run}: total {result.total_dbm:6.2f} dBm  lower {result.lower_dbc:7.2f} dBc  "
              f"upper {result.upper_dbc:7.2f} dBc  settle {difference.tone_db:.4f} dB tones  "
              f"{difference.im3_db:.4f} dB IM3")
    if not settling:
        raise MeasurementError(f"{folder}: no two-tone run written")

    tone = max(difference.tone_db for difference in settling)
    im3 = max(difference.im3_db for difference in settling)
    print(f"# largest differences between the records at {(late_start - RECORD_GAP) * 1e9:.0f} "
          f"and {late_start * 1e9:.0f} ns: tones {tone:.4f} dB, IM3 {im3:.4f} dB")
    return found, tone, im3


def at_target(results, target):
    points = sorted((result.total_dbm, result.im3_dbc) for result in results)
    totals = [total for total, _ in points]
    if len(points) < 2 or len(set(totals)) < len(totals):
        raise MeasurementError(f"{target} dBm: need two or more runs, each at its own drive")
    if not totals[0] - REACH_DB <= target <= totals[-1] + REACH_DB:
        raise MeasurementError(f"{target} dBm: runs reached {totals[0]:.2f} to {totals[-1]:.2f} dBm")
    if totals[0] <= target <= totals[-1]:
        return float(np.interp(target, totals, [im3 for _, im3 in points]))
    near = points[:2] if target < totals[0] else points[-2:]
    (x0, y0), (x1, y1) = near
    return y0 + (target - x0) * (y1 - y0) / (x1 - x0)


def main():
    found, tone, im3 = runs(os.environ.get("SIGNOFF_DIR", "."))
    for target in TARGETS:
        if target not in found:
            raise MeasurementError(f"no two-tone run for {target} dBm")
        print(f"im3_{target}dbm_dbc = {at_target(found[target], target):.3f}")
    print(f"settle_tone_db = {tone:.4f}")
    print(f"settle_im3_db = {im3:.4f}")


if __name__ == "__main__":
    main()
