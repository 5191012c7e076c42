# ==============================================================================
# dc_codes.py            line fit of the eight DC codes
# ==============================================================================

import math
import sys

from .ngspice_log import LogError, need, read_values, run_log

BITS = 10
POINTS = 8
FIRST_TRIAL = 512
IDEAL_SLOPE = 512.0  # codes per volt: 1024 codes over 2 Vpp
SLOPE_TOLERANCE = 0.10


def fit_line(inputs, codes):
    """Least-squares slope and intercept of codes against inputs."""
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise ValueError("the inputs are all equal, so no line can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    return slope, mean_y - slope * mean_x


def ideal_code(vin):
    """Code of a perfect converter that follows the controller's trial rule.

    The N array holds the trial code and the P array its complement, so the
    plates differ by vin - (trial - 512) / 512 V, and a difference above zero
    keeps the trial bit. Code c thus begins at (c - 512) / 512 V, so the
    centres of the steps lie on 512 * vin + 511.5.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if vin * IDEAL_SLOPE > trial - FIRST_TRIAL:
            code = trial
    return code


def why_not_converting(cal_done_seen, inputs, codes):
    """A reason why these codes are no conversion, or "" if they are one."""
    if not cal_done_seen:
        return "cal_done never rose"
    if len(codes) != POINTS or any(math.isnan(code) for code in codes):
        return f"{sum(not math.isnan(code) for code in codes)} of {POINTS} valid pulses came"
    order = sorted(range(POINTS), key=lambda index: inputs[index])
    ordered = [codes[index] for index in order]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        return "the codes do not strictly increase with the input: " + " ".join(f"{code:g}" for code in ordered)
    slope, _ = fit_line(inputs, codes)
    if abs(slope / IDEAL_SLOPE - 1) > SLOPE_TOLERANCE:
        return f"the slope is {slope:.1f} codes/V, more than 10 % from {IDEAL_SLOPE:g}"
    return ""


def figures(inputs, codes):
    """fit_error_lsb, offset_error_lsb and gain_error_pct of the fitted line."""
    slope, intercept = fit_line(inputs, codes)
    residual = max(abs(code - (slope * vin + intercept)) for vin, code in zip(inputs, codes))

    # The offset is taken against the same fit of the ideal staircase at these
    # inputs (511.5 at the bench inputs), so a perfect converter reads zero.
    _, ideal_intercept = fit_line(inputs, [ideal_code(vin) for vin in inputs])
    return {
        "fit_error_lsb": residual,
        "offset_error_lsb": intercept - ideal_intercept,
        "gain_error_pct": 100 * (slope / IDEAL_SLOPE - 1),
    }


def main():
    try:
        values = read_values(run_log())
        inputs = need(values, *(f"vin{index}" for index in range(1, POINTS + 1)))
        codes = [values.get(f"code{index}", math.nan) for index in range(1, POINTS + 1)]
        cal_done_seen = not math.isnan(values.get("cal_done_s", math.nan))
    except LogError as error:
        print(f"dc_codes: {error}", file=sys.stderr)
        return 1
    if any(math.isnan(vin) for vin in inputs):
        print("dc_codes: an input was not measured", file=sys.stderr)
        return 1

    reason = why_not_converting(cal_done_seen, inputs, codes)
    if reason:
        print(f"dc_codes: no figure, because {reason}")
        return 0
    for name, value in figures(inputs, codes).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
