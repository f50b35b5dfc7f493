# =============================================================================
# measure.py      Waveform measurements for the Lazref benches
# =============================================================================

import cmath
import math
from pathlib import Path

import numpy as np


# =============================================================================
# Input checks
# =============================================================================

def _numeric(name, values, allow_complex=False):
    # The type is checked before any cast because numpy drops the imaginary
    # part of a complex array cast to float with only a warning.
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array ({error})") from None
    kinds = "iufc" if allow_complex else "iuf"
    if array.dtype.kind not in kinds:
        expected = "numbers" if allow_complex else "real numbers"
        raise ValueError(f"{name}: expected {expected}, got dtype {array.dtype}")
    return array


def _checked_vector(name, array, minimum):
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: needs at least {minimum} samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    return array


def _real_array(name, values, minimum=1):
    return _checked_vector(name, _numeric(name, values).astype(float), minimum)


def _complex_array(name, values, minimum=1):
    return _checked_vector(name, _numeric(name, values, allow_complex=True).astype(complex),
                           minimum)


def _real_scalar(name, value):
    array = _numeric(name, value)
    if array.ndim != 0:
        raise ValueError(f"{name}: expected one number, got shape {array.shape}")
    number = float(array)
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({number})")
    return number


def _magnitude(name, values):
    array = _numeric(name, values, allow_complex=True)
    if array.ndim > 1:
        raise ValueError(f"{name}: expected one value or a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    magnitude = np.abs(array).astype(float)
    if np.any(magnitude == 0):
        raise ValueError(f"{name}: is zero")
    return magnitude


def _same_length(*named_arrays):
    lengths = {name: array.size for name, array in named_arrays}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"length mismatch: {lengths}")


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: must be strictly increasing")


def _frequency(values):
    frequency = _real_array("f", values, minimum=2)
    if frequency[0] <= 0:
        raise ValueError("f: frequencies must be positive")
    _increasing("f", frequency)
    return frequency


def _positive(name, array):
    if np.any(array <= 0):
        raise ValueError(f"{name}: must be positive at every point")


def _loop_gain(f, loop_gain):
    frequency = _frequency(f)
    gain = _complex_array("T", loop_gain, minimum=2)
    _same_length(("f", frequency), ("T", gain))
    if np.any(gain == 0):
        raise ValueError("T: is zero at some frequency")
    return frequency, gain


# =============================================================================
# ngspice wrdata reader
# =============================================================================

def _parse_header(line, path):
    names = line.split()
    if not names:
        raise ValueError(f"{path}: missing header line (set wr_vecnames)")
    numeric = 0
    for name in names:
        try:
            float(name)
            numeric += 1
        except ValueError:
            pass
    if numeric == len(names):
        raise ValueError(f"{path}: missing header line (set wr_vecnames)")

    scale = names[0]
    layout = []
    seen = {scale}
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale:
            raise ValueError(f"{path}: scale '{scale}' repeats in the header "
                             "(set wr_singlescale)")
        if name in seen:
            raise ValueError(f"{path}: vector '{name}' appears more than once")
        seen.add(name)
        if index + 1 < len(names) and names[index + 1] == name:
            layout.append((name, 2))
            index += 2
        else:
            layout.append((name, 1))
            index += 1
    if not layout:
        raise ValueError(f"{path}: header names a scale but no vector")
    return scale, layout, len(names)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line is the header, a list of names separated by whitespace.
    Every following line is one point: the scale value, then one column for
    each real vector and two columns (real, imaginary) for each complex
    vector. ngspice marks a complex vector by writing its name twice, in two
    adjacent header columns, and such a pair is read as one complex vector.
    A name found anywhere else a second time is an error. This also rejects
    files written without wr_singlescale, in which the scale name is repeated
    before every vector. Vector names must not contain whitespace, so an
    expression must be named with let before it is written.

    A missing file, a missing header, a row with the wrong column count, a
    non-numeric or non-finite field, a file without data and a blank line
    between data rows (a multi-block sweep) all raise ValueError.

    Returns a dict from name to a 1-D numpy array. The scale (time, frequency,
    temp-sweep) is included under its own name, and complex vectors are
    complex arrays.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")
    scale, layout, columns = _parse_header(lines[0], path)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{number}: blank line inside the data "
                             "(multi-block output is not supported)")
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, "
                             f"header has {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")

    data = np.array(rows)
    vectors = {scale: data[:, 0]}
    column = 1
    for name, width in layout:
        if width == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
        column += width
    return vectors


