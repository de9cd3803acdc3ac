# ------------------------------------------------------------------------------
# vmid.py
# Charge and bounce at the vmid pin
# ------------------------------------------------------------------------------

import numpy as np

from .record import CLOCK, TIME, MeasureError, clock_edges, crossings, read_record

DEFAULT_SKIP = 8
VMID         = "v(vmid)"
RESET        = "v(xdut.xrst4.rst)"
PIN          = "ipin"
SETTLED_LEAD = 0.05    # period fraction before an edge, where a phase's current has settled


def _worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def _peak(time, values, start, end, reference):
    """Signed peak of values - reference between start and end."""
    inside = (time >= start) & (time <= end)
    return _worst(values[inside] - reference)


def measure(path, vdd, skip=DEFAULT_SKIP):
    table = read_record(path, [TIME, CLOCK, VMID, RESET, PIN])
    time, vmid = table[TIME], table[VMID]
    rises, period = clock_edges(time, table[CLOCK], vdd)
    times, rising = crossings(time, table[CLOCK], vdd / 2)
    falls = times[~rising]
    times, rising = crossings(time, table[RESET], vdd / 2)
    opens = times[~rising]

    rises = rises[skip:]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edge(s) after {skip} settling cycles, "
                           f"at least three are needed")

    # charge into the pin, cumulative
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (table[PIN][1:]
                                                              + table[PIN][:-1]) / 2)])
    mean_current = ((np.interp(rises[-1], time, charge) - np.interp(rises[0], time, charge))
                    / (rises[-1] - rises[0]))

    found = {name: [] for name in ("high", "low", "rise_pulse", "fall_pulse", "rise_bounce",
                                   "fall_bounce", "fall_residue", "rise_residue", "opened",
                                   "delay")}
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling clock edges between the rising edges at "
                               f"{start * 1e9:.4f} and {end * 1e9:.4f} ns")
        fall = fall[0]
        opening = opens[(opens > fall) & (opens < end)]
        if not len(opening):
            raise MeasureError(f"the reset does not open after the falling edge at "
                               f"{fall * 1e9:.4f} ns")
        opening = opening[0]

        # A pulse is its half's charge less the current that the half ends with.
        at = np.interp([start, fall, end], time, charge)
        settled = np.interp([fall - SETTLED_LEAD * period, end - SETTLED_LEAD * period],
                            time, table[PIN])
        found["high"].append(at[1] - at[0])
        found["low"].append(at[2] - at[1])
        found["rise_pulse"].append(at[1] - at[0] - settled[0] * (fall - start))
        found["fall_pulse"].append(at[2] - at[1] - settled[1] * (end - fall))

        # The closing's bounce must be gone when the resets begin to open, and the
        # opening's when they close again.
        level_rise, level_fall, level_open, level_end = np.interp([start, fall, opening, end],
                                                                  time, vmid)
        found["rise_bounce"].append(_peak(time, vmid, start, fall, level_rise))
        found["fall_bounce"].append(_peak(time, vmid, fall, end, level_fall))
        found["fall_residue"].append(level_fall - level_rise)
        found["rise_residue"].append(level_end - level_fall)
        found["opened"].append(level_open)
        found["delay"].append(opening - fall)

    recorded = (time >= rises[0]) & (time <= rises[-1])
    return {
        "level_offset_mv":     (float(np.mean(vmid[recorded])) - vdd / 2) * 1e3,
        "current_mean_ua":     mean_current * 1e6,
        "charge_high_pc":      float(np.mean(found["high"])) * 1e12,
        "charge_low_pc":       float(np.mean(found["low"])) * 1e12,
        "pulse_rise_pc":       float(np.mean(found["rise_pulse"])) * 1e12,
        "pulse_rise_worst_pc": _worst(found["rise_pulse"]) * 1e12,
        "pulse_fall_pc":       float(np.mean(found["fall_pulse"])) * 1e12,
        "pulse_fall_worst_pc": _worst(found["fall_pulse"]) * 1e12,
        "bounce_rise_mv":      _worst(found["rise_bounce"]) * 1e3,
        "bounce_fall_mv":      _worst(found["fall_bounce"]) * 1e3,
        "open_delay_ns":       float(np.mean(found["delay"])) * 1e9,
        "residue_fall_mv":     _worst(found["fall_residue"]) * 1e3,
        "residue_rise_mv":     _worst(found["rise_residue"]) * 1e3,
        "open_spread_mv":      (max(found["opened"]) - min(found["opened"])) * 1e3,
    }
