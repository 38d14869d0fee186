"""Strobe tracking law"""

import argparse

CODES = 255


def offset_steps(zero, full):
    """Code-0 delay counted in steps, R = 255 T0 / (T255 - T0), from the ring periods at codes 0 and 255."""
    if zero <= 0 or full <= zero:
        raise ValueError("the ring period at code 255 must exceed the one at code 0, both positive")
    return CODES * zero / (full - zero)


def tracked_code(code, zero_now, full_now, zero_trained, full_trained):
    """Code whose ring period now equals the trained code's ring period at training, each period taken as
    linear in the code between the ring's ends, c' = (T0 + c (T255 - T0) / 255 - t0) 255 / (t255 - t0)."""
    offset_steps(zero_now, full_now)
    offset_steps(zero_trained, full_trained)
    period = zero_trained + code * (full_trained - zero_trained) / CODES
    return (period - zero_now) * CODES / (full_now - zero_now)


def code0_law_code(code, zero_now, zero_trained, full_trained):
    """Former law of the code-0 ring alone, c' = (c + R) / k - R with k = t0 / T0."""
    if zero_now <= 0:
        raise ValueError("the ring period must be positive")
    offset = offset_steps(zero_trained, full_trained)
    ratio = zero_now / zero_trained
    return (code + offset) / ratio - offset


def target_code(code, zero_now, full_now, zero_trained, full_trained):
    """Nearest whole tracked code, and whether it has left 0 to 255 (a retrain request)."""
    nearest = round(tracked_code(code, zero_now, full_now, zero_trained, full_trained))
    return nearest, not 0 <= nearest <= CODES


def main():
    parser = argparse.ArgumentParser(description="Apply the strobe tracking law to one trained code")
    laws = parser.add_subparsers(dest="law", required=True)
    law = laws.add_parser("law", help="the law, with both ends of the ring counted now")
    law.add_argument("code", type=float)
    law.add_argument("zero_now", type=float, help="ring period at code 0 now")
    law.add_argument("full_now", type=float, help="ring period at code 255 now")
    law.add_argument("zero_trained", type=float, help="ring period at code 0 at training")
    law.add_argument("full_trained", type=float, help="ring period at code 255 at training")
    alone = laws.add_parser("code0", help="the former law of the code-0 ring alone")
    alone.add_argument("code", type=float)
    alone.add_argument("zero_now", type=float, help="ring period at code 0 now")
    alone.add_argument("zero_trained", type=float, help="ring period at code 0 at training")
    alone.add_argument("full_trained", type=float, help="ring period at code 255 at training")
    arguments = parser.parse_args()
    if arguments.law == "law":
        value = tracked_code(arguments.code, arguments.zero_now, arguments.full_now,
                             arguments.zero_trained, arguments.full_trained)
    else:
        value = code0_law_code(arguments.code, arguments.zero_now, arguments.zero_trained, arguments.full_trained)
    print(f"{value:.9g}")


if __name__ == "__main__":
    main()
