"""Pad current model of the whole path and its fit to transistor runs."""

import numpy as np

BOLTZMANN_EV = 8.617333262e-5
GAIN = 10.0
GAIN_LOW = 100.0
V_CENTRE = 2.3
T_NOMINAL = 300.15
T_LEAK = 398.15
NAMES = ("e0", "e1", "ei", "g", "vk", "rk", "vh", "il", "ea")

# typical size of each parameter, for the Jacobian's steps and the damping's scale
SCALE = {"e0": 1e-3, "e1": 1e-5, "ei": 100.0, "g": 1e-4, "vk": 0.1, "rk": 1e3, "vh": 0.02,
         "il": 1e-10, "ea": 0.1}
START = {"e0": 0.0, "e1": 0.0, "ei": 0.0, "g": 0.0, "vk": 1.0, "rk": 5e3, "vh": 0.1,
         "il": 0.0, "ea": 1.12}

# The low range carries a tenth of the input for the same pad current, so its headroom's current
# term is ten times larger.
SCALE_LOW = dict(SCALE, rk=1e4)
START_LOW = dict(START, rk=5e4)

# The headroom loss must grow with the input current and stay a soft knee, and the input loss's
# activation energy stays between half the band gap (generation) and a little above it (diffusion),
# so that neither term can stand in for an error of another shape.
BOUNDS = {"rk": (0.0, np.inf), "vh": (0.01, 0.5), "ea": (0.55, 1.4)}

# In the low range the headroom shows at one point of the grid (5 uA, 1.3 V), and a free knee fits
# it with vk near -200 V and a copy that drops to zero at 7 uA. Below 1.3 V the transistors' gain at
# 5 uA falls by about 0.1% for each 0.1 V, so we hold the knee above 0 V and at least that soft.
BOUNDS_LOW = dict(BOUNDS, vk=(0.0, 2.0), vh=(0.1, 0.5))


def pad_current(params: dict, iin, vpad, temp_k, gain=GAIN):
    """Sinking pad current, the same equations as model/jura_probe.va."""
    iin, vpad, temp_k = (np.asarray(x, dtype=float) for x in (iin, vpad, temp_k))
    law = (temp_k / T_LEAK) ** 3 * np.exp(params["ea"] / BOLTZMANN_EV * (1 / T_LEAK - 1 / temp_k))
    loss = params["il"] * law
    error = params["e0"] + params["e1"] * (temp_k - T_NOMINAL) + params["ei"] * iin
    headroom = 1 + np.exp(np.minimum((params["vk"] + params["rk"] * iin - vpad) / params["vh"], 80))
    return gain * (1 + error) * (1 + params["g"] * (vpad - V_CENTRE)) * (iin - loss) / headroom


def gain_error_pct(ipad_model, ipad_ref):
    """Largest |Ipad(model) / Ipad(reference) - 1| in percent."""
    model = np.asarray(ipad_model, dtype=float)
    ref = np.asarray(ipad_ref, dtype=float)
    if model.shape != ref.shape or model.size == 0:
        raise ValueError("model and reference must be equal, non-empty arrays")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(ref))) or np.any(ref == 0):
        raise ValueError("currents must be finite and the reference non-zero")
    return float(100 * np.max(np.abs(model / ref - 1)))


def check_points(iin, vpad, temp_k, ipad):
    arrays = [np.asarray(x, dtype=float) for x in (iin, vpad, temp_k, ipad)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise ValueError("fit data must be four equal, non-empty vectors")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("fit data hold a value that is not finite")
    if np.any(arrays[0] <= 0) or np.any(arrays[2] <= 0):
        raise ValueError("input current and temperature must be positive")
    return arrays


def fit(iin, vpad, temp_k, ipad, iterations=60, low_range=False):
    """Levenberg-Marquardt on the pad current's error relative to the gain times the input, which
    stays defined where a faulty path sources current; returns the parameters and the largest
    residual in percent."""
    iin, vpad, temp_k, ipad = check_points(iin, vpad, temp_k, ipad)
    gain = GAIN_LOW if low_range else GAIN
    start, sizes, bounds = (START_LOW, SCALE_LOW, BOUNDS_LOW) if low_range else (START, SCALE, BOUNDS)
    scale = np.array([sizes[n] for n in NAMES])
    x = np.array([start[n] for n in NAMES]) / scale
    low = np.array([bounds.get(n, (-np.inf, np.inf))[0] for n in NAMES]) / scale
    high = np.array([bounds.get(n, (-np.inf, np.inf))[1] for n in NAMES]) / scale

    def residual(x):
        params = dict(zip(NAMES, x * scale))
        return (pad_current(params, iin, vpad, temp_k, gain) - ipad) / (gain * iin)

    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = np.zeros_like(x)
            step[k] = 1e-4
            jacobian[:, k] = (residual(x + step) - residual(x - step)) / 2e-4
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(20):
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(x + delta, low, high)
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if np.isfinite(cost_trial) and cost_trial < cost:
                x, r, cost, improved = trial, r_trial, cost_trial, True
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved:
            break
    params = dict(zip(NAMES, (x * scale).tolist()))
    return params, float(100 * np.max(np.abs(r)))
