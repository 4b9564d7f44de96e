"""Large-signal posts"""

import argparse
import itertools
import sys

import numpy as np

from meas import MeasError, twotone
from meas.runner import load_plot, report

R_SOURCE = 50.0
F_TONE = 2.44e9
F_BLOCKERS = (2.35e9, 2.55e9)
F_WEAK = 2.44e9
HARMONICS = 5
BLOCKER_ORDER = 5
SETTLE = 20e-9
FLOOR_MARGIN_DB = 10.0

# the largest distance between an AC grid point and the frequency it stands for
AC_TOLERANCE = 1e3


def dbm_of(emf_peak):
    """Available power of a source whose EMF has this peak amplitude."""
    return 10.0 * np.log10(emf_peak**2 / (8.0 * R_SOURCE) / 1e-3)


def _db(ratio):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(ratio)


def tones(time, voltage, frequencies, start, stop, floor_frequency):
    """Amplitudes of the given frequencies and of an empty one, by the two-tone least squares."""
    frequencies = list(frequencies)
    if not frequencies or min(frequencies) <= 0:
        raise MeasError("the fit needs positive frequencies")
    if stop - start <= 0:
        raise MeasError("the fit window is empty")
    grid, values = twotone.resample(time, voltage, start, stop, max(frequencies))
    scale = stop - start
    solution = twotone._solve(grid, values, [*frequencies, floor_frequency], 0.5 * (start + stop), scale)
    amplitudes = np.hypot(solution[2::2], solution[3::2])
    return dict(zip(frequencies, amplitudes[:-1])), float(amplitudes[-1])


def blocker_products(weak, blockers, order=BLOCKER_ORDER):
    """Weak tone, blockers and their products: the blockers to the given order, the weak tone once."""
    found = {}
    low, high = blockers
    for a, b in itertools.product(range(-order, order + 1), repeat=2):
        for c in (-1, 0, 1):
            if abs(a) + abs(b) + abs(c) > order or (a, b, c) == (0, 0, 0):
                continue
            frequency = a * low + b * high + c * weak
            if frequency <= 0:
                continue
            found.setdefault(round(frequency / 1e3), frequency)
    return sorted(found.values())


def ac_gain(frequency, emf, rfout, at):
    """Gain from EMF/2 to rfout of an AC run at one of its grid points."""
    frequency = np.real(np.asarray(frequency))
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > AC_TOLERANCE:
        raise MeasError(f"the AC run holds no point at {at / 1e9:g} GHz")
    source = abs(emf[index])
    if not source > 0:
        raise MeasError("the AC run's source is zero")
    return float(_db(abs(rfout[index]) / (0.5 * source)))


def compression(time, emf, rfout, ac_gain_db, f0=F_TONE, settle=SETTLE):
    """Gain of one tone from EMF/2 to rfout after settling, against the small-signal gain."""
    time = np.asarray(time, dtype=float)
    if time.size < 4:
        raise MeasError("the transient is too short")
    stop = float(time[-1])
    if stop - settle < 10.0 / f0:
        raise MeasError(f"the transient ends at {stop * 1e9:.3g} ns, too short after {settle * 1e9:g} ns of settling")
    harmonics = [k * f0 for k in range(1, HARMONICS + 1)]
    source, _ = tones(time, emf, harmonics, settle, stop, 1.5 * f0)
    output, floor = tones(time, rfout, harmonics, settle, stop, 1.5 * f0)
    if not source[f0] > 0 or not output[f0] > 0:
        raise MeasError("the tone is missing from the record")
    if _db(output[f0] / floor) < FLOOR_MARGIN_DB:
        raise MeasError("the tone does not stand clear of the floor at rfout")
    gain = float(_db(output[f0] / (0.5 * source[f0])))
    return {
        "pin_dbm": float(dbm_of(source[f0])),
        "gain_ss_db": ac_gain_db,
        "gain_db": gain,
        "compression_db": ac_gain_db - gain,
        "harmonic2_dbc": float(_db(output[2 * f0] / output[f0])),
    }


