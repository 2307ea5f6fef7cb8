import math
from numbers import Real

# Equations (1) and (2) of A 25-GHz Differential LC-VCO in 90-nm CMOS take P in mW.
MILLIWATT = 1e-3


class FomError(ValueError):
    pass


def _checked(carrier_hz, offset_hz, noise_dbc, power_w):
    values = {"carrier": carrier_hz, "offset": offset_hz, "phase noise": noise_dbc, "power": power_w}
    for name, value in values.items():
        if not isinstance(value, Real) or not math.isfinite(value):
            raise FomError(f"the {name} is {value!r}, not a finite number")
    if carrier_hz <= 0 or offset_hz <= 0 or power_w <= 0:
        raise FomError(f"the carrier ({carrier_hz:g} Hz), offset ({offset_hz:g} Hz) and power ({power_w:g} W) "
                       "must be positive")
    if offset_hz >= carrier_hz:
        raise FomError(f"the offset ({offset_hz:g} Hz) is not below the carrier ({carrier_hz:g} Hz); "
                       "are the two exchanged?")
    if noise_dbc >= 0:
        raise FomError(f"the phase noise is {noise_dbc:g} dBc/Hz, where a negative figure was expected")


def fom_db(carrier_hz, offset_hz, noise_dbc, power_w):
    """Equation (1): -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW)."""
    _checked(carrier_hz, offset_hz, noise_dbc, power_w)
    return -noise_dbc + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / MILLIWATT)


def fom_t_db(carrier_hz, offset_hz, noise_dbc, power_w, tuning_pct):
    """Equation (2): FOM + 20 log10(tuning range in % / 10)."""
    if not isinstance(tuning_pct, Real) or not math.isfinite(tuning_pct) or not 0 < tuning_pct <= 200:
        raise FomError(f"the tuning range is {tuning_pct!r} %, where 0 to 200 % was expected")
    return fom_db(carrier_hz, offset_hz, noise_dbc, power_w) + 20 * math.log10(tuning_pct / 10)
