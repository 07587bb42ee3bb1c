"""Trip points of the offset bench's two trip searches, from the strobes that the deck prints.

Each strobe is a line 'trip strobe: SEARCH STROBE LEVEL_MV OUT_LOW OUTB_LOW', where the level is REF minus ML as
SEN begins and a side is 1 when it fell below VDD/4 over the strobe. OUTB falls on a match and OUT on a miss. A
match lies below the trip and a miss above it, so the trip is midway between the highest match and the lowest
miss. A strobe with neither or both sides fallen lies at the trip itself, where the latch is balanced, and the
tester's search converges onto it; where there are such strobes the trip is their mean level.

Search 0 is the trained search (vos_on_mv), search 1 the one with TRAIN_OFF (vos_off_mv).
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SEARCHES = 2
STROBES = 9
PASSED = "offset bench: run checks passed"
NAMES = ("vos_on_mv", "vos_off_mv")

# REF still settles from the previous strobe's kick by a few mV a nanosecond as SEN rises, so a level is good to
# about half a tester step (0.25 mV) and levels closer than that are not put in order.
ORDER_SLACK_MV = 0.25

_LINE = re.compile(r"^trip strobe:\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class TripError(ValueError):
    pass


@dataclass(frozen=True)
class Strobe:
    level_mv: float
    out_low: bool
    outb_low: bool

    @property
    def decision(self):
        if self.out_low == self.outb_low:
            return "unresolved"
        return "match" if self.outb_low else "miss"


def _flag(word, line):
    value = float(word)
    if value not in (0.0, 1.0):
        raise TripError(f"a side's fall is neither 0 nor 1: {line!r}")
    return value == 1.0


def parse(text):
    """[[Strobe] * STROBES] * SEARCHES from a run's log; every strobe once, in order."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trip strobe:"):
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise TripError(f"unparsed strobe line: {line!r}")
        try:
            search, strobe = int(float(match[1])), int(float(match[2]))
            level = float(match[3])
        except ValueError:
            raise TripError(f"unparsed strobe line: {line!r}") from None
        if not (0 <= search < SEARCHES and 0 <= strobe < STROBES):
            raise TripError(f"strobe out of range: {line!r}")
        if (search, strobe) in found:
            raise TripError(f"strobe {strobe} of search {search} printed twice")
        if level != level or abs(level) > 1e3:
            raise TripError(f"strobe level is not a number of mV: {line!r}")
        found[search, strobe] = Strobe(level, _flag(match[4], line), _flag(match[5], line))
    missing = [(search, strobe) for search in range(SEARCHES) for strobe in range(STROBES) if (search, strobe) not in found]
    if missing:
        raise TripError(f"{len(missing)} of {SEARCHES * STROBES} strobes not printed, the first search {missing[0][0]} "
                        f"strobe {missing[0][1]}")
    return [[found[search, strobe] for strobe in range(STROBES)] for search in range(SEARCHES)]


def trip(strobes, slack=ORDER_SLACK_MV):
    """The trip in mV of one search's strobes. Raises TripError where the strobes do not bound it in order."""
    matches = [s.level_mv for s in strobes if s.decision == "match"]
    misses = [s.level_mv for s in strobes if s.decision == "miss"]
    balanced = [s.level_mv for s in strobes if s.decision == "unresolved"]
    # A balanced strobe bounds the trip from the side that has no decided strobe.
    if not matches and not balanced:
        raise TripError("no match inside the tester's range")
    if not misses and not balanced:
        raise TripError("no miss inside the tester's range")
    if matches and misses and max(matches) > min(misses) + slack:
        raise TripError(f"a match at {max(matches):.3f} mV above a miss at {min(misses):.3f} mV")
    if balanced:
        if matches and min(balanced) < max(matches) - slack:
            raise TripError(f"an unresolved strobe at {min(balanced):.3f} mV below a match at {max(matches):.3f} mV")
        if misses and max(balanced) > min(misses) + slack:
            raise TripError(f"an unresolved strobe at {max(balanced):.3f} mV above a miss at {min(misses):.3f} mV")
        return sum(balanced) / len(balanced)
    return (max(matches) + min(misses)) / 2


def trips(searches, slack=ORDER_SLACK_MV):
    """(trained, untrained) trips in mV. The two searches together need a definite match and a definite miss,
    so that a latch that cannot fall on one side gives no figure."""
    every = [strobe.decision for strobes in searches for strobe in strobes]
    if "match" not in every:
        raise TripError("no strobe of either search was a definite match")
    if "miss" not in every:
        raise TripError("no strobe of either search was a definite miss")
    found = []
    for index, strobes in enumerate(searches):
        try:
            found.append(trip(strobes, slack))
        except TripError as error:
            raise TripError(f"search {index}: {error}") from None
    return tuple(found)


def check(text):
    """Lines to print for a run's log: the two trips, or raise TripError."""
    if PASSED not in text:
        raise TripError("the deck's own checks did not pass (no line '" + PASSED + "'), so no trip is taken")
    on, off = trips(parse(text))
    return [f"{NAMES[0]} = {on:.4f}", f"{NAMES[1]} = {off:.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--log", type=Path, help="the run's log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give --log or set SIGNOFF_DIR")
        log = Path(folder) / "run.log"
    try:
        lines = check(log.read_text(errors="replace"))
    except (OSError, TripError) as error:
        print(f"trip check: {error}")
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
