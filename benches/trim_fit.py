"""Two-count trim arithmetic across both DIV4 ranges: the second code, the line fit and the written codes."""
import math

F_CLK = 100e3          # test clock
COUNT_4HZ = 7958       # f_clk / (pi 4 Hz)
COUNT_MIN = 150        # counts outside this window reject the part
COUNT_MAX = 16000
CODE_MIN = 16          # usable code range, in both ranges
CODE_MAX = 1023
DIV4_RATIO = 4         # nominal; its systematic error enters every target off the measured points


def check_count(count):
    if not COUNT_MIN <= count <= COUNT_MAX:
        raise ValueError(f"count {count} outside {COUNT_MIN} to {COUNT_MAX}, part rejected")


def check_div4(div4):
    if div4 not in (0, 1):
        raise ValueError(f"DIV4 level {div4!r} is neither low nor high")


def second_code(count_top):
    """DIV4-high code that the count at code 1023 with DIV4 low predicts for 4 Hz."""
    check_count(count_top)
    code = int(math.floor(DIV4_RATIO * CODE_MAX * count_top / COUNT_4HZ + 0.5))
    return min(CODE_MAX, max(CODE_MIN, code))


def scaled_code(code, div4):
    """A code on the DIV4-low scale: with DIV4 high, code c counts as c / DIV4_RATIO."""
    check_div4(div4)
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} outside {CODE_MIN} to {CODE_MAX}")
    return code / DIV4_RATIO if div4 else float(code)


def fit(points):
    """Line a + b c through 1/(c count) against c, the DIV4-low-scale code, from two (code, count, div4) points."""
    if len(points) != 2:
        raise ValueError("the fit takes exactly two points")
    scaled = []
    for point in points:
        if len(point) != 3:
            raise ValueError(f"point {point} is not (code, count, div4)")
        code, count, div4 = point
        check_count(count)
        scaled.append((scaled_code(code, div4), count))
    (code_1, count_1), (code_2, count_2) = sorted(scaled)
    if code_1 == code_2:
        raise ValueError("the two trim points sit at the same code on the DIV4-low scale")
    y_1 = 1.0 / (code_1 * count_1)
    y_2 = 1.0 / (code_2 * count_2)
    slope = (y_2 - y_1) / (code_2 - code_1)
    return y_1 - slope * code_1, slope


def predicted_f0(intercept, slope, code, div4):
    """Corner frequency that the fitted line gives at a code and DIV4 level: f_clk c (a + b c) / pi."""
    scaled = scaled_code(code, div4)
    return F_CLK * scaled * (intercept + slope * scaled) / math.pi


def top_of_div4_high(intercept, slope):
    """Predicted corner at code 1023 with DIV4 high, the top of the lower range."""
    return predicted_f0(intercept, slope, CODE_MAX, 1)


def target_code(intercept, slope, frequency):
    """Code and DIV4 level to write for a target: solve c (a + b c) = pi f / f_clk on the DIV4-low scale.

    A target below the top of DIV4 high is written with DIV4 high at DIV4_RATIO c, the others with
    DIV4 low at c, each rounded to the nearest code.
    """
    goal = math.pi * frequency / F_CLK
    root = intercept * intercept + 4.0 * slope * goal
    if frequency <= 0 or root < 0 or intercept + math.sqrt(root) <= 0:
        raise ValueError(f"no code reaches {frequency} Hz on this fit")
    code = 2.0 * goal / (intercept + math.sqrt(root))
    div4 = 1 if frequency < top_of_div4_high(intercept, slope) else 0
    exact = code * DIV4_RATIO if div4 else code
    rounded = int(math.floor(exact + 0.5))
    if not CODE_MIN <= rounded <= CODE_MAX:
        raise ValueError(f"{frequency} Hz needs code {exact:.1f} with DIV4 {'high' if div4 else 'low'}, "
                         f"outside {CODE_MIN} to {CODE_MAX}")
    return rounded, div4


def error_pct(measured, target):
    return 100.0 * (measured - target) / target
