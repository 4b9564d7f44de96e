"""Wake-up from power-down"""

import argparse
import sys

import numpy as np

from meas import MeasError
from meas.runner import load_plot, report
from meas.text import reporter
from meas.twotone import resample

progress = reporter("wake_up")

TONE = 2.44e9
BAND = 2e-3
TONE_LIMIT_DB = 0.5
EDGE = 10e-9
TONE_START = 1.93e-6
REFERENCE_START = 5e-9
WINDOW = 10e-9
FIRST_WINDOW = 10e-9

# nets whose settling is recorded; the row judges vba and ga
NETS = {"iref": "v(iref)", "vbm": "v(vbm)", "g": "v(xdut.g)", "vcas": "v(xdut.vcas)",
        "vrep": "v(xdut.vrep)", "vba": "v(vba)", "ga": "v(xdut.ga)"}
JUDGED = ("vba", "ga")


def _record(time, values):
    time = np.real(np.asarray(time)).astype(float)
    values = np.real(np.asarray(values)).astype(float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasError("time and values must be equal-length 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasError("record holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasError("time record is not monotonic")
    return time, values


def settle_time(time, values, final, band=BAND, start=0.0):
    """Time after start from which the record stays within band of final.

    A record still outside the band at its last point has not settled, which is an error.
    """
    time, values = _record(time, values)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasError(f"still {(values[-1] - final) * 1e3:+.2f} mV from its settled value at "
                        f"{time[-1] * 1e6:.4g} us")
    return max(float(time[last + 1]) - start, 0.0)


def tone_fit(time, values, start, stop, frequency=TONE):
    """DC and amplitude of one tone over start to stop, by least squares with a drift."""
    time, values = _record(time, values)
    grid, samples = resample(time, values, start, stop, frequency)
    middle = 0.5 * (start + stop)
    phase = 2 * np.pi * frequency * grid
    matrix = np.column_stack([np.ones_like(grid), (grid - middle) / (stop - start), np.cos(phase), np.sin(phase)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasError(f"a fit over {(stop - start) * 1e9:.3g} ns cannot separate the tone from DC")
    return float(solution[0]), float(np.hypot(solution[2], solution[3]))


def windows(tone_start, stop, first=FIRST_WINDOW, window=WINDOW):
    """Fit windows from first after the tone's start up to stop."""
    edges = np.arange(tone_start + first, stop - 0.5 * window, window)
    if edges.size == 0:
        raise MeasError(f"no {window * 1e9:g} ns window fits between the tone's start and {stop * 1e6:.4g} us")
    return [(float(begin), float(begin + window)) for begin in edges]


def smoothed(time, values, tone_start, spans):
    """The record up to the tone's start, then each window's DC at the window's end."""
    time, values = _record(time, values)
    keep = time < tone_start
    dc = [tone_fit(time, values, begin, end)[0] for begin, end in spans]
    return (np.concatenate([time[keep], [end for _, end in spans]]),
            np.concatenate([values[keep], dc]))


def tone_errors(wake_time, wake_out, tone_start, reference_time, reference_out, reference_start):
    """Tone amplitude in each window against the reference at the same time after its start, in dB."""
    spans = windows(tone_start, float(np.max(wake_time)))
    errors = []
    for begin, end in spans:
        amplitude = tone_fit(wake_time, wake_out, begin, end)[1]
        shift = reference_start - tone_start
        settled = tone_fit(reference_time, reference_out, begin + shift, end + shift)[1]
        if not amplitude > 0 or not settled > 0:
            raise MeasError(f"no tone at rfout in the window ending {end * 1e6:.4g} us")
        errors.append(20 * np.log10(amplitude / settled))
    return spans, np.array(errors)


def figures(wake, final, reference, edge=EDGE, tone_start=TONE_START, reference_start=REFERENCE_START):
    """Wake-up figures from the wake-up run, the settled operating point and the reference run.

    wake and reference map vector names to records (with time), final maps net names to
    settled values. wake_up_us is left out unless vba and ga settle and the tone at the
    run's end is within TONE_LIMIT_DB of the reference, so that a row on it then fails.
    """
    spans, errors = tone_errors(wake["time"], wake["v(rfout)"], tone_start,
                                reference["time"], reference["v(rfout)"], reference_start)
    result = {"tone_error_db": float(errors[-1]), "tone_error_max_db": float(np.max(np.abs(errors)))}

    settled = {}
    for net, vector in NETS.items():
        time, values = smoothed(wake["time"], wake[vector], tone_start, spans)
        if net == "ga":
            result["ga_overshoot_mv"] = float(np.max(values - final[net]) * 1e3)
        try:
            settled[net] = settle_time(time, values, final[net], start=edge)
        except MeasError as error:
            progress(f"{net} {error}")
            continue
        result[f"{net}_settle_us"] = settled[net] * 1e6

    missing = [net for net in JUDGED if net not in settled]
    if missing:
        progress(f"{' and '.join(missing)} not settled within the run: wake_up_us left out, so a row on it fails")
    elif abs(result["tone_error_db"]) > TONE_LIMIT_DB:
        progress(f"tone {result['tone_error_db']:+.3f} dB from its settled amplitude at {spans[-1][1] * 1e6:.4g} us: "
                 "wake_up_us left out, so a row on it fails")
    else:
        result["wake_up_us"] = max(settled[net] for net in JUDGED) * 1e6
    return result


def _vectors(name, names):
    plot = load_plot(name, "Transient Analysis", ["time", *names])
    return {vector: np.real(plot.vector(vector)) for vector in ["time", *names]}


def post(options):
    wake = _vectors("wake_up.raw", ["v(rfout)", *NETS.values()])
    reference = _vectors("wake_up_ref.raw", ["v(rfout)"])
    point = load_plot("wake_up_op.raw", "Operating Point", list(NETS.values()))
    final = {net: float(np.real(point.vector(vector))[0]) for net, vector in NETS.items()}
    progress(f"settled vba {final['vba']:.4f} V and ga {final['ga']:.4f} V from the operating point")
    return figures(wake, final, reference, options.edge, options.tone_start, options.reference_start)


def parser():
    top = argparse.ArgumentParser(prog="python -m meas.wakeup",
                                  description="Wake-up figures from wake_up.raw, wake_up_ref.raw and "
                                              "wake_up_op.raw in $SIGNOFF_DIR.")
    top.add_argument("--edge", type=float, default=EDGE, help="start of the en edge in s (default %(default)g)")
    top.add_argument("--tone-start", type=float, default=TONE_START,
                     help="start of the tone in the wake-up run in s (default %(default)g)")
    top.add_argument("--reference-start", type=float, default=REFERENCE_START,
                     help="start of the tone in the reference run in s (default %(default)g)")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    return report("wake_up", lambda: post(options))


if __name__ == "__main__":
    sys.exit(main())