def read_raw_final(path):
    """Values at the last point of an ngspice ASCII rawfile (real data).

    Returns a dict from variable name, as the rawfile spells it, to its
    value at the last point. ValueError is raised on a missing or empty
    file, a missing header line, complex data, a variable or point count
    that does not match the values, or a field that is not a number.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    header = {}
    names = []
    values_at = None
    for index, line in enumerate(lines):
        if line.startswith("Values:"):
            values_at = index + 1
            break
        if line.startswith("Variables:"):
            continue
        if line.startswith("\t") or line.startswith(" \t"):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if values_at is None:
        raise ValueError(f"{path}: no Values section")
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise ValueError(f"{path}: no '{key}' line")
    if "complex" in header["Flags"]:
        raise ValueError(f"{path}: complex data")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise ValueError(f"{path}: unreadable counts") from None
    if count != len(names) or count < 1 or points < 1:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")

    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} fields, expected {points * (count + 1)}")
    last = tokens[-(count + 1):]
    if last[0] != str(points - 1):
        raise ValueError(f"{path}: last point is numbered {last[0]}, expected {points - 1}")
    try:
        numbers = [float(field) for field in last[1:]]
    except ValueError:
        raise ValueError(f"{path}: a value of the last point is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"{path}: a value of the last point is not finite")
    return dict(zip(names, numbers))


# =============================================================================
# Temperature coefficient, settling and overshoot
# =============================================================================

def box_tc_ppm(temps, values):
    """Box-method temperature coefficient in ppm/C.

    TC = (max - min) / (mean * (Tmax - Tmin)) * 1e6, with the mean taken over
    all samples. The order of the samples does not matter. At least two
    distinct temperatures and a positive mean are required.
    """
    temperature = _real_array("temps", temps, minimum=2)
    value = _real_array("values", values, minimum=2)
    _same_length(("temps", temperature), ("values", value))

    temperature_span = temperature.max() - temperature.min()
    if temperature_span <= 0:
        raise ValueError("temps: needs at least two distinct temperatures")
    mean = value.mean()
    if mean <= 0:
        raise ValueError(f"values: mean must be positive, got {mean}")
    return float((value.max() - value.min()) / (mean * temperature_span) * 1e6)


def bow(temps, values):
    """Peak to peak of values about their least-squares straight line in
    temperature, in the units of values. A pure slope gives zero."""
    temperature = _real_array("temps", temps, minimum=3)
    value = _real_array("values", values, minimum=3)
    _same_length(("temps", temperature), ("values", value))
    if temperature.max() - temperature.min() <= 0:
        raise ValueError("temps: needs at least two distinct temperatures")
    slope, intercept = np.polyfit(temperature, value, 1)
    residual = value - (slope * temperature + intercept)
    return float(residual.max() - residual.min())


def leakage_bend(temps, drops, reference=27.0):
    """Largest change of a drop from its value at the reference temperature.

    drops is the voltage across R_F (vl - vref) at each temperature. Leakage
    into vref shifts it, and trim at the reference temperature removes only
    the shift there. The answer is signed, the change of largest magnitude,
    in the units of drops. The reference must be one of the temperatures.
    """
    temperature = _real_array("temps", temps, minimum=2)
    drop = _real_array("drops", drops, minimum=2)
    _same_length(("temps", temperature), ("drops", drop))
    at_reference = np.flatnonzero(temperature == reference)
    if len(at_reference) != 1:
        raise ValueError(f"temps: needs exactly one point at {reference:g} C")
    change = drop - drop[at_reference[0]]
    return float(change[np.argmax(np.abs(change))])


def settling_time(t, v, final, tolerance, t_start=0.0, inside=None):
    """Time from t_start until v stays within tolerance * |final| of final.

    The answer is the last entry into the band, interpolated linearly between
    the samples around it, minus t_start. final must come from the bench
    (for example a separate operating point), never from the last sample.
    ValueError is raised when v is outside the band at the last sample, when
    v is already inside the band at t_start (nothing to settle) unless a
    value for that case is given as inside, and when t_start is not inside
    the time axis.
    """
    time = _real_array("t", t, minimum=2)
    value = _real_array("v", v, minimum=2)
    _same_length(("t", time), ("v", value))
    _increasing("t", time)
    final = _real_scalar("final", final)
    tolerance = _real_scalar("tolerance", tolerance)
    t_start = _real_scalar("t_start", t_start)
    if tolerance <= 0:
        raise ValueError(f"tolerance: must be positive, got {tolerance}")
    if final == 0:
        raise ValueError("final: a relative band needs a nonzero final value")
    if not time[0] <= t_start < time[-1]:
        raise ValueError(f"t_start {t_start} outside the time axis "
                         f"[{time[0]}, {time[-1]})")
    band = tolerance * abs(final)

    # Window from t_start
    first = np.searchsorted(time, t_start, side="right")
    window_time = np.concatenate(([t_start], time[first:]))
    window_value = np.concatenate(([np.interp(t_start, time, value)], value[first:]))
    deviation = window_value - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise ValueError("v is outside the band at the last sample (not settled)")
    if not np.any(outside):
        if inside is not None:
            return inside
        raise ValueError("v is already inside the band at t_start")

    # Last entry into the band
    last = np.flatnonzero(outside)[-1]
    edge = math.copysign(band, deviation[last])
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - t_start)


def recovery_time(t, v, final, tolerance, t_start):
    """settling_time from t_start, or zero where v lies within the band
    from t_start to the last sample."""
    return settling_time(t, v, final, tolerance, t_start, inside=0.0)


def falling_time(t, v, level):
    """First time at which v falls through level from above, interpolated
    between the samples around it.

    ValueError is raised when v never lies above level before it falls, or
    never falls below it."""
    time = _real_array("t", t, minimum=2)
    value = _real_array("v", v, minimum=2)
    _same_length(("t", time), ("v", value))
    _increasing("t", time)
    level = _real_scalar("level", level)

    above = np.flatnonzero(value > level)
    if len(above) == 0:
        raise ValueError(f"v never rises above {level}")
    after = np.flatnonzero(value[above[0]:] <= level)
    if len(after) == 0:
        raise ValueError(f"v never falls to {level}")
    index = above[0] + after[0]
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def overshoot(t, v, final):
    """Highest sample of v above final, in percent of final, with its time.

    Returns (overshoot_pct, peak, t_peak), where overshoot_pct is
    100 (peak - final) / final, or zero for a waveform that never rises above
    final. final must come from the bench (for example a separate operating
    point), never from the record itself, and must be positive.
    """
    time = _real_array("t", t, minimum=2)
    value = _real_array("v", v, minimum=2)
    _same_length(("t", time), ("v", value))
    _increasing("t", time)
    final = _real_scalar("final", final)
    if final <= 0:
        raise ValueError(f"final: must be positive, got {final}")

    index = int(np.argmax(value))
    peak = float(value[index])
    return max(0.0, 100.0 * (peak - final) / final), peak, float(time[index])


def window_mean(t, y, t_from):
    """Time average of y from t_from to the last sample, trapezoidal.

    Samples of a transient are not evenly spaced, so a plain mean of the
    samples would weight the busy parts of the record.
    """
    time = _real_array("t", t, minimum=2)
    value = _real_array("y", y, minimum=2)
    _same_length(("t", time), ("y", value))
    _increasing("t", time)
    t_from = _real_scalar("t_from", t_from)
    if not time[0] <= t_from < time[-1]:
        raise ValueError(f"t_from {t_from} outside the time axis [{time[0]}, {time[-1]})")

    first = np.searchsorted(time, t_from, side="right")
    window_time = np.concatenate(([t_from], time[first:]))
    window_value = np.concatenate(([np.interp(t_from, time, value)], value[first:]))
    area = np.sum(0.5 * (window_value[1:] + window_value[:-1]) * np.diff(window_time))
    return float(area / (window_time[-1] - t_from))


# =============================================================================
# Supply rejection and noise
# =============================================================================

def psrr_db(vout, vsupply):
    """Supply rejection 20 log10(|vsupply| / |vout|) in dB.

    The arguments are complex phasors or magnitudes, either single values or
    arrays over frequency of one length (a single vsupply, such as the ac 1
    of the supply source, may go with an array of vout). Positive dB means
    that the output moves less than the supply. A single value is returned
    as a float and arrays as an array.
    """
    output = _magnitude("vout", vout)
    supply = _magnitude("vsupply", vsupply)
    if output.ndim and supply.ndim and output.size != supply.size:
        raise ValueError(f"length mismatch: vout {output.size}, vsupply {supply.size}")
    rejection = 20.0 * np.log10(supply / output)
    return float(rejection) if rejection.ndim == 0 else rejection


def value_at(f, y, f0):
    """Value of a positive spectrum y(f) at f0, interpolated in log-log.

    A power law between two points is reproduced exactly. f must be positive
    and strictly increasing, and f0 must lie within [f[0], f[-1]].
    """
    frequency = _frequency(f)
    spectrum = _real_array("y", y, minimum=2)
    _same_length(("f", frequency), ("y", spectrum))
    _positive("y", spectrum)
    f0 = _real_scalar("f0", f0)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise ValueError(f"f0 {f0} outside the data [{frequency[0]}, {frequency[-1]}]")
    return float(np.exp(np.interp(math.log(f0), np.log(frequency), np.log(spectrum))))


def _power_law_integral(f_reference, power_reference, slope, f_low, f_high):
    # Integral of power_reference * (f / f_reference)**slope over [f_low, f_high].
    # The expm1 form stays accurate for a slope near -1 (1/f noise), where the
    # closed form divides by zero.
    log_ratio = math.log(f_high / f_low)
    exponent = (slope + 1.0) * log_ratio
    factor = math.expm1(exponent) / exponent if exponent != 0 else 1.0
    return power_reference * (f_low / f_reference) ** slope * f_low * log_ratio * factor


def integrated_noise(f, density, f_low, f_high):
    """RMS noise sqrt(integral of density**2 df) over [f_low, f_high].

    The result is in the unit of density times sqrt(Hz) (V for a density in
    V/sqrt(Hz)). density**2 is taken as a power law between neighbouring
    points, so a sparse log-spaced grid of white or 1/f noise is integrated
    exactly. density must be positive and the band must lie within the data.
    """
    frequency = _frequency(f)
    noise = _real_array("density", density, minimum=2)
    _same_length(("f", frequency), ("density", noise))
    _positive("density", noise)
    f_low = _real_scalar("f_low", f_low)
    f_high = _real_scalar("f_high", f_high)
    if not f_low < f_high:
        raise ValueError(f"band [{f_low}, {f_high}] is empty or reversed")
    if f_low < frequency[0] or f_high > frequency[-1]:
        raise ValueError(f"band [{f_low}, {f_high}] outside the data "
                         f"[{frequency[0]}, {frequency[-1]}]")

    power = noise ** 2
    total = 0.0
    for index in range(frequency.size - 1):
        low = max(frequency[index], f_low)
        high = min(frequency[index + 1], f_high)
        if high <= low:
            continue
        slope = (math.log(power[index + 1] / power[index])
                 / math.log(frequency[index + 1] / frequency[index]))
        total += _power_law_integral(frequency[index], power[index], slope, low, high)
    return math.sqrt(total)


# =============================================================================
# Loop gain
# =============================================================================

def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio T from a two-run Tian probe.

    Method of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving
    for small-signal stability", IEEE Circuits and Devices Magazine, 2001, in
    the two-run form given by F. Wiedmann. The probe is placed at the cut
    with node x on one side and node y on the other:

        vprobe  x  y  dc 0  ac 1 in run 1, ac 0 in run 2
        iprobe  0  x  dc 0  ac 0 in run 1, ac 1 in run 2

    The positive terminal of vprobe must be on x and iprobe must drive its
    current into x. Node x may be on either side of the cut. v1 and i1 are
    V(x) and I(vprobe) of run 1, v2 and i2 the same vectors of run 2, with
    I(vprobe) the ngspice branch current (positive from x through vprobe to
    y). The formula assumes unit injection amplitudes:

        T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

    T is the return ratio, so 1 + T = 0 marks instability and T is positive
    real at low frequency for a negative-feedback loop.
    """
    names = ("v1", "i1", "v2", "i2")
    arrays = [_complex_array(name, values) for name, values in zip(names, (v1, i1, v2, i2))]
    _same_length(*zip(names, arrays))
    v1, i1, v2, i2 = arrays

    ratio = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(ratio == 1):
        raise ValueError("probe data give an infinite return ratio")
    loop_gain = ratio / (1.0 - ratio)
    if not np.all(np.isfinite(loop_gain)):
        raise ValueError("probe data give a non-finite return ratio")
    if np.all(loop_gain == 0):
        raise ValueError("return ratio is zero everywhere (probe not in a loop)")
    return loop_gain


