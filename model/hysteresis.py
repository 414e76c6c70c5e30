class HysteresisError(ValueError):
    pass


def hysteresis(rising, falling):
    width = rising - falling
    if width <= 0:
        raise HysteresisError(f"the falling threshold lies {-width * 1e3:.2f} mV above the rising one")
    return width


def rising_threshold(vref, offset, width):
    return vref + offset + width / 2


def falling_threshold(vref, offset, width):
    return vref + offset - width / 2
