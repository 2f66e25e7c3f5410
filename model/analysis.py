import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator as comparator_bench
import measure

BITS = 10
CODES = 1 << BITS
CHARGE_STEP = 5e-6 * 11e-9          # C, one pulse of the CDAC deck's charge sources
CELLS_PER_UNIT = 16
COMPARATOR_KNOTS = (0.0, 0.25, 0.5)   # V, common modes of the comparator tables
PARASITIC_KNOTS = (0.0, 0.25, 0.5, 0.75, 1.0)
LEAKAGE_KNOTS = (0.0, 0.25, 0.5, 0.75, 1.0)
GROUP_NAMES = [f"u{k}" for k in range(31)] + ["d3", "d2", "d1", "d0"]
NOISE_SEGMENT = 3.5e-6              # s, one common mode of the noise deck's transient
NOISE_OVERDRIVE_CYCLES = (10, 11, 12, 13)
NOISE_TIMING_CYCLE = 11
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class AnalysisError(Exception):
    pass


def knot_name(volts):
    whole = int(math.floor(volts + 1e-9))
    return f"{whole}v{int(round((volts - whole) * 100)):02d}"


# READINGS
def read_readings(path):
    """Lines 'reading KIND VALUE...' of an ngspice log, by kind, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no log {path}")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "simulation(s) aborted" in line \
                or "timestep too small" in line:
            raise AnalysisError(f"{path}: {line.strip()}")
    readings = {}
    for line in text.splitlines():
        if not line.startswith("reading "):
            continue
        fields = line.split()
        values = []
        for field in fields[2:]:
            if not re.fullmatch(NUMBER, field):
                raise AnalysisError(f"{path}: cannot read '{line.strip()}'")
            values.append(float(field))
        readings.setdefault(fields[1], []).append(values)
    return readings


def single(readings, kind, width, path):
    rows = readings.get(kind, [])
    if len(rows) != 1 or len(rows[0]) != width:
        raise AnalysisError(f"{path}: expected one '{kind}' reading of {width} values")
    return rows[0]


def indexed(readings, kind, width, count, path, keys=1):
    """Rows of a kind keyed by their first keys values, each index exactly once."""
    table = {}
    for row in readings.get(kind, []):
        if len(row) != keys + width:
            raise AnalysisError(f"{path}: a '{kind}' reading has {len(row)} values")
        key = tuple(int(round(value)) for value in row[:keys])
        if key in table:
            raise AnalysisError(f"{path}: '{kind}' {key} read twice")
        table[key] = row[keys:]
    if len(table) != count:
        raise AnalysisError(f"{path}: {len(table)} of {count} '{kind}' readings")
    return table


# CDAC
def cdac_parameters(path):
    """Group capacitances, dummy and parasitic tables of both sides from the CDAC deck.

    The parasitic is what the differential response needs: the charge step on one plate over
    the difference it makes, which counts the coupling to the other plate twice.
    """
    readings = read_readings(path)
    vref = single(readings, "vref", 1, path)[0]
    samples = indexed(readings, "sample", 3, 5, path)
    levels = indexed(readings, "level", 2, 5, path)
    charges = indexed(readings, "charge", 2, 15, path, keys=2)
    groups = indexed(readings, "group", 4, 35, path)
    if not 0.9 < vref < 1.1:
        raise AnalysisError(f"{path}: VREF read {vref} V")

    result = {"vref": vref}
    sources = np.array([samples[(level,)][0] for level in range(5)])
    if np.any(np.diff(sources) <= 0.1):
        raise AnalysisError(f"{path}: the sampled levels do not rise")
    for side, column in (("p", 0), ("n", 1)):
        pedestals = np.array([samples[(level,)][1 + column] for level in range(5)])
        if np.any(np.abs(pedestals) > 0.05):
            raise AnalysisError(f"{path}: a held level is more than 50 mV off its input")
        other = 1 - column
        common_levels, common_caps, differential_levels, differential_caps = [], [], [], []
        for level in range(5):
            start = levels[(level,)][column]
            after_p = charges[(level, 1)]
            after_n = charges[(level, 2)]
            after_both = charges[(level, 3)]
            own_step = (after_p if side == "p" else np.subtract(after_n, after_p))[column]
            other_step = (after_p if side == "p" else np.subtract(after_n, after_p))[other]
            back_step = after_both[column] - after_n[column]
            if own_step <= 1e-3 or back_step >= -1e-3 or abs(other_step) >= own_step:
                raise AnalysisError(f"{path}: charge steps at level {level} are not plausible")
            differential_levels.append(start + own_step / 2)
            differential_caps.append(CHARGE_STEP / (own_step - other_step))
            common_levels.append(start + (after_n[column] + after_both[column]) / 2)
            common_caps.append(-CHARGE_STEP / back_step)

        order = np.argsort(common_levels)
        common_levels = np.array(common_levels)[order]
        common_caps = np.array(common_caps)[order]
        caps = []
        for group in range(35):
            start_p, start_n, drop_p, drop_n = groups[(group,)]
            start, drop = (start_p, drop_p) if side == "p" else (start_n, drop_n)
            if drop <= 0:
                raise AnalysisError(f"{path}: group {group} of side {side} did not move its plate")
            caps.append(drop * np.interp(start - drop / 2, common_levels, common_caps) / vref)
        caps = np.array(caps)
        dummy = caps[:31].mean() / CELLS_PER_UNIT

        order = np.argsort(differential_levels)
        differential_levels = np.array(differential_levels)[order]
        differential_caps = np.array(differential_caps)[order]
        parasitic = np.interp(PARASITIC_KNOTS, differential_levels, differential_caps) \
            - caps.sum() - dummy
        result[side] = {
            "pedestal": np.interp(PARASITIC_KNOTS, sources, pedestals),
            "caps": caps,
            "dummy": dummy,
            "parasitic": parasitic,
            "coupling": float(np.mean(np.interp(common_levels, differential_levels,
                                                differential_caps) - common_caps) / 2),
            "total": float(np.interp(0.5, differential_levels, differential_caps)),
        }
    return result


# COMPARATOR
def noise_estimate(spectrum_path, integration_time):
    """Input-referred noise in V rms: the density weighted with sinc^2(f * tint), the
    response of an integrator over tint. An estimate, since .noise sees a static bias."""
    spectrum_path = Path(spectrum_path)
    if not spectrum_path.is_file():
        raise AnalysisError(f"no noise spectrum {spectrum_path}")
    try:
        data = np.loadtxt(spectrum_path, ndmin=2)
    except ValueError as error:
        raise AnalysisError(f"{spectrum_path}: {error}") from None
    if data.shape[0] < 20 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise AnalysisError(f"{spectrum_path}: not a spectrum of frequency and density")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise AnalysisError(f"{spectrum_path}: not a spectrum of frequency and density")
    weighted = density ** 2 * np.sinc(frequency * integration_time) ** 2
    return float(np.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))


def comparator_parameters(transient_log, noise_log, spectra_folder):
    """Offsets and noise at 0, 0.25 and 0.5 V common mode, in V.

    The trip point is the input difference that balances the comparator, so the model's
    offset, which is added to vtop_p - vtop_n, is its negative.
    """
    readings = read_readings(transient_log)
    trips = indexed(readings, "trip", 1, 3, transient_log)
    times = indexed(readings, "tint", 1, 3, transient_log)
    single(read_readings(noise_log), "noise_bias", 1, noise_log)
    offsets, noises, integration = {}, {}, {}
    # deck copies 0, 1 and 2 hold 0.5, 0.25 and 0 V common mode
    for copy, volts in enumerate((0.5, 0.25, 0.0)):
        trip = trips[(copy,)][0]
        tint = times[(copy,)][0]
        if abs(trip) > 0.03:
            raise AnalysisError(f"{transient_log}: trip point {trip} V at {volts} V is outside the search")
        if not 1e-11 < tint < 1e-7:
            raise AnalysisError(f"{transient_log}: integration time {tint} s at {volts} V")
        offsets[volts] = -trip
        integration[volts] = tint
        noises[volts] = noise_estimate(Path(spectra_folder) / f"noise_{knot_name(volts)}.txt", tint)
    return {"offset": offsets, "noise": noises, "integration": integration}


def two_stage_noise(first, noise_log, folder):
    """Input noise of both stages in V rms at each common mode, and the first stage's gain
    and the second stage's input-referred share of it.

    first holds the first stage's noise by common mode. The second stage's density at fp/fn
    is integrated over the window from the threshold to the decision and referred to the
    input through the first stage's gain at the decision, both read from the noise deck's
    transient exactly as the comparator bench reads them.
    """
    vdd = single(read_readings(noise_log), "supply", 1, noise_log)[0]
    folder = Path(folder)
    totals, gains, seconds = {}, {}, {}
    try:
        time, columns = measure.read_table(folder / "comparator_noise.txt", comparator_bench.WAVES)
        spectrum = comparator_bench.read_spectrum(folder / "noise_second.txt")
        for segment, volts in enumerate((0.5, 0.25, 0.0)):
            gain, _, window = comparator_bench.decision_timing(
                time, columns, vdd, segment, NOISE_SEGMENT, NOISE_OVERDRIVE_CYCLES, NOISE_TIMING_CYCLE)
            second = comparator_bench.integrated_noise(*spectrum, window)
            totals[volts] = comparator_bench.total_noise(first[volts], second, gain)
            gains[volts] = gain
            seconds[volts] = second / gain
    except measure.MeasureError as error:
        raise AnalysisError(str(error)) from None
    return totals, gains, seconds


# SAMPLING
def plate_capacitance(cdac, side, volts):
    """Capacitance in F that the track charges on one plate, array and parasitic at volts."""
    array = cdac[side]["caps"].sum() + cdac[side]["dummy"]
    return array + np.interp(volts, PARASITIC_KNOTS, cdac[side]["parasitic"])


def sampling_parameters(path, cdac):
    """Sampling delay after TRACK_B and switch on resistance of each side, at each input level.

    Each level is tracked twice, with the source ramping up on one plate and down on the other
    and then the other way round, so a plate's two held levels differ by twice the slope times
    its sampling instant after TRACK_B, with the pedestal cancelled. The plate lags its source
    by the track time constant, so the switch opens that much later than the sampling instant.
    """
    readings = read_readings(path)
    slope, inject, source_resistance = single(readings, "setup", 3, path)
    resistance_rows = indexed(readings, "resistance", 4, 2 * len(PARASITIC_KNOTS), path)
    held_rows = indexed(readings, "held", 4, 2 * len(PARASITIC_KNOTS), path)
    if slope <= 0 or inject <= 0 or source_resistance < 0:
        raise AnalysisError(f"{path}: slope {slope}, current {inject} or source {source_resistance} not usable")

    result = {"source_resistance": source_resistance}
    for side, column in (("p", 0), ("n", 1)):
        delays, resistances, apertures, lags, pedestals = [], [], [], [], []
        for level, volts in enumerate(PARASITIC_KNOTS):
            # P rises in the first track of a level, N in the second
            up, down = (2 * level, 2 * level + 1) if side == "p" else (2 * level + 1, 2 * level)
            for track in (up, down):
                if abs(held_rows[(track,)][column] - volts) > 1e-3:
                    raise AnalysisError(f"{path}: source {side} at {held_rows[(track,)][column]} V, not {volts} V, as TRACK_B rose")
            held_up = held_rows[(up,)][2 + column]
            held_down = held_rows[(down,)][2 + column]
            delay = (held_up - held_down) / (2 * slope)
            resistance = np.mean([(resistance_rows[(track,)][2 + column] - resistance_rows[(track,)][column]) / inject
                                  for track in (up, down)])
            if not 10 < resistance < 20e3:
                raise AnalysisError(f"{path}: switch {side} reads {resistance:.4g} Ohm at {volts} V")
            lag = (source_resistance + resistance) * plate_capacitance(cdac, side, volts)
            aperture = delay + lag
            if not -2e-9 < aperture < 20e-9:
                raise AnalysisError(f"{path}: switch {side} opens {aperture * 1e9:.3g} ns after TRACK_B at {volts} V")
            delays.append(delay)
            resistances.append(resistance)
            apertures.append(aperture)
            lags.append(lag)
            pedestals.append((held_up + held_down) / 2 - volts)
        result[side] = {name: np.array(values) for name, values in
                        (("delay", delays), ("resistance", resistances), ("aperture", apertures),
                         ("lag", lags), ("pedestal", pedestals))}
    return result


# LEAKAGE
def leakage_parameters(path):
    """Switch off leakage into the top plate in A, by input and top-plate voltage."""
    readings = read_readings(path)
    table = {}
    for row in readings.get("leakage", []):
        if len(row) != 3:
            raise AnalysisError(f"{path}: a leakage reading has {len(row)} values")
        key = (round(row[0], 6), round(row[1], 6))
        if key in table:
            raise AnalysisError(f"{path}: leakage at {key} read twice")
        table[key] = row[2]
    for vin in LEAKAGE_KNOTS:
        for vtop in LEAKAGE_KNOTS:
            if (vin, vtop) not in table:
                raise AnalysisError(f"{path}: no leakage at input {vin} V and top plate {vtop} V")
            if abs(table[(vin, vtop)]) > 1e-6:
                raise AnalysisError(f"{path}: leakage of {table[(vin, vtop)]} A is not plausible")
    return table


# PARAMETER FILE
def build_parameters(cdac, comparator, leakage, temperature_c, sampling, clock_period=250e-9):
    parameters = {}
    for side in ("p", "n"):
        for name, value in zip(GROUP_NAMES, cdac[side]["caps"]):
            parameters[f"cap_{side}_{name}"] = float(value)
        parameters[f"cap_{side}_dummy"] = float(cdac[side]["dummy"])
        for volts, value in zip(PARASITIC_KNOTS, cdac[side]["parasitic"]):
            parameters[f"parasitic_{side}_{knot_name(volts)}"] = float(value)
        for volts, value in zip(PARASITIC_KNOTS, cdac[side]["pedestal"]):
            parameters[f"pedestal_{side}_{knot_name(volts)}"] = float(value)
        for volts, value in zip(PARASITIC_KNOTS, sampling[side]["aperture"]):
            parameters[f"sampling_delay_{side}_{knot_name(volts)}"] = float(value)
        for volts, value in zip(PARASITIC_KNOTS, sampling[side]["resistance"]):
            parameters[f"switch_resistance_{side}_{knot_name(volts)}"] = float(value)
    for volts in COMPARATOR_KNOTS:
        parameters[f"offset_{knot_name(volts)}"] = comparator["offset"][volts]
        parameters[f"noise_{knot_name(volts)}"] = comparator["noise"][volts]
    for vin in LEAKAGE_KNOTS:
        for vtop in LEAKAGE_KNOTS:
            parameters[f"leakage_{knot_name(vin)}_{knot_name(vtop)}"] = leakage[(vin, vtop)]
    parameters["temperature"] = temperature_c + 273.15
    parameters["clock_period"] = clock_period
    return parameters


def write_parameters(parameters, path):
    with open(path, "w") as file:
        for name, value in parameters.items():
            file.write(f"{name} {value:.9e}\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no parameter file {path}")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[a-z_0-9]+", fields[0]) \
                or not re.fullmatch(NUMBER, fields[1]):
            raise AnalysisError(f"{path}:{number}: not 'name value'")
        if fields[0] in parameters:
            raise AnalysisError(f"{path}:{number}: {fields[0]} given twice")
        parameters[fields[0]] = float(fields[1])
    if not parameters:
        raise AnalysisError(f"{path} holds no parameters")
    return parameters


def sampling_gain(cdac, side="p"):
    """Slope of the held level against the input, from the pedestal at 0 and 1.0 V."""
    pedestal = cdac[side]["pedestal"]
    return 1 + (pedestal[-1] - pedestal[0]) / (PARASITIC_KNOTS[-1] - PARASITIC_KNOTS[0])


def full_scale_vpp(cdac, side="p"):
    """Differential full scale that the array, its parasitic and the sampling gain give."""
    array = cdac[side]["caps"].sum() + cdac[side]["dummy"]
    return 2 * cdac["vref"] * array / cdac[side]["total"] / sampling_gain(cdac, side)


def array_figures(cdac):
    """Top-plate capacitance of each side and their difference, the spread of the 31 units,
    and the largest error of D3 to D0 against their shares of a unit, in fF and percent."""
    figures = {}
    for side in ("p", "n"):
        caps = cdac[side]["caps"]
        units = caps[:31]
        unit = units.mean()
        shares = np.array([8, 4, 2, 1]) / CELLS_PER_UNIT
        figures[f"top_plate_{side}_ff"] = cdac[side]["total"] * 1e15
        figures[f"unit_spread_{side}_percent"] = float(np.ptp(units) / unit) * 100
        figures[f"share_error_{side}_percent"] = float(np.max(np.abs(caps[31:] / (unit * shares) - 1))) * 100
    figures["top_plate_difference_ff"] = abs(figures["top_plate_p_ff"] - figures["top_plate_n_ff"])
    return figures


def tone_amplitude(full_scale, dbfs):
    """Peak differential amplitude in V of a tone at dbfs of a full scale given in Vpp."""
    if not full_scale > 0 or dbfs > 0:
        raise AnalysisError(f"no tone at {dbfs} dBFS of {full_scale} Vpp")
    return full_scale / 2 * 10 ** (dbfs / 20)


# MODEL OUTPUT
def read_frames(path, frames=None):
    """Frame lines of the model driver: frame, sampling time, input, code, pointer."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no frame file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise AnalysisError(f"{path}:{number}: not 'frame time vdiff code pointer'")
        rows.append([float(field) for field in fields])
    data = np.array(rows).reshape(-1, 5)
    if frames is not None and len(data) != frames:
        raise AnalysisError(f"{path}: {len(data)} of {frames} frames")
    if len(data) == 0 or np.any(data[:, 0] != np.arange(len(data))):
        raise AnalysisError(f"{path}: frames missing or out of order")
    codes = data[:, 3]
    if np.any(codes < 0) or np.any(codes >= CODES) or np.any(codes != np.round(codes)):
        raise AnalysisError(f"{path}: a code outside 0 to {CODES - 1}")
    return {"frame": data[:, 0].astype(int), "time": data[:, 1], "vdiff": data[:, 2],
            "code": codes.astype(int), "pointer": data[:, 4].astype(int)}