def loop_phase_lf(f, T):
    """Phase of -T at the lowest frequency, in degrees within [0, 360).

    180 means negative feedback and a value near 0 (or just below 360) means
    positive feedback.
    """
    _, gain = _loop_gain(f, T)
    phase = math.degrees(cmath.phase(-gain[0])) % 360.0
    # A tiny negative angle folds to exactly 360.0 in floating point.
    if phase >= 360.0:
        phase = 0.0
    return phase


def phase_margin(f, T):
    """Phase margin and unity-gain frequency of a return ratio T.

    The phase of T is unwrapped from the lowest frequency, where it must lie
    within 120 degrees of 0 (a negative-feedback loop). The unity frequency
    is the first point where |T| falls through 1, interpolated linearly in
    log |T| against log f, and the phase is interpolated there in the same
    way. Returns (pm_deg, f_unity_hz) with pm_deg = 180 + angle(T), folded
    into (-180, 180], so a phase that has risen past 0 or fallen past -360
    reads as the distance to the -1 point with its sign.

    ValueError is raised when |T| at the lowest frequency is below 1, when
    |T| never falls through 1, and when the low-frequency phase is that of a
    positive-feedback loop (see loop_phase_lf).
    """
    frequency, gain = _loop_gain(f, T)
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise ValueError(f"|T| = {magnitude[0]:.4g} at the lowest frequency is below 1")
    phase = np.unwrap(np.angle(gain))
    if abs(math.degrees(phase[0])) > 120.0:
        raise ValueError(f"phase of T is {math.degrees(phase[0]):.1f} deg at the lowest "
                         "frequency, not a negative-feedback loop")

    below = np.flatnonzero(magnitude[1:] < 1)
    if below.size == 0:
        raise ValueError("|T| never falls through 1")
    index = below[0]

    log_frequency = np.log(frequency[index:index + 2])
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    f_unity = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    margin = (180.0 + math.degrees(phase_unity)) % 360.0
    if margin > 180.0:
        margin -= 360.0
    return margin, f_unity


