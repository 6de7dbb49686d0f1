import math

from model.gain import BOLTZMANN, CHARGE
from model.spice import ModelError


def pair_density(temp_c, base_resistance, collector_current, base_current, input_resistance, source_resistance):
    """Input noise power density of both halves of the pair, in V^2/Hz.

    Each half: thermal noise of rb + re at its base, collector shot noise through the input resistance,
    and base shot noise through the source and base resistance.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    half = (kt4 * base_resistance
            + 2 * CHARGE * collector_current * input_resistance ** 2
            + 2 * CHARGE * base_current * (source_resistance + base_resistance) ** 2)
    return 2 * half


def load_density(temp_c, load_resistance, input_resistance):
    """Both loads' thermal noise currents, referred to the input through the input resistance."""
    return 2 * 4 * BOLTZMANN * (temp_c + 273.15) / load_resistance * input_resistance ** 2


def current_density(differential_current, input_resistance):
    """A differential collector noise current (cp less cn, in A/rtHz) referred to the input."""
    return (differential_current * input_resistance) ** 2


def fit_base_resistance(temp_c, pair_density_measured, collector_current, base_current, input_resistance,
                        source_resistance):
    """rb + re for which pair_density equals the block's own pair noise."""
    low, high = 0.0, 1e4
    if pair_density(temp_c, low, collector_current, base_current, input_resistance, source_resistance) > pair_density_measured:
        raise ModelError("the pair's shot noise alone exceeds its simulated noise")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if pair_density(temp_c, middle, collector_current, base_current, input_resistance,
                        source_resistance) > pair_density_measured:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def total(*densities):
    return math.sqrt(sum(densities))
