"""Differential nonlinearity of the fine DAC from its static transfer."""
from pathlib import Path

CODES = 1024
# Steps are judged against the mean step of this many neighbours, so a deliberately curved transfer reads as
# its local LSB and not as a slope error
NEIGHBOURS = 64


class TransferTableError(ValueError):
    pass


def read_transfer(path):
    """Read 'code whole_na fraction_na fine_i_v' lines; return the current of every code in nA."""
    path = Path(path)
    if not path.is_file():
        raise TransferTableError(f"no transfer table at {path}")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise TransferTableError(f"{path}:{number}: expected code, whole nA, fraction and voltage, got {line!r}")
        try:
            code = int(float(fields[0]))
            whole, fraction = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise TransferTableError(f"{path}:{number}: {error}") from None
        if not 0 <= fraction <= 1:
            raise TransferTableError(f"{path}:{number}: fraction {fraction} nA")
        if code in currents:
            raise TransferTableError(f"{path}:{number}: code {code} twice")
        currents[code] = whole + fraction
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise TransferTableError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return [currents[code] for code in range(CODES)]


def local_lsb(steps, index):
    low = max(0, index - NEIGHBOURS // 2)
    high = min(len(steps), low + NEIGHBOURS)
    low = max(0, high - NEIGHBOURS)
    return sum(steps[low:high]) / (high - low)


def figures(currents):
    """Figures of a transfer, keyed as the bench prints them."""
    if len(currents) != CODES:
        raise TransferTableError(f"expected {CODES} codes, got {len(currents)}")
    steps = [high - low for low, high in zip(currents, currents[1:])]
    span = currents[-1] - currents[0]
    if span <= 0:
        raise TransferTableError(f"the transfer does not rise: {currents[0]:.1f} nA to {currents[-1]:.1f} nA")
    lsb = span / (CODES - 1)
    dnl = [step / local_lsb(steps, index) - 1 for index, step in enumerate(steps)]
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    low_code, high_code = round(0.15 * (CODES - 1)), round(0.85 * (CODES - 1))
    return {
        "full_scale_ua": span / 1000,
        "lsb_na": lsb,
        "min_step_lsb": min(steps) / lsb,
        "dnl_max_lsb": max(dnl),
        "dnl_min_lsb": min(dnl),
        "dnl_worst_code": worst,
        "slope_ratio_85_15": local_lsb(steps, high_code) / local_lsb(steps, low_code),
    }