# =============================================================================
# Amplifier output range
# =============================================================================

def gain_range_margin(levels, gain_db, level, floor_db):
    """Distance from an output level to the nearer edge of the range in which
    the gain stays at or above floor_db.

    levels must increase. The edges are interpolated linearly between the
    samples around each crossing of floor_db. Where no crossing lies on one
    side, the end of the sweep stands as the edge. The margin is negative,
    by the distance to the nearest crossing, when the gain at level is below
    floor_db. ValueError is raised for a level outside the sweep and for a
    gain that never reaches floor_db.
    """
    output = _real_array("levels", levels, minimum=2)
    gain = _real_array("gain_db", gain_db, minimum=2)
    _same_length(("levels", output), ("gain_db", gain))
    _increasing("levels", output)
    level = _real_scalar("level", level)
    floor_db = _real_scalar("floor_db", floor_db)
    if not output[0] <= level <= output[-1]:
        raise ValueError(f"level {level:g} outside the sweep {output[0]:g} to {output[-1]:g}")
    if gain.max() < floor_db:
        raise ValueError(f"gain never reaches {floor_db:g} dB")

    excess = gain - floor_db
    crossings = []
    for index in np.flatnonzero(np.sign(excess[:-1]) != np.sign(excess[1:])):
        fraction = excess[index] / (excess[index] - excess[index + 1])
        crossings.append(output[index] + fraction * (output[index + 1] - output[index]))
    crossings = np.asarray(crossings)

    if float(np.interp(level, output, excess)) < 0:
        return -float(np.min(np.abs(crossings - level)))
    low = max((edge for edge in crossings if edge <= level), default=output[0])
    high = min((edge for edge in crossings if edge >= level), default=output[-1])
    return float(min(level - low, high - level))
