"""Transfer-curve figures: least-squares line, endpoint INL and DNL."""
import numpy as np


def line_fit(codes, widths):
    """Least-squares slope and intercept of width against code."""
    codes = np.asarray(codes, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if len(codes) < 2 or len(codes) != len(widths):
        raise ValueError("line fit needs two or more codes, one width each")
    slope, intercept = np.polyfit(codes, widths, 1)
    return slope, intercept


def endpoint_deviation(codes, widths):
    """Codes in order and each width's deviation from the line through the first and last
    code, in that line's LSB."""
    codes = np.asarray(codes, dtype=float)
    widths = np.asarray(widths, dtype=float)
    order = np.argsort(codes)
    codes = codes[order]
    widths = widths[order]
    lsb = (widths[-1] - widths[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ValueError("widths do not grow with the code")
    line = widths[0] + lsb * (codes - codes[0])
    return codes, (widths - line) / lsb


def endpoint_inl(codes, widths):
    """Largest deviation from the line through the first and last code, in that line's LSB."""
    return float(np.max(np.abs(endpoint_deviation(codes, widths)[1])))


def dnl(widths_by_code, first, last):
    """Largest |DNL| over first+1 to last, with the step (W(last) - W(first)) / (last - first)."""
    missing = [c for c in range(first, last + 1) if c not in widths_by_code]
    if missing:
        raise ValueError(f"no width for codes {missing}")
    step = (widths_by_code[last] - widths_by_code[first]) / (last - first)
    if step <= 0:
        raise ValueError("widths do not grow with the code")
    values = [(widths_by_code[c] - widths_by_code[c - 1]) / step - 1 for c in range(first + 1, last + 1)]
    return float(np.max(np.abs(values))), values
