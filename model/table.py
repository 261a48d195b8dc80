import argparse
import math


BENCH_OHM = 15e3
MIRROR_RATIO = 400
UNITS_PER_SLICE = 2
WIRING_OHM = 0.23
COUNT_MAX = 127
CODE_MAX = 255
DRIVE_OHM = 34.0
ODT_SIDE_OHM = 120.0
TYPICAL_COUNT = 75
BITS = 7

# Correct 15 kOhm counts run from about 64 (fast) to 96 (slow, pull-down) on
# the schematic. A count more than 15 % outside that span is a failed
# calibration, as is either end of the range. The mirror ratio is set so that
# 18 ohm still fits in the 8-bit code at the highest unflagged count.
COUNT_LOW = 50
COUNT_HIGH = 115


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int):
        raise TypeError(f"count must be an integer, not {count!r}")
    if not 0 <= count <= COUNT_MAX:
        raise ValueError(f"count {count} is outside 0..{COUNT_MAX}")
    return count


def slice_ohm(count):
    """Slice resistance at VDDQ/2 that a search count stands for.

    The search ends on the last count whose array is still weaker than the
    reference, so the balance lies half a unit above it.
    """
    check_count(count)
    return (count + 0.5) * BENCH_OHM / (MIRROR_RATIO * UNITS_PER_SLICE)


def unclamped_code(count, z_ohm, wiring_ohm=WIRING_OHM):
    """Code in half-slices for target impedance z_ohm, before the clamp.

    The pad wiring is in series with every group, so it is taken off the
    target before the slices are shared out.
    """
    z_ohm = float(z_ohm)
    if not math.isfinite(z_ohm) or z_ohm <= 0:
        raise ValueError(f"impedance must be positive, not {z_ohm}")
    if z_ohm <= wiring_ohm:
        raise ValueError(f"impedance {z_ohm} ohm is not above the wiring {wiring_ohm} ohm")
    return math.floor(2 * slice_ohm(count) / (z_ohm - wiring_ohm) + 0.5)


def code(count, z_ohm, wiring_ohm=WIRING_OHM):
    """8-bit code in half-slices for target impedance z_ohm, clamped at 255."""
    return min(CODE_MAX, unclamped_code(count, z_ohm, wiring_ohm))


def table(z_ohm=DRIVE_OHM, odt_side_ohm=ODT_SIDE_OHM):
    """All 128 entries as (drive code, ODT code) pairs, indexed by count."""
    return [(code(n, z_ohm), code(n, odt_side_ohm)) for n in range(COUNT_MAX + 1)]


def reset_codes():
    """Register reset values: the 34 ohm and 60 ohm ODT codes at typical."""
    return code(TYPICAL_COUNT, DRIVE_OHM), code(TYPICAL_COUNT, ODT_SIDE_OHM)


def count_from_decisions(decisions):
    """Count found by the binary search, MSB first.

    Each decision is True where the array was still weaker than the
    reference with that bit set, so the bit is kept.
    """
    decisions = list(decisions)
    if len(decisions) != BITS:
        raise ValueError(f"a search takes {BITS} decisions, not {len(decisions)}")
    count = 0
    for decision in decisions:
        if not isinstance(decision, bool):
            raise TypeError(f"decision {decision!r} is not True or False")
        count = 2 * count + decision
    return count


def failed(count):
    """True for a count that no correct 15 kOhm resistor gives."""
    check_count(count)
    return count in (0, COUNT_MAX) or not COUNT_LOW <= count <= COUNT_HIGH


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration look-up table")
    parser.add_argument("--count", type=int, help="one count; without it the whole table is printed")
    parser.add_argument("--z", type=float, default=DRIVE_OHM, help="drive impedance in ohm")
    parser.add_argument("--odt", type=float, default=ODT_SIDE_OHM, help="ODT impedance of one side in ohm")
    args = parser.parse_args(argv)
    if args.count is not None:
        print(f"count = {args.count}")
        print(f"drive_code = {code(args.count, args.z)}")
        print(f"odt_code = {code(args.count, args.odt)}")
        return
    for n, (drive, odt) in enumerate(table(args.z, args.odt)):
        print(f"{n:3d} {drive:3d} {odt:3d}")


if __name__ == "__main__":
    main()
