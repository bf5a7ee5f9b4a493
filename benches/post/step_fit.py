"""Corner frequency and Q of a second-order low-pass from its response to a small input step."""
import math

import numpy as np

GRID_POINTS = 400          # uniform resampling of the record, so uneven time steps weigh nothing
SCAN = np.exp(np.linspace(math.log(0.25), math.log(4.0), 57))
ITERATIONS = 60
RESIDUAL_LIMIT = 0.01      # rms residual against the step's size; more means no second-order response


def unit_step(time, f0, q):
    """Step response of 1 / (1 + s / (q w0) + (s / w0)^2), zero before t = 0."""
    if f0 <= 0 or q <= 0:
        raise ValueError(f"f0 {f0:g} and Q {q:g} must be positive")
    w0 = 2 * math.pi * f0
    zeta = 1 / (2 * q)
    t = np.clip(np.asarray(time, dtype=float), 0, None)
    if abs(zeta - 1) < 1e-6:
        return 1 - (1 + w0 * t) * np.exp(-w0 * t)
    root = np.sqrt(complex(zeta * zeta - 1))
    p1 = w0 * (-zeta + root)
    p2 = w0 * (-zeta - root)
    response = 1 + (p2 * np.exp(p1 * t) - p1 * np.exp(p2 * t)) / (p1 - p2)
    return np.where(np.asarray(time) > 0, response.real, 0.0)


def corner_3db(f0, q):
    """-3 dB frequency of the same low-pass."""
    a = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


def _linear_part(t, y, f0, q):
    """Best initial level and step size for one f0 and Q, with the residual."""
    basis = np.column_stack([np.ones_like(t), unit_step(t, f0, q)])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coefficients, y - basis @ coefficients


def fit_step(time, value, step_time, duration, f0_guess, q_guess=0.707):
    """f0, Q, initial level and step size of a record that steps at step_time.

    The record from step_time to step_time + duration is resampled on a uniform grid. The initial
    level and the step size enter linearly and are solved at each f0 and Q, and f0 and Q are found
    by a scan of f0 around the guess followed by damped Gauss-Newton on their logarithms.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 8:
        raise ValueError("the record is too short or its columns differ in length")
    if not np.all(np.isfinite(value)):
        raise ValueError("the record holds values that are not finite")
    if step_time < time[0] or step_time + duration > time[-1] * (1 + 1e-9):
        raise ValueError(f"step at {step_time:g} s for {duration:g} s is not inside the record")
    grid = step_time + duration * np.arange(GRID_POINTS) / (GRID_POINTS - 1)
    y = np.interp(grid, time, value)
    t = grid - step_time

    def cost(parameters):
        _, residual = _linear_part(t, y, math.exp(parameters[0]), math.exp(parameters[1]))
        return residual

    # SCAN
    start = min((np.sum(cost([math.log(f0_guess * factor), math.log(q_guess)]) ** 2), factor)
                for factor in SCAN)[1]
    parameters = np.array([math.log(f0_guess * start), math.log(q_guess)])

    # GAUSS-NEWTON
    damping = 1e-3
    residual = cost(parameters)
    for _ in range(ITERATIONS):
        jacobian = np.empty((t.size, 2))
        for k in range(2):
            shifted = parameters.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (cost(shifted) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial = parameters + step
        trial_residual = cost(trial)
        if np.sum(trial_residual ** 2) < np.sum(residual ** 2):
            parameters, residual = trial, trial_residual
            damping = max(damping / 10, 1e-9)
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e6:
                break

    f0, q = (math.exp(parameter) for parameter in parameters)
    (level, size), residual = _linear_part(t, y, f0, q)
    if size == 0:
        raise ValueError("the record does not step")
    error = float(np.sqrt(np.mean(residual ** 2)) / abs(size))
    if error > RESIDUAL_LIMIT:
        raise ValueError(f"residual {error * 100:.3g} % of the step: not a second-order step response")
    return {"f0": f0, "q": q, "level": float(level), "size": float(size), "residual": error}
