import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, got {value!r}")


# RESONATOR

def series_inductance(l1, l2, k):
    """Two windings in series, aiding: L1 + L2 + 2M with M = k sqrt(L1 L2)."""
    _positive(l1=l1, l2=l2)
    if not 0 <= k <= 1:
        raise ModelError(f"coupling k must lie in 0 to 1, got {k!r}")
    return l1 + l2 + 2 * k * math.sqrt(l1 * l2)


def resonance(inductance, capacitance):
    """f0 = 1 / (2 pi sqrt(L C))."""
    _positive(inductance=inductance, capacitance=capacitance)
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_capacitance(inductance, frequency):
    """C that resonates with L at f."""
    _positive(inductance=inductance, frequency=frequency)
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def parallel_resistance(q, frequency, inductance):
    """Rp = Q w0 L, the tank's loss as one differential resistor."""
    _positive(q=q, frequency=frequency, inductance=inductance)
    return q * 2 * math.pi * frequency * inductance


# SWING

def swing(current, rp, limit):
    """Differential peak: (4/pi) I Rp while current-limited, bounded by the tail headroom."""
    _positive(current=current, rp=rp, limit=limit)
    return min(4 / math.pi * current * rp, limit)


def swings(currents, rp, limit):
    """Swing at each tail state from the DAC's currents."""
    return [swing(current, rp, limit) for current in currents]


# CALIBRATION

def search(amplitudes, threshold):
    """Replay the tail code search.

    amplitudes holds the differential peak for each state 2 * code + half. Each bit is
    kept while its trial swing stays at or below the threshold, and the final code
    carries the half step. Returns the final code and its amplitude.
    """
    if len(amplitudes) != 32:
        raise ModelError(f"search needs 32 amplitudes (16 codes, half step off and on), got {len(amplitudes)}")
    _positive(threshold=threshold)
    code = 0
    for bit in (8, 4, 2, 1):
        if amplitudes[2 * (code | bit)] <= threshold:
            code |= bit
    return code, amplitudes[2 * code + 1]


# PHASE NOISE

def leeson(noise_factor, temp_c, signal_power, f0, q, offset):
    """Leeson estimate in dBc/Hz: 10 log10[(2 F k T / Psig)(1 + (f0 / (2 Q df))^2)]."""
    _positive(noise_factor=noise_factor, signal_power=signal_power, f0=f0, q=q, offset=offset)
    temp_k = temp_c + KELVIN
    _positive(temp_k=temp_k)
    floor = 2 * noise_factor * BOLTZMANN * temp_k / signal_power
    return 10 * math.log10(floor * (1 + (f0 / (2 * q * offset)) ** 2))


def signal_power(amplitude, rp):
    """Power in the tank's loss at a differential peak amplitude: A^2 / (2 Rp)."""
    _positive(amplitude=amplitude, rp=rp)
    return amplitude ** 2 / (2 * rp)


def noise_factor(noise_density, temp_c, rp):
    """Noise current density across the tank over that of the tank's loss alone, 4 k T / Rp."""
    _positive(noise_density=noise_density, rp=rp)
    return noise_density / (4 * BOLTZMANN * (temp_c + KELVIN) / rp)


def figure_of_merit(phase_noise, f0, offset, power):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW)."""
    _positive(f0=f0, offset=offset, power=power)
    return -phase_noise + 20 * math.log10(f0 / offset) - 10 * math.log10(power / 1e-3)
