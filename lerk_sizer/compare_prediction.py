# Loop bench against the prediction

import argparse
import json
import os
import pathlib
import re
import sys

PHASES = ("1", "2")


class CompareError(ValueError):
    pass


def printed(text, name):
    # Every value the loop deck printed under a name, in the order of the phases it ran
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = []
    for raw in pattern.findall(text):
        try:
            values.append(float(raw))
        except ValueError:
            raise CompareError(f"the loop deck printed {name} as {raw!r}, which is not a number") from None
    if len(values) != len(PHASES):
        raise CompareError(f"expected {len(PHASES)} values of {name}, one for each held phase, found {len(values)}")
    return values


def predicted(path, corner):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{path}: no prediction; run the prediction stage first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: not valid JSON ({error})") from None
    try:
        phases = data["corners"][corner]["phases"]
        return [(phases[phase]["dc_gain_db"], phases[phase]["ugb_mhz"]) for phase in PHASES]
    except (KeyError, TypeError):
        raise CompareError(f"{path}: no prediction of both phases at corner {corner!r}") from None


def errors(simulated_gain, simulated_bandwidth, prediction):
    # Gain error in dB and bandwidth error in percent of the simulated value, each a magnitude
    found = []
    for gain, bandwidth, (predicted_gain, predicted_bandwidth) in zip(simulated_gain, simulated_bandwidth,
                                                                      prediction):
        if bandwidth <= 0:
            raise CompareError(f"the loop deck's unity-gain frequency of {bandwidth:g} MHz is not positive")
        found.append((abs(predicted_gain - gain), 100 * abs(predicted_bandwidth - bandwidth) / bandwidth))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerk_sizer.compare_prediction",
                                     description="Print the loop bench's gain and bandwidth errors against the "
                                                 "prediction, as a sign-off post script")
    # Take any count of paths, so that a wrong count gets this module's own message and status
    parser.add_argument("paths", nargs="*", metavar="PREDICTION_JSON", help="build/DESIGN/prediction.json")
    paths = parser.parse_args(argv).paths

    try:
        if len(paths) != 1:
            raise CompareError("give the path of prediction.json")
        folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
        if not folder or not corner:
            raise CompareError("SIGNOFF_DIR and SIGNOFF_CORNER must be set, as sign-off sets them for a post script")
        log = pathlib.Path(folder) / "run.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise CompareError(f"{log}: the loop deck left no output") from None
        found = errors(printed(text, "dc_gain_db"), printed(text, "ugb_mhz"), predicted(paths[0], corner))
    except CompareError as error:
        print(f"compare-prediction: error: {error}", file=sys.stderr)
        return 1
    for gain_error, bandwidth_error in found:
        print(f"gain_error_db = {gain_error:.6g}")
        print(f"ugb_error_pct = {bandwidth_error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
