"""Judge the controller's RTL bench: codes against the SAR search, and the bench's pin checks."""

import math
import sys

from reecap.codes import sar_code

CHECKS = (
    "unknown_output", "pd_clear", "complement", "dout_hold",
    "drdy_width", "sequence", "first_drdy", "drdy_count",
    "bias_off", "bias_exclusive", "range", "idle_hold",
)

# a conversion's range: the wake frame and normal frames, or low-power frames
RANGES = (0, 1)


class BenchError(ValueError):
    pass


def parse(text):
    """Conversions (input, code, cycles since release, range) and check counts of one bench output."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "rtl_bench sar_ctrl":
        raise BenchError("missing bench header line")
    conversions = []
    checks = {}
    end = None
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if not parts:
            continue
        if end is not None:
            raise BenchError(f"line {number}: text after the end line")
        try:
            if parts[0] == "conv" and len(parts) == 6:
                vdiff = float(parts[1])
                code = int(parts[2])
                cycles = float(parts[3])
                int(parts[4])
                span = int(parts[5])
                if not (math.isfinite(vdiff) and math.isfinite(cycles)):
                    raise ValueError("non-finite value")
                if span not in RANGES:
                    raise ValueError("unknown range")
                conversions.append((vdiff, code, cycles, span))
            elif parts[0] == "check" and len(parts) == 4:
                evaluated, failed = int(parts[2]), int(parts[3])
                if parts[1] in checks or not 0 <= failed <= evaluated:
                    raise ValueError("repeated or inconsistent check")
                checks[parts[1]] = (evaluated, failed)
            elif parts[0] == "fail" and len(parts) >= 3:
                pass
            elif parts[0] == "end" and len(parts) == 2:
                end = int(parts[1])
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise BenchError(f"line {number}: {error}: {line!r}") from None
    if end is None:
        raise BenchError("bench output ends without its end line")
    if end != len(conversions):
        raise BenchError(f"end line counts {end} conversions, file holds {len(conversions)}")
    if not conversions:
        raise BenchError("no conversions")
    missing = [name for name in CHECKS if name not in checks]
    if missing:
        raise BenchError(f"checks missing: {', '.join(missing)}")
    return conversions, checks


def judge(conversions, checks):
    """Failure counts: wrong codes, failed pin checks, checks that never ran, ranges never converted."""
    inputs = [vdiff for vdiff, _, _, _ in conversions]
    expected = sar_code(inputs)
    wrong = sum(int(code != want) for (_, code, _, _), want in zip(conversions, expected))
    pin = sum(failed for _, failed in checks.values())
    idle = sum(1 for evaluated, _ in checks.values() if evaluated == 0)
    counts = {span: sum(1 for *_, got in conversions if got == span) for span in RANGES}
    unconverted = sum(1 for count in counts.values() if count == 0)
    return {"code_errors": wrong, "pin_failures": pin, "idle_checks": idle,
            "unconverted_ranges": unconverted, "lp_conversions": counts[1],
            "failures": wrong + pin + idle + unconverted}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m reecap.rtl_bench BENCH_OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding="ascii") as handle:
            text = handle.read()
        conversions, checks = parse(text)
    except (OSError, UnicodeDecodeError, BenchError) as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1
    result = judge(conversions, checks)
    for name, (evaluated, failed) in checks.items():
        if failed or not evaluated:
            print(f"rtl_bench: check {name}: {failed} of {evaluated} failed", file=sys.stderr)
    if result["unconverted_ranges"]:
        print("rtl_bench: a range without conversions", file=sys.stderr)
    print(f"failures = {result['failures']}")
    print(f"conversions = {len(conversions)}")
    print(f"lp_conversions = {result['lp_conversions']}")
    print(f"code_errors = {result['code_errors']}")
    print(f"pin_failures = {result['pin_failures']}")
    print(f"pin_checks = {sum(evaluated for evaluated, _ in checks.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
