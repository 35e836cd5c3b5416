"""Model parameters of one corner."""
import json
import math
from pathlib import Path

TEMPERATURES = (-40, 125)
BAND_CODES = (0, 512, 1023)
BANDS = 32
CORNERS = ("tt", "ss_hot", "ff_cold")
DITHER_CODES = 4


class ParameterError(ValueError):
    pass


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive: {value!r}")
    return float(value)


def _section(params, key, kind=dict):
    if key not in params:
        raise ParameterError(f"the parameters lack '{key}'")
    if not isinstance(params[key], kind):
        raise ParameterError(f"'{key}' has the wrong type")
    return params[key]


def _ends(section, key):
    missing = [str(t) for t in TEMPERATURES if str(t) not in section]
    if missing:
        raise ParameterError(f"'{key}' lacks temperature ends {missing}")
    return {t: section[str(t)] for t in TEMPERATURES}


def validate(params):
    """Check every key, shape and value of a parameter set; return it unchanged."""
    if not isinstance(params, dict):
        raise ParameterError("the parameters are not a JSON object")
    if not isinstance(params.get("generated_by"), str) or not params["generated_by"]:
        raise ParameterError("the parameters do not say what generated them")
    if params.get("corner") not in CORNERS:
        raise ParameterError(f"unknown corner {params.get('corner')!r}")
    _number(params.get("vdd"), "vdd", positive=True)
    validate_oscillator(params)
    _validate_timing(params)
    return params


def validate_oscillator(params):
    """Check the band table and the curves alone, which the DCO needs; return the set unchanged."""
    if not isinstance(params, dict):
        raise ParameterError("the parameters are not a JSON object")
    if list(_section(params, "temperatures", list)) != list(TEMPERATURES):
        raise ParameterError(f"temperatures must be {list(TEMPERATURES)}")
    if list(_section(params, "band_codes", list)) != list(BAND_CODES):
        raise ParameterError(f"band_codes must be {list(BAND_CODES)}")

    # Band table
    for temperature, table in _ends(_section(params, "bands"), "bands").items():
        if not isinstance(table, list) or len(table) != BANDS:
            raise ParameterError(f"bands at {temperature} C must list {BANDS} bands")
        for band, row in enumerate(table):
            if not isinstance(row, list) or len(row) != len(BAND_CODES):
                raise ParameterError(f"band {band} at {temperature} C needs {len(BAND_CODES)} frequencies")
            values = [_number(v, f"band {band} at {temperature} C", positive=True) for v in row]
            if not values[0] < values[1] < values[2]:
                raise ParameterError(f"band {band} at {temperature} C does not rise with the fine code")

    measured_bands(params)

    # Full tuning curves
    curves = _ends(_section(params, "curves"), "curves")
    if set(curves[TEMPERATURES[0]]) != set(curves[TEMPERATURES[1]]):
        raise ParameterError("the curves hold different bands at the two temperature ends")
    for temperature, bands in curves.items():
        if not isinstance(bands, dict) or not bands:
            raise ParameterError(f"no curves at {temperature} C")
        for band, curve in bands.items():
            if not band.isdigit() or not 0 <= int(band) < BANDS:
                raise ParameterError(f"curve of unknown band {band!r}")
            codes, freq = curve.get("codes"), curve.get("freq")
            if not isinstance(codes, list) or not isinstance(freq, list) or len(codes) != len(freq) or len(codes) < 4:
                raise ParameterError(f"curve of band {band} at {temperature} C needs matching codes and freq")
            codes = [_number(c, f"code of band {band}") for c in codes]
            freq = [_number(f, f"frequency of band {band}", positive=True) for f in freq]
            if codes[0] != 0 or codes[-1] != 1023 or any(b <= a for a, b in zip(codes, codes[1:])):
                raise ParameterError(f"curve of band {band} at {temperature} C must run from 0 to 1023 in order")
            if any(b <= a for a, b in zip(freq, freq[1:])):
                raise ParameterError(f"curve of band {band} at {temperature} C does not rise")
    return params


def measured_bands(params):
    """Bands read at every code at both ends, or None where the table holds every band as read."""
    if "measured_bands" not in params:
        return None
    bands = params["measured_bands"]
    if not isinstance(bands, list) or any(isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS
                                          for band in bands):
        raise ParameterError(f"measured_bands must list bands 0 to {BANDS - 1}")
    if not {0, BANDS - 1} <= set(bands):
        raise ParameterError("measured_bands must hold the end bands 0 and 31")
    return set(bands)


def _validate_timing(params):
    """Check the TDC, replica, characterizer and noise entries."""
    # TDC and replica
    for temperature, tdc in _ends(_section(params, "tdc"), "tdc").items():
        _number(tdc.get("step_s"), f"TDC step at {temperature} C", positive=True)
        _number(tdc.get("zero_skew_s"), f"TDC zero skew at {temperature} C")
        shifts = tdc.get("dither_shift_steps")
        if not isinstance(shifts, list) or len(shifts) != DITHER_CODES:
            raise ParameterError(f"dither shifts at {temperature} C must list {DITHER_CODES} codes")
        shifts = [_number(s, f"dither shift at {temperature} C") for s in shifts]
        if shifts[0] != 0 or any(b <= a for a, b in zip(shifts, shifts[1:])) or shifts[-1] > 1.5:
            raise ParameterError(f"dither shifts at {temperature} C must start at 0 and rise within a step")
    for temperature, replica in _ends(_section(params, "replica"), "replica").items():
        _number(replica.get("stage_s"), f"replica stage at {temperature} C", positive=True)
        _number(replica.get("fixed_delay_s"), f"replica fixed delay at {temperature} C", positive=True)
    mismatch = _number(params.get("line_mismatch"), "line_mismatch")
    if abs(mismatch) > 0.2:
        raise ParameterError(f"line_mismatch {mismatch} is not a fraction near 0")
    characterizer = params.get("characterizer", {})
    if not isinstance(characterizer, dict):
        raise ParameterError("'characterizer' has the wrong type")
    offset = characterizer.get("offset_counts", 0.0)
    if isinstance(offset, dict):
        for temperature, value in _ends(offset, "characterizer offset").items():
            _number(value, f"characterizer offset at {temperature} C")
    else:
        _number(offset, "characterizer offset")
    noise = params.get("dco_noise")
    if noise is not None:
        if not isinstance(noise, dict):
            raise ParameterError("'dco_noise' has the wrong type")
        _number(noise.get("phase_noise_dbc"), "DCO phase noise")
        _number(noise.get("offset_hz"), "offset of the DCO phase noise", positive=True)
        _number(noise.get("carrier_hz"), "carrier of the DCO phase noise", positive=True)
    return params


def load(path):
    """Read and check the parameter file of one corner."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return validate(params)


def save(params, path):
    """Check and write a parameter set, generated_by first."""
    validate(params)
    ordered = {"generated_by": params["generated_by"]}
    ordered.update({key: value for key, value in params.items() if key != "generated_by"})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(ordered, indent=1) + "\n")
    return path


def corner_file(corner, root=None):
    root = Path(root) if root else Path(__file__).resolve().parents[1]
    return root / "tests/cases" / f"model_{corner}.json"
