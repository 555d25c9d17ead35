"""Settings of the loop bench from its LOOP_* environment, read without numpy so that make loop can
check them before anything runs."""

import math

RATIOS = (12, 16)
REFERENCES_MHZ = (250.0, 281.25)
# the lock run judges its last 10 cycles and measures the 8 before the last, so it needs 16
CYCLES_LEAST = 16
CYCLES_MOST = 200


def choice(environment, name, default, read, allowed, meaning):
    text = environment.get(name, "").strip() or default
    try:
        value = read(text)
    except ValueError:
        value = None
    if value not in allowed:
        raise ValueError(f"{name}={text!r}: {meaning}")
    return value


def number(environment, name, default, low, high, meaning):
    text = environment.get(name, "").strip() or default
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not low <= value <= high:
        raise ValueError(f"{name}={text!r}: {meaning}")
    return value


def ratio(environment):
    return choice(environment, "LOOP_RATIO", "16", int, RATIOS, "the ratio must be 12 or 16")


def reference(environment):
    """Reference frequency in Hz from LOOP_FREF in MHz."""
    return 1e6 * choice(environment, "LOOP_FREF", "250", float, REFERENCES_MHZ,
                        "the reference must be 250 or 281.25 (MHz)")


def duty(environment):
    return number(environment, "LOOP_DUTY", "50", 40, 60, "the duty must lie from 40 to 60 (%)") / 100


def edge(environment):
    """10-90% edge in s at ref_in from LOOP_EDGE in ps."""
    return 1e-12 * number(environment, "LOOP_EDGE", "20", 5, 50, "the edge must lie from 5 to 50 (ps)")


def cycles(environment):
    """Reference cycles of the lock run from LOOP_CYCLES, by default 22."""
    return choice(environment, "LOOP_CYCLES", "22", int, range(CYCLES_LEAST, CYCLES_MOST + 1),
                  f"the lock run needs a whole number of cycles from {CYCLES_LEAST} to "
                  f"{CYCLES_MOST}")


READERS = (ratio, reference, duty, edge, cycles)


def settings(environment):
    """Divide ratio and reference frequency (Hz) from LOOP_RATIO and LOOP_FREF (MHz), by default
    N = 16 at 250 MHz as the sign-off runs."""
    return ratio(environment), reference(environment)


def shape(environment):
    """Duty and 10-90% edge (s) of the reference at ref_in from LOOP_DUTY (%) and LOOP_EDGE (ps), by
    default 50% and 20 ps as the sign-off runs."""
    return duty(environment), edge(environment)