def desensitisation(time, emf, rfout, ac_gain_db, weak=F_WEAK, blockers=F_BLOCKERS, settle=SETTLE):
    """Fall of the weak tone's gain under the blockers, against its small-signal gain."""
    time = np.asarray(time, dtype=float)
    if time.size < 4:
        raise MeasError("the transient is too short")
    stop = float(time[-1])
    if (stop - settle) * 20e6 < 0.999:
        raise MeasError(f"a fit from {settle * 1e9:g} to {stop * 1e9:.3g} ns cannot part the weak tone "
                        "from the cross-modulation 20 MHz beside it")
    frequencies = blocker_products(weak, blockers)
    floor_at = weak + 10e6
    source, _ = tones(time, emf, frequencies, settle, stop, floor_at)
    output, floor = tones(time, rfout, frequencies, settle, stop, floor_at)
    if not source[weak] > 0 or not output[weak] > 0:
        raise MeasError("the weak tone is missing from the record")
    if _db(output[weak] / floor) < FLOOR_MARGIN_DB:
        raise MeasError(f"the weak tone stands {_db(output[weak] / floor):.1f} dB above the floor, "
                        f"needs {FLOOR_MARGIN_DB:g} dB")
    gain = float(_db(output[weak] / (0.5 * source[weak])))
    blocker_dbm = [float(dbm_of(source[frequency])) for frequency in blockers]
    return {
        "weak_dbm": float(dbm_of(source[weak])),
        "blocker_dbm": max(blocker_dbm),
        "gain_ss_db": ac_gain_db,
        "gain_db": gain,
        "desense_db": ac_gain_db - gain,
        "floor_db": float(_db(floor / output[weak])),
    }


def transient(name):
    plot = load_plot(name, "Transient Analysis", ["time", "v(emf)", "v(rfout)"])
    if plot.complex:
        raise MeasError(f"{name}: transient plot is complex")
    return plot.vector("time"), plot.vector("v(emf)"), plot.vector("v(rfout)")


def ac_run(name):
    plot = load_plot(name, "AC Analysis", ["frequency", "v(emf)", "v(rfout)"])
    if not plot.complex:
        raise MeasError(f"{name}: AC plot is not complex")
    return plot.vector("frequency"), plot.vector("v(emf)"), plot.vector("v(rfout)")


def post_p1db(options):
    reference = ac_gain(*ac_run("p1db_ac.raw"), F_TONE)
    try:
        return compression(*transient("p1db.raw"), reference)
    except MeasError as error:
        raise MeasError(f"p1db.raw: {error}") from None


def post_desense(options):
    frequency, emf, rfout = ac_run("desense_ac.raw")
    reference = ac_gain(frequency, emf, rfout, F_WEAK)
    try:
        figures = desensitisation(*transient("desense.raw"), reference)
    except MeasError as error:
        raise MeasError(f"desense.raw: {error}") from None
    figures["gain_low_blocker_db"] = ac_gain(frequency, emf, rfout, F_BLOCKERS[0])
    figures["gain_high_blocker_db"] = ac_gain(frequency, emf, rfout, F_BLOCKERS[1])
    return figures


def p1db_from_levels(levels, compressions, limit=1.0):
    """Input level at which the compression first reaches the limit, by linear interpolation."""
    levels = np.asarray(levels, dtype=float)
    compressions = np.asarray(compressions, dtype=float)
    if levels.size < 2 or levels.shape != compressions.shape:
        raise MeasError("P1dB needs at least two levels with a compression each")
    order = np.argsort(levels)
    levels, compressions = levels[order], compressions[order]
    if not np.all(np.isfinite(compressions)):
        raise MeasError("a compression is not finite")
    if compressions[0] >= limit:
        raise MeasError(f"already {compressions[0]:.2f} dB compressed at {levels[0]:g} dBm, the lowest level")
    above = np.nonzero(compressions >= limit)[0]
    if above.size == 0:
        raise MeasError(f"only {compressions[-1]:.2f} dB compressed at {levels[-1]:g} dBm, the highest level")
    upper = int(above[0])
    lower = upper - 1
    share = (limit - compressions[lower]) / (compressions[upper] - compressions[lower])
    return float(levels[lower] + share * (levels[upper] - levels[lower]))


POSTS = {"p1db": post_p1db, "desense": post_desense}


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m meas.large",
                                  description="Large-signal figures from the raw files in $SIGNOFF_DIR.")
    top.add_argument("bench", choices=sorted(POSTS))
    options = top.parse_args(argv)
    return report(options.bench, lambda: POSTS[options.bench](options))


if __name__ == "__main__":
    sys.exit(main())