def read_histogram(path):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no histogram {path}")
    hits = np.full(CODES, -1)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise AnalysisError(f"{path}:{number}: not 'code hits'")
        code, count = int(fields[0]), int(fields[1])
        if code >= CODES or hits[code] >= 0:
            raise AnalysisError(f"{path}:{number}: code {code} out of range or repeated")
        hits[code] = count
    if np.any(hits < 0):
        raise AnalysisError(f"{path}: codes missing")
    return hits


# SNDR
def one_sided_power(values):
    """Power of each bin from DC to fs/2 on the scale of a tone's own bin.

    Every bin but DC and fs/2 stands for a pair of frequencies, so the fs/2 bin of an even
    record, which stands for one, is halved.
    """
    power = np.abs(np.fft.rfft(values)) ** 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power


def spectrum_db(codes):
    """One-sided power spectrum in dB of full scale, DC removed."""
    values = np.asarray(codes, dtype=float)
    power = one_sided_power(values - values.mean())
    full_scale = (CODES / 2 * len(values) / 2) ** 2   # bin of a sine of 512 codes peak
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / full_scale)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < 16:
        raise AnalysisError("an SNDR record needs at least 16 codes")
    if not 0 < cycles < len(values) / 2 or cycles != int(cycles):
        raise AnalysisError(f"{cycles} cycles is not a coherent tone of {len(values)} samples")
    if math.gcd(int(cycles), len(values)) != 1:
        raise AnalysisError(f"{cycles} cycles in {len(values)} samples repeat codes")
    power = one_sided_power(values - values.mean())
    signal = power[int(cycles)]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise AnalysisError("the record has no tone or no noise")
    return float(10 * np.log10(signal / rest))


