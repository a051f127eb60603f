"""Print load-step figures from a bench's raw file: python3 -m measure.step RAW [options]."""

import argparse
import sys

from . import rawfile, transient


def _record(vectors, node, profile):
    """Time, the node's values and the load profile's steps."""
    if node not in vectors or profile not in vectors:
        raise transient.MeasureError(f"the raw file lacks {node} or {profile}")
    time = vectors["time"].real
    return time, vectors[node].real, transient.ramps(time, vectors[profile].real)


def figures(vectors, node, profile, window, target, band, swing_span=2e-6, swing_threshold=0.010,
            swing_after_ramp=False):
    time, value, steps = _record(vectors, node, profile)
    if not any(step[-1] > 0 for step in steps) or not any(step[-1] < 0 for step in steps):
        raise transient.MeasureError("the profile needs a rising and a falling step")
    result = {"undershoot_mv": 0.0, "overshoot_mv": 0.0, "rebound_mv": 0.0, "settle_us": 0.0, "swing_count": 0}
    for number, (edge, ramp_end, direction) in enumerate(steps):
        stop = steps[number + 1][0] if number + 1 < len(steps) else float(time[-1])
        down = transient.undershoot(time, value, edge, stop, window) * 1e3
        up = transient.overshoot(time, value, edge, stop, window) * 1e3
        main, rebound = (down, up) if direction > 0 else (up, down)
        key = "undershoot_mv" if direction > 0 else "overshoot_mv"
        result[key] = max(result[key], main)
        result["rebound_mv"] = max(result["rebound_mv"], rebound)
        settle = transient.settling_time(time, value, edge, stop, target, band)
        result["deviation_mv"] = max(result.get("deviation_mv", 0.0), down, up)
        # Not settled by the next edge: report the whole window, a lower bound that fails any limit shorter than it.
        result["settle_us"] = max(result["settle_us"], (stop - edge if settle is None else settle) * 1e6)
        # A slow edge, such as a supply ramp, is counted through its whole ramp and swing_span beyond.
        swing_stop = (ramp_end if swing_after_ramp else edge) + swing_span
        swings = transient.swing_count(time, value, edge, min(stop, swing_stop), swing_threshold)
        result["swing_count"] = max(result["swing_count"], swings)
    return result


def pattern_figures(vectors, node, profile, window, gap):
    """Worst fall and rise through each pattern of two or more close edges, from the level
    settled before its first edge. A lone edge is a plain step and is left out."""
    time, value, steps = _record(vectors, node, profile)
    groups = transient.patterns(steps, gap)
    stops = [group[0][0] for group in groups[1:]] + [float(time[-1])]
    close = [(group[0][0], stop) for group, stop in zip(groups, stops) if len(group) > 1]
    if not close:
        raise transient.MeasureError(f"the profile has no two edges within {gap:g} s")
    result = {"undershoot_mv": 0.0, "overshoot_mv": 0.0}
    for start, stop in close:
        result["undershoot_mv"] = max(result["undershoot_mv"], transient.undershoot(time, value, start, stop, window) * 1e3)
        result["overshoot_mv"] = max(result["overshoot_mv"], transient.overshoot(time, value, start, stop, window) * 1e3)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--node", default="v(vout)")
    parser.add_argument("--profile", default="v(profile)")
    parser.add_argument("--window", type=float, default=1e-6, help="settling window before each edge, s")
    parser.add_argument("--target", type=float, default=1.2)
    parser.add_argument("--band", type=float, default=0.036)
    parser.add_argument("--swing-span", type=float, default=2e-6, help="time after each edge in which swings count, s")
    parser.add_argument("--swing-threshold", type=float, default=0.010, help="least move that counts as a swing, V")
    parser.add_argument("--swing-after-ramp", action="store_true",
                        help="count swings until swing-span after each edge's ramp ends, not after it starts")
    parser.add_argument("--pattern-gap", type=float,
                        help="judge edges that follow each other within this time, s, as one pattern from the level before its first edge")
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)
    try:
        vectors = rawfile.read(arguments.raw, "Transient")
        if arguments.pattern_gap is not None:
            result = pattern_figures(vectors, arguments.node, arguments.profile, arguments.window, arguments.pattern_gap)
        else:
            result = figures(vectors, arguments.node, arguments.profile, arguments.window, arguments.target,
                             arguments.band, arguments.swing_span, arguments.swing_threshold, arguments.swing_after_ramp)
    except (OSError, rawfile.RawFileError, transient.MeasureError) as error:
        print(f"measure.step: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{arguments.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
