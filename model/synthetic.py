"""Synthetic model parameters"""
import copy

CODES = (0, 171, 341, 512, 683, 853, 1023)
STEPS = {-40: 36e-12, 125: 46e-12}
DRIFT = {-40: 1.0, 125: 0.97}


def frequency(band, code, temperature):
    """A bowed tuning curve: 36% of f over the range, a band step of about 4.5%."""
    x = code / 1023
    shape = 0.84 + 0.34 * (1.3 * x - 0.3 * x * x)
    return DRIFT[temperature] * shape / (0.48e-9 + band * 0.042e-9)


def parameters(curve_bands=(12, 14, 15, 16, 17, 19)):
    params = {
        "generated_by": "model/synthetic.py, round numbers for the tests", "corner": "tt", "vdd": 1.8, "process": "tt",
        "temperatures": [-40, 125], "band_codes": [0, 512, 1023], "bands": {}, "curves": {}, "tdc": {},
        "replica": {}, "line_mismatch": 0.001, "characterizer": {"offset_counts": -0.0124},
    }
    for end in (-40, 125):
        params["bands"][str(end)] = [[frequency(b, c, end) for c in (0, 512, 1023)] for b in range(32)]
        params["curves"][str(end)] = {str(b): {"codes": list(CODES), "freq": [frequency(b, c, end) for c in CODES]}
                                      for b in curve_bands}
        params["tdc"][str(end)] = {"step_s": STEPS[end], "zero_skew_s": 24e-12,
                                   "dither_shift_steps": [0.0, 0.25, 0.5, 0.75]}
        params["replica"][str(end)] = {"stage_s": STEPS[end] * 1.001, "fixed_delay_s": 1.26e-9}
    return params


def garbled(params, path, value):
    """A copy with one entry, named by its path of keys, replaced."""
    result = copy.deepcopy(params)
    node = result
    for key in path[:-1]:
        node = node[key]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return result
