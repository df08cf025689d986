"""Static equations of the Tomlux column model, as model/tomlux_column.sv has them."""

import math

import numpy as np

BISECTION_STEPS = 50
KNEE_LIMIT = 40.0


def softplus(value):
    """ln(1 + e^value), without overflow."""
    return np.logaddexp(0.0, value)


def knee_loss(parameters, column):
    """PD drop that the loop needs once the shared load leaves saturation."""
    return parameters["KNEE_LOSS_V"] * softplus((np.asarray(column) - parameters["KNEE_V"]) / parameters["KNEE_WIDTH_V"])


def effective_feedback(parameters):
    """Cfb as the CTIA's finite open-loop gain leaves it."""
    cfb, cp, gain = parameters["CFB_F"], parameters["CP_F"], parameters["CTIA_GAIN"]
    return cfb + (cfb + cp) / gain


def island_charge(parameters, column):
    """Charge drawn from the island that leaves the column line at a level."""
    column = np.asarray(column, dtype=float)
    island = parameters["CFB_F"] + parameters["CP_F"]
    return effective_feedback(parameters) * (column - parameters["VSTAR_V"]) + island * knee_loss(parameters, column)


def ctia_column(parameters, charge, vdda):
    """Column line for an island charge, by bisection between its floor and VDDA."""
    charge = np.asarray(charge, dtype=float)
    low = np.full_like(charge, parameters["COL_BOTTOM_V"])
    high = np.full_like(charge, vdda)
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        below = island_charge(parameters, middle) < charge
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return 0.5 * (low + high)


def out_limit(parameters, level):
    """OUT with the amplifier's soft top and its floor."""
    level = np.asarray(level, dtype=float)
    top, knee = parameters["OUT_TOP_V"], parameters["OUT_KNEE_V"]
    limited = top - knee * softplus((top - level) / knee)
    bottom = parameters["OUT_BOTTOM_V"]
    return bottom + knee * softplus((limited - bottom) / knee)


def dds_out(parameters, signal_level, reset_level):
    """Held OUT for the column line's signal and reset levels.

    The charge at X is kept from the opening of AZ, with Y at the signal level,
    to the end of the reset sample, with the amplifier's finite gain.
    """
    ch2 = parameters["CH2_F"]
    ratio = parameters["CH_RATIO"]
    gain = parameters["DDS_GAIN"]
    total = (1.0 + ratio) * ch2 + parameters["CX_F"]
    trip = parameters["VTRIP_V"]
    held = (parameters["VREF_V"] * ch2 + ratio * ch2 * (np.asarray(signal_level) - np.asarray(reset_level))
            - parameters["X_CHARGE_C"] + total * trip / gain) / (ch2 + total / gain)
    return out_limit(parameters, held)


def read_out(parameters, charge, vdda, reset_charge=0.0):
    """Held OUT of a read whose island holds a charge beyond the pedestal.

    The island goes on collecting after its release, so the reset sample
    holds reset_charge beyond the pedestal.
    """
    pedestal = parameters["PEDESTAL_C"]
    signal_level = ctia_column(parameters, np.asarray(charge, dtype=float) + pedestal, vdda)
    reset_level = ctia_column(parameters, np.asarray(reset_charge, dtype=float) + pedestal, vdda)
    return dds_out(parameters, signal_level, reset_level)


def check_finite(parameters):
    """Names of parameters that are not finite numbers."""
    return [name for name, value in parameters.items() if not math.isfinite(value)]