# CODE-DENSITY INL
def code_density_inl(hits):
    """DNL and end-point INL in LSB of codes 1 to 1022 from a ramp's histogram.

    INL of code k is the position of its upper transition against the line through the
    lower transition of code 1 and the upper transition of code 1022.
    """
    hits = np.asarray(hits, dtype=float)
    if hits.shape != (CODES,):
        raise AnalysisError(f"a histogram needs {CODES} codes")
    inner = hits[1:CODES - 1]
    if hits[0] <= 0 or hits[CODES - 1] <= 0:
        raise AnalysisError("the ramp does not reach both end codes")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return dnl, inl


def run_sigmas(curves):
    """Standard deviation of INL over codes of each run, about its own mean."""
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if not curves or any(curve.ndim != 1 or len(curve) < 2 for curve in curves):
        raise AnalysisError("a sigma needs curves of at least two codes")
    return np.array([float(np.std(curve, ddof=1)) for curve in curves])


def spread(values):
    """Smallest, largest and standard deviation of the per-run figures."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise AnalysisError("a spread needs two or more runs")
    return float(values.min()), float(values.max()), float(np.std(values, ddof=1))


def pooled_sigma(curves):
    """Standard deviation of INL over codes, pooled over runs, each about its own mean."""
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if not curves or any(curve.ndim != 1 or len(curve) < 2 for curve in curves):
        raise AnalysisError("pooling needs curves of at least two codes")
    squares = sum(float(np.sum((curve - curve.mean()) ** 2)) for curve in curves)
    degrees = sum(len(curve) - 1 for curve in curves)
    return math.sqrt(squares / degrees)


# COMMANDS
def command_parameters(arguments):
    folder = Path(arguments.folder)
    cdac = cdac_parameters(folder / "cdac.log")
    comparator = comparator_parameters(folder / "comparator.log", folder / "comparator_noise.log",
                                       folder)
    comparator["noise"], gains, seconds = two_stage_noise(comparator["noise"], folder / "comparator_noise.log",
                                                          folder)
    leakage = leakage_parameters(folder / "leakage.log")
    sampling = sampling_parameters(folder / "sampling.log", cdac)
    parameters = build_parameters(cdac, comparator, leakage, arguments.temperature, sampling)
    write_parameters(parameters, arguments.output)
    read_parameters(arguments.output)

    figures = {}
    for volts in (0.5, 0.25, 0.0):
        figures[f"offset_{knot_name(volts)}_mv"] = comparator["offset"][volts] * 1e3
    for volts in (0.5, 0.25, 0.0):
        figures[f"noise_{knot_name(volts)}_uv_estimate"] = comparator["noise"][volts] * 1e6
    for volts in (0.5, 0.25, 0.0):
        figures[f"noise_second_{knot_name(volts)}_uv_estimate"] = seconds[volts] * 1e6
        figures[f"gain_{knot_name(volts)}"] = gains[volts]
    for side in ("p", "n"):
        figures[f"parasitic_{side}_ff"] = float(np.mean(cdac[side]["parasitic"])) * 1e15
        figures[f"coupling_{side}_ff"] = cdac[side]["coupling"] * 1e15
        figures[f"cu_{side}_ff"] = cdac[side]["dummy"] * 1e15
        figures[f"sampling_gain_{side}"] = sampling_gain(cdac, side)
    figures["full_scale_vpp"] = full_scale_vpp(cdac)
    figures.update(array_figures(cdac))
    for side in ("p", "n"):
        figures[f"sampling_delay_{side}_ns"] = float(np.mean(sampling[side]["aperture"])) * 1e9
    figures["sampling_delay_spread_ns"] = float(np.ptp(np.concatenate(
        [sampling[side]["aperture"] for side in ("p", "n")]))) * 1e9
    figures["track_time_constant_ns"] = float(np.mean(np.concatenate(
        [sampling[side]["lag"] for side in ("p", "n")]))) * 1e9
    figures["switch_resistance_ohm"] = float(np.max(np.concatenate(
        [sampling[side]["resistance"] for side in ("p", "n")])))
    figures["leakage_na"] = max(abs(leakage[(1.0, 0.0)]), abs(leakage[(0.0, 1.0)])) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_amplitude(arguments):
    cdac = cdac_parameters(Path(arguments.folder) / "cdac.log")
    print(f"{tone_amplitude(full_scale_vpp(cdac), arguments.dbfs):.9f}")


def command_sndr(arguments):
    frames = read_frames(arguments.frames, arguments.count)
    value = sndr_db(frames["code"], arguments.cycles)
    if arguments.spectrum:
        spectrum = spectrum_db(frames["code"])[1:]
        frequency = np.arange(1, len(spectrum) + 1) * arguments.rate / len(frames["code"])
        np.savetxt(arguments.spectrum, np.column_stack([frequency, spectrum]), fmt="%.6e",
                   header="frequency_hz power_dbfs")
    print(f"{arguments.name} = {value:.4f}")


def command_inl(arguments):
    results, spreads = {}, {}
    for label, pattern in (("dem", arguments.shuffled), ("fixed", arguments.fixed)):
        paths = sorted(Path(arguments.folder).glob(pattern))
        if len(paths) != arguments.runs:
            raise AnalysisError(f"{len(paths)} of {arguments.runs} histograms match {pattern}")
        curves = []
        for path in paths:
            hits = read_histogram(path)
            if hits[1:CODES - 1].mean() < arguments.min_hits:
                raise AnalysisError(f"{path}: fewer than {arguments.min_hits} hits a code")
            curves.append(code_density_inl(hits)[1])
        results[label] = pooled_sigma(curves)
        spreads[label] = spread(run_sigmas(curves))
        if arguments.curves:
            np.savetxt(Path(arguments.folder) / f"inl_{label}.txt",
                       np.column_stack([np.arange(1, CODES - 1), curves[0]]), fmt=["%d", "%.6f"],
                       header=f"code inl_lsb, {paths[0].name}")
    print(f"sigma_inl_dem_lsb = {results['dem']:.5f}")
    print(f"sigma_inl_fixed_lsb = {results['fixed']:.5f}")
    print(f"sigma_inl_ratio = {results['dem'] / results['fixed']:.5f}")
    for label in ("dem", "fixed"):
        for name, value in zip(("min", "max", "std"), spreads[label]):
            print(f"sigma_inl_{label}_{name}_lsb = {value:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters, SNDR and code-density INL")
    commands = parser.add_subparsers(dest="command", required=True)

    parameters = commands.add_parser("parameters", help="parameter file from the block runs")
    parameters.add_argument("folder")
    parameters.add_argument("output")
    parameters.add_argument("--temperature", type=float, required=True, help="C")
    parameters.set_defaults(run=command_parameters)

    amplitude = commands.add_parser("amplitude", help="peak of a tone at a level of the measured full scale")
    amplitude.add_argument("folder")
    amplitude.add_argument("--dbfs", type=float, required=True)
    amplitude.set_defaults(run=command_amplitude)

    sndr = commands.add_parser("sndr", help="SNDR of a coherent record of frames")
    sndr.add_argument("frames")
    sndr.add_argument("--count", type=int, required=True)
    sndr.add_argument("--cycles", type=int, required=True)
    sndr.add_argument("--name", required=True)
    sndr.add_argument("--rate", type=float, default=250e3, help="S/s, for the spectrum file")
    sndr.add_argument("--spectrum")
    sndr.set_defaults(run=command_sndr)

    inl = commands.add_parser("inl", help="pooled sigma INL of code-density histograms")
    inl.add_argument("folder")
    inl.add_argument("--shuffled", required=True, help="glob of the DEM_EN = 1 histograms")
    inl.add_argument("--fixed", required=True, help="glob of the DEM_EN = 0 histograms")
    inl.add_argument("--runs", type=int, required=True)
    inl.add_argument("--min-hits", type=float, default=256)
    inl.add_argument("--curves", action="store_true", help="keep the first run's INL curves")
    inl.set_defaults(run=command_inl)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except AnalysisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
