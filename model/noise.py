"""Output noise at the final state, from .noise, with the divider's silent thermal noise added."""
import re

import numpy as np

from simulate import SimulationFailed

BOLTZMANN = 1.380649e-23
BAND = (10.0, 100e3)

# One line of .noise's summary per noise generator, under the device or resistor it belongs to.
GENERATOR = re.compile(r"^onoise_total(?:\.m\.(?P<device>.+)\.(?P<source>id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|"
                       r"rbps|rbsb|rd|rg|rs)|_(?P<resistor>.+)_(?P<kind>thermal|1overf))$")
# The res_xhigh_po bodies of the ladder are behavioural and silent, and the tree's fully-on
# NMOS gives negative thermal noise, so both are replaced by the Nyquist noise of the
# port that they present to FB.
REPLACED = ("xladder.", "xtree.")


def generators(figures):
    """The integrated output noise of each generator, in Vrms over the band."""
    found = {}
    for name, value in figures.items():
        match = GENERATOR.match(name)
        if match:
            found[name] = value
    if not found:
        raise SimulationFailed("noise: no generator in the summary")
    return found


def replaced(name):
    return any(f".{prefix}" in name or f"_{prefix}" in name for prefix in REPLACED)


def device_of(name):
    match = GENERATOR.match(name)
    return match.group("device") or match.group("resistor")


def device_noise(found, coupling=1e-9):
    """Root sum of squares of every generator outside the ladder and the tree.

    A generator elsewhere that is not a number is left out only when the rest of its
    device's generators reach the output with less than COUPLING in all, as the
    comparator's output pull-down does when it is fully on. Anything else fails.
    Returns the noise, the number of generators replaced and the number left out.
    """
    kept = {name: value for name, value in found.items() if not replaced(name)}
    unusable = [name for name, value in kept.items() if not np.isfinite(value) or value < 0]
    left_out = 0
    for name in unusable:
        device = device_of(name)
        others = [value for other, value in kept.items()
                  if device_of(other) == device and np.isfinite(value) and value >= 0]
        if not others or np.sqrt(np.sum(np.square(others))) >= coupling:
            raise SimulationFailed(f"noise: {name} is {kept[name]}, and its device reaches the output")
        del kept[name]
        left_out += 1
    return float(np.sqrt(np.sum(np.square(list(kept.values()))))), len(found) - len(kept) - left_out, left_out


def port_noise(frequency, gain, resistance, temperature_c):
    """The thermal noise of the divider and tap tree as seen at FB, 4 k T R, times the
    gain from FB to the output, integrated over the band."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise SimulationFailed("noise: the gain from FB has no usable frequency grid")
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise SimulationFailed(f"noise: the gain from FB covers {frequency[0]} to {frequency[-1]} Hz, "
                               "not the whole band")
    density = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance * gain ** 2
    return float(np.sqrt(np.trapezoid(density, frequency)))


def read_columns(path, columns):
    """A wrdata file: pairs of scale and value columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationFailed(f"noise: cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationFailed(f"noise: {path} has shape {data.shape}")
    return data


def total(device, added):
    return float(np.hypot(device, added))
