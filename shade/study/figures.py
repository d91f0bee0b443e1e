# ----------------------------------------------------------------------------
# figures.py : defect coverage of the production test
# ----------------------------------------------------------------------------

import math


class FigureError(Exception):
    pass


def equal_weights(names):
    if not names:
        raise FigureError("no defects to weigh")
    return {name: 1 / len(names) for name in names}


def defect_coverage(detections, weights=None):
    """DC = sum over defects of P_D(d) (1 - t(c_d)), with t(c_d) = 0 where the test fails the cell."""
    if not detections:
        raise FigureError("no defects")
    weights = weights if weights is not None else equal_weights(list(detections))
    if set(weights) != set(detections):
        raise FigureError("the weights and the detections name different defects")
    if any(not 0 < weight <= 1 for weight in weights.values()):
        raise FigureError("every weight must lie in (0, 1]")
    if not math.isclose(math.fsum(weights.values()), 1.0, rel_tol=0, abs_tol=1e-9):
        raise FigureError(f"the weights sum to {math.fsum(weights.values()):.12g}, not 1")
    passes = {name: 0 if found else 1 for name, found in detections.items()}
    return math.fsum(weights[name] * (1 - passes[name]) for name in detections)
