import math

BOLTZMANN = 1.380649e-23


def thermal_vn(gm_n, gm_p, n_n, n_p, f_low, f_high, temp_c=27.0):
    """Input-referred channel noise of an inverter at its trip point, integrated from f_low to f_high (V rms).
    Each device contributes 4kT (2/3) n gm of drain current noise."""
    if min(gm_n, gm_p) <= 0 or min(n_n, n_p) < 1 or not 0 < f_low < f_high:
        raise ValueError("gm must be positive, n at least 1 and the band ordered")
    kt = BOLTZMANN * (temp_c + 273.15)
    density = 4 * kt * (2 / 3) * (n_n * gm_n + n_p * gm_p) / (gm_n + gm_p) ** 2
    return math.sqrt(density * (f_high - f_low))
