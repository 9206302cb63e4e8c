"""Settling and excursions of single events in a long transient record."""

import math
from dataclasses import dataclass

import numpy as np

from .edges import settling_time
from .errors import MeasureError
from .waveform import checked_record, inside_record, value_at


@dataclass
class Excursion:
    volts: float
    side: str
    time: float


def window(time, signal, begin, end):
    """The record from begin to end, with both ends interpolated."""
    time, signal = checked_record(time, signal)
    if not begin < end:
        raise MeasureError(f"window from {begin:.4g} s to {end:.4g} s is empty")
    for instant in (begin, end):
        if not inside_record(time, instant):
            raise MeasureError(
                f"{instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)"
            )
    inside = (time > begin) & (time < end)
    part_time = np.concatenate(([begin], time[inside], [end]))
    part_signal = np.concatenate(
        ([value_at(time, signal, begin)], signal[inside], [value_at(time, signal, end)])
    )
    return part_time, part_signal


def event_settling(time, signal, event, end, tolerance, hold=0.1):
    """Seconds from `event` until the signal stays within `tolerance` volts of its level at `end`.

    The level at `end` stands in for the final value, so the signal must have stopped moving
    before the next event (see settling_time).
    """
    part_time, part_signal = window(time, signal, event, end)
    return settling_time(part_time, part_signal, event, tolerance=tolerance, hold=hold)


def excursion(time, signal, begin, end, low, high):
    """Farthest point outside [low, high] between begin and end.

    The volts are the distance beyond the nearer limit, and zero with side "none" when the
    signal stays inside. Where it leaves on both sides, the larger distance is returned.
    """
    if not low < high:
        raise MeasureError(f"band from {low:.4g} V to {high:.4g} V is empty")
    part_time, part_signal = window(time, signal, begin, end)
    above = part_signal - high
    below = low - part_signal
    highest = int(np.argmax(above))
    lowest = int(np.argmax(below))
    if above[highest] <= 0.0 and below[lowest] <= 0.0:
        return Excursion(0.0, "none", float(begin))
    if above[highest] >= below[lowest]:
        return Excursion(float(above[highest]), "above", float(part_time[highest]))
    return Excursion(float(below[lowest]), "below", float(part_time[lowest]))


def overshoot(time, signal, event, end):
    """Volts by which the signal passes its level at `end`, in the direction of the step from `event`.

    Zero when the signal approaches its final level from one side only.
    """
    part_time, part_signal = window(time, signal, event, end)
    start, final = part_signal[0], part_signal[-1]
    beyond = part_signal - final if final >= start else final - part_signal
    return float(max(0.0, np.max(beyond)))


def step_overshoot(time, signal, event, end, direction, min_step, name):
    """Overshoot of one edge as a fraction of its own step, which must go `direction` by `min_step`."""
    step = value_at(time, signal, end) - value_at(time, signal, event)
    if (step > 0.0) != (direction == "rise"):
        raise MeasureError(f"{name} should {direction} at {event * 1e6:.3g} us")
    if abs(step) < min_step:
        raise MeasureError(f"{name} moves only {step * 1e3:.3g} mV at {event * 1e6:.3g} us")
    return overshoot(time, signal, event, end) / abs(step)


def worst_event(events, key):
    """The event with the largest value of `key`, the earliest one on a tie.

    Every event must hold a finite number under `key`, so a failed measurement cannot pass
    as a small one.
    """
    events = list(events)
    if not events:
        raise MeasureError(f"no events to pick the worst {key} from")
    worst = None
    for event in events:
        try:
            value = float(event[key])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"event {event} has no number under '{key}'") from error
        if not math.isfinite(value):
            raise MeasureError(f"event {event} has {value} under '{key}'")
        if worst is None or value > float(worst[key]):
            worst = event
    return worst
