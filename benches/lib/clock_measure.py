"""Sampling instant of a slicer from sliding data edges."""

import argparse
import math
import sys


class MeasureError(Exception):
    pass


def read_samples(path):
    """Rows of 'offset_s seen' from a file: the edge's time after ck rising and 1 if the
    slicer saw the level after the edge, 0 if the level before it."""
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: expected 'offset seen', got {line.strip()!r}")
            try:
                offset = float(words[0])
            except ValueError:
                raise MeasureError(f"{path}:{number}: offset {words[0]!r} is not a number") from None
            if not math.isfinite(offset):
                raise MeasureError(f"{path}:{number}: offset {words[0]!r} is not finite")
            if words[1] not in ("0", "1"):
                raise MeasureError(f"{path}:{number}: seen must be 0 or 1, got {words[1]!r}")
            samples.append((offset, words[1] == "1"))
    return samples


def sampling_instant(samples, least_each_side=3, most_wrong=0.1):
    """Time after ck rising at which the slicer samples.

    An edge well before the sampling instant is seen (its new level is decided), one well after
    it is not. The instant is the threshold that leaves the fewest samples on the wrong side,
    taken midway through the run of equally good thresholds. Returns (instant, width of that run).
    """
    if len(samples) < 2 * least_each_side:
        raise MeasureError(f"only {len(samples)} samples")
    ordered = sorted(samples)
    seen = [flag for _, flag in ordered]
    if all(seen) or not any(seen):
        raise MeasureError("the slicer never switches between the old and the new level")

    # wrong samples for a threshold after the first k samples: unseen before it, seen after it
    unseen_before = [0]
    for flag in seen:
        unseen_before.append(unseen_before[-1] + (not flag))
    seen_total = sum(seen)
    wrong = []
    for k in range(len(ordered) + 1):
        seen_after = seen_total - (k - unseen_before[k])
        wrong.append(unseen_before[k] + seen_after)
    fewest = min(wrong)
    best = [k for k in range(1, len(ordered)) if wrong[k] == fewest]
    if not best:
        raise MeasureError("no threshold between the samples separates seen from unseen edges")
    if fewest > most_wrong * len(ordered):
        raise MeasureError(f"{fewest} of {len(ordered)} samples fall on the wrong side of the best threshold")
    if best[0] < least_each_side or len(ordered) - best[-1] < least_each_side:
        raise MeasureError("the sampling instant lies at the end of the sliding window")
    low = (ordered[best[0] - 1][0] + ordered[best[0]][0]) / 2
    high = (ordered[best[-1] - 1][0] + ordered[best[-1]][0]) / 2
    return (low + high) / 2, high - low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["sampling"])
    parser.add_argument("path")
    args = parser.parse_args(argv)
    try:
        instant, width = sampling_instant(read_samples(args.path))
    except (MeasureError, OSError) as error:
        print(f"clock_measure: {error}", file=sys.stderr)
        return 1
    print(f"sample_ps = {instant * 1e12:.4f}")
    print(f"sample_band_ps = {width * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
