"""Two-code trim arithmetic: the second code, the line fit and the target codes."""
import math

F_CLK = 100e3          # test clock
COUNT_4HZ = 7958       # f_clk / (pi 4 Hz)
COUNT_MIN = 150        # counts outside this window reject the part
COUNT_MAX = 16000
CODE_MAX = 1023


def second_code(count_top):
    """Code that the count at 1023 predicts for 4 Hz."""
    check_count(count_top)
    return min(CODE_MAX, max(1, int(math.floor(CODE_MAX * count_top / COUNT_4HZ + 0.5))))


def check_count(count):
    if not COUNT_MIN <= count <= COUNT_MAX:
        raise ValueError(f"count {count} outside {COUNT_MIN} to {COUNT_MAX}, part rejected")


def fit(points):
    """Line through 1/(code count) against code, from two (code, count) points in any order."""
    if len(points) != 2:
        raise ValueError("the fit takes exactly two points")
    (code_1, count_1), (code_2, count_2) = sorted(points)
    if code_1 == code_2:
        raise ValueError("the two trim codes are equal")
    for code, count in points:
        if code <= 0:
            raise ValueError(f"code {code} is not positive")
        check_count(count)
    y_1 = 1.0 / (code_1 * count_1)
    y_2 = 1.0 / (code_2 * count_2)
    slope = (y_2 - y_1) / (code_2 - code_1)
    return y_1 - slope * code_1, slope


def target_code(intercept, slope, frequency):
    """Nearest code whose predicted corner is the target: code (a + b code) = pi f / f_clk."""
    goal = math.pi * frequency / F_CLK
    root = intercept * intercept + 4.0 * slope * goal
    if root < 0 or intercept + math.sqrt(root) <= 0:
        raise ValueError(f"no code reaches {frequency} Hz on this fit")
    code = 2.0 * goal / (intercept + math.sqrt(root))
    rounded = int(math.floor(code + 0.5))
    if not 1 <= rounded <= CODE_MAX:
        raise ValueError(f"{frequency} Hz needs code {code:.1f}, outside 1 to {CODE_MAX}")
    return rounded


def error_pct(measured, target):
    return 100.0 * (measured - target) / target
