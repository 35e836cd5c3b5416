"""Agreement of the loop model with the transistor loop."""
import numpy as np


class AgreementError(ValueError):
    pass


def model_error_pct(transistor, model, cycles):
    """Rms of the per-cycle difference over the rms of the transistor response, in percent.

    Both responses are phase errors a reference cycle, starting at the first filtered sample.
    The first `cycles` of each are compared. The figure is normalised by the first response
    alone, so swapping the two changes it.
    """
    if cycles < 2:
        raise AgreementError("a comparison needs at least two cycles")
    responses = []
    for name, response in (("transistor", transistor), ("model", model)):
        if response is None:
            raise AgreementError(f"the {name} response is missing")
        response = np.asarray(response, dtype=float)
        if response.ndim != 1:
            raise AgreementError(f"the {name} response is not one value a cycle")
        if response.size < cycles:
            raise AgreementError(f"the {name} response holds {response.size} cycles, fewer than {cycles}")
        response = response[:cycles]
        if not np.all(np.isfinite(response)):
            raise AgreementError(f"the {name} response has a cycle without a phase error")
        responses.append(response)
    transistor, model = responses

    scale = np.sqrt(np.mean(transistor**2))
    if scale == 0:
        raise AgreementError("the transistor response is zero, so it cannot scale the difference")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / scale)
