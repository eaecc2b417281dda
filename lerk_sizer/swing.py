# Output swing from the swing bench

import argparse
import os
import pathlib
import re
import sys

# The swing ends where the incremental gain has fallen this far below its peak
DROP_DB = 6.0


class SwingError(ValueError):
    pass


def read_levels(text):
    # Pairs of held level and gain in the order the bench printed them
    pattern = re.compile(r"^\s*(level_v|level_gain_db)\s*=\s*(\S+)\s*$", re.MULTILINE)
    levels, gains = [], []
    for name, raw in pattern.findall(text):
        try:
            value = float(raw)
        except ValueError:
            raise SwingError(f"the swing bench printed {name} as {raw!r}, which is not a number") from None
        if name == "level_v":
            if len(levels) != len(gains):
                raise SwingError(f"level {value:g} V follows a level that printed no gain")
            levels.append(value)
        else:
            if len(gains) != len(levels) - 1:
                raise SwingError("a gain was printed with no level before it")
            gains.append(value)
    if len(levels) != len(gains):
        raise SwingError(f"level {levels[-1]:g} V printed no gain")
    if len(levels) < 3:
        raise SwingError(f"the swing bench printed {len(levels)} levels, too few for a swing")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise SwingError("the levels do not rise steadily")
    return levels, gains


def crossing(levels, gains, start, step, floor):
    # Walk from the peak until the gain falls below the floor, and interpolate the level there
    index = start
    while 0 <= index + step < len(levels):
        following = index + step
        if gains[following] < floor:
            share = (gains[index] - floor) / (gains[index] - gains[following])
            return levels[index] + share * (levels[following] - levels[index])
        index = following
    raise SwingError(f"the gain stays within {DROP_DB:g} dB of its peak out to the sweep's end at "
                     f"{levels[index]:g} V, so the swing is wider than the sweep")


def differential_swing(levels, gains):
    # Span of differential output level around the peak over which the gain stays within the drop
    peak = max(range(len(gains)), key=lambda index: gains[index])
    floor = gains[peak] - DROP_DB
    return crossing(levels, gains, peak, 1, floor) - crossing(levels, gains, peak, -1, floor)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SwingError("SIGNOFF_DIR must be set, as sign-off sets it for a post script")
        log = pathlib.Path(folder) / "run.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise SwingError(f"{log}: the swing bench left no output") from None
        swing = differential_swing(*read_levels(text))
    except SwingError as error:
        print(f"swing: error: {error}", file=sys.stderr)
        return 1
    print(f"vpp_diff = {swing:.6g}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m lerk_sizer.swing",
                                     description="Print vpp_diff from the swing bench's run.log in SIGNOFF_DIR, "
                                                 "as a sign-off post script")
    parser.parse_args()

    sys.exit(main())
