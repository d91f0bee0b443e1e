# ----------------------------------------------------------------------------
# figures.py : DC, SEV, PTVF and SEV_eff of a latch
# ----------------------------------------------------------------------------

import math


class FigureError(Exception):
    pass


def equal_weights(names):
    if not names:
        raise FigureError("no defects to weigh")
    return {name: 1 / len(names) for name in names}


def checked_weights(names, weights, what):
    """Equal weights by default; stated weights must name the same items, lie in (0, 1] and sum to 1."""
    weights = weights if weights is not None else equal_weights(list(names))
    if set(weights) != set(names):
        raise FigureError(f"the weights name different {what} from the ones given")
    if any(not 0 < weight <= 1 for weight in weights.values()):
        raise FigureError("every weight must lie in (0, 1]")
    if not math.isclose(math.fsum(weights.values()), 1.0, rel_tol=0, abs_tol=1e-9):
        raise FigureError(f"the weights sum to {math.fsum(weights.values()):.12g}, not 1")
    return weights


def defect_coverage(detections, weights=None):
    """DC = sum over defects of P_D(d) (1 - t(c_d)), with t(c_d) = 0 where the test fails the cell."""
    if not detections:
        raise FigureError("no defects")
    weights = checked_weights(detections, weights, "defects")
    passes = {name: 0 if found else 1 for name, found in detections.items()}
    return math.fsum(weights[name] * (1 - passes[name]) for name in detections)


# ---------------------------------------------------------------- vulnerability

def vulnerability(upsets, weights=None):
    """SEV(c) = sum over faults of P_F(f) v(c, f)."""
    if not upsets:
        raise FigureError("no faults")
    weights = checked_weights(upsets, weights, "faults")
    return math.fsum(weights[name] * (1 if upset else 0) for name, upset in upsets.items())


def post_test_vulnerability(detections, vulnerabilities, weights=None):
    """PTVF = sum of P_D(d) t(c_d) SEV(c_d) over the defects, divided by 1 - DC; 0 where none escapes."""
    coverage = defect_coverage(detections, weights)
    weights = checked_weights(detections, weights, "defects")
    escapes = [name for name, found in detections.items() if not found]
    missing = [name for name in escapes if name not in vulnerabilities]
    if missing:
        raise FigureError(f"no SEV for the escaped defect {missing[0]}")
    if any(not 0 <= vulnerabilities[name] <= 1 for name in escapes):
        raise FigureError("every SEV must lie in [0, 1]")
    if not escapes:
        return 0.0
    return math.fsum(weights[name] * vulnerabilities[name] for name in escapes) / (1 - coverage)


def cell_yield(area_um2, density_per_cm2):
    """Poisson yield of one cell, exp(-A D0)."""
    if not area_um2 > 0 or not density_per_cm2 >= 0:
        raise FigureError("the yield needs a positive area and a defect density of at least 0")
    return math.exp(-area_um2 * 1e-8 * density_per_cm2)


def product_quality(area_um2, density_per_cm2, coverage):
    """Williams-Brown: Q(c) = Y^(1 - DC)."""
    if not 0 <= coverage <= 1:
        raise FigureError("DC must lie in [0, 1]")
    return cell_yield(area_um2, density_per_cm2) ** (1 - coverage)


def effective_vulnerability(quality, vulnerability_free, post_test):
    """SEV_eff = Q SEV + (1 - Q) PTVF."""
    if any(not 0 <= value <= 1 for value in (quality, vulnerability_free, post_test)):
        raise FigureError("Q, SEV and PTVF must lie in [0, 1]")
    return quality * vulnerability_free + (1 - quality) * post_test
