"""Phase margin of the cmfb bench's loop gains"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotaxa.figures import MeasurementError, read_wrdata  # noqa: E402

CASES = {1: "one cell with its differential capacitor", 2: "node 1, three cells with the gain cells off",
         3: "node 2, two cells", 4: "node 1, five cells with the gain cells on"}
TUNE = {0: 0.0, 1: 0.9, 2: 1.8}
NAME = re.compile(r"cmfb_case(\d+)_tune(\d+)\.txt$")


class LoopError(MeasurementError):
    pass


def read_loop(path):
    """Frequencies and complex loop gain from the deck's wrdata file, the frequencies rising"""
    frequency, gain = read_wrdata(path)
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    return frequency, gain


def phase_margin(frequency, gain):
    """Least phase margin over the unity-gain crossings, and the frequency of that crossing"""
    if gain[0].real <= 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("the loop gain is below unity at the lowest frequency")
    if magnitude[-1] >= 1:
        raise LoopError("the loop gain is still above unity at the highest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f, log_m = np.log10(frequency), np.log10(magnitude)
    worst = None
    for index in np.nonzero(np.sign(log_m[:-1]) != np.sign(log_m[1:]))[0]:
        share = log_m[index] / (log_m[index] - log_m[index + 1])
        crossing = 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted((int(m.group(1)), int(m.group(2)), path) for path in folder.iterdir()
                   if (m := NAME.search(path.name)))
    expected = {(case, tune) for case in CASES for tune in TUNE}
    found = {(case, tune) for case, tune, _ in files}
    if found != expected:
        missing = sorted(expected - found)
        print(f"loop_gain: loop gain files missing or unexpected: {missing or sorted(found - expected)}",
              file=sys.stderr)
        return 1
    margins = []
    for case, tune, path in files:
        try:
            margin, crossing = phase_margin(*read_loop(path))
        except MeasurementError as error:
            print(f"loop_gain: {CASES[case]} at vtune {TUNE[tune]} V: {error}", file=sys.stderr)
            return 1
        print(f"loop_gain: {CASES[case]} at vtune {TUNE[tune]} V: unity gain at {crossing / 1e6:.1f} MHz, "
              f"phase margin {margin:.1f} deg")
        margins.append(margin)
    for margin in margins:
        if not math.isfinite(margin):
            print("loop_gain: a phase margin is not finite", file=sys.stderr)
            return 1
        print(f"cmfb_pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
