# ------------------------------------------------------------------------------
# vectorfit.py: rational fit of a frequency response, poles and residues
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError

ITERATIONS = 15


def _split(poles):
    """Real poles and the upper member of each complex pair."""
    real = [pole.real for pole in poles if abs(pole.imag) <= 1e-9 * abs(pole)]
    pairs = [pole for pole in poles if pole.imag > 1e-9 * abs(pole)]
    return np.array(real), np.array(pairs)


def _basis(s, real, pairs):
    columns = [1 / (s - pole) for pole in real]
    for pole in pairs:
        columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
        columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T.reshape(len(s), -1)


def _state_space(real, pairs):
    size = len(real) + 2 * len(pairs)
    matrix, drive = np.zeros((size, size)), np.zeros(size)
    for index, pole in enumerate(real):
        matrix[index, index], drive[index] = pole, 1
    for pair, pole in enumerate(pairs):
        index = len(real) + 2 * pair
        matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
        drive[index] = 2
    return matrix, drive


def _solve(rows, target, weight):
    matrix = np.vstack([(rows * weight[:, None]).real, (rows * weight[:, None]).imag])
    vector = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(matrix / scale, vector, rcond=None)[0]
    return solution / scale


def fit(freq, response, order):
    """H(s) = d + sum r/(s - p) over stable poles, in relative error.

    Returns d, the poles (real ones and one of each complex pair, Im > 0)
    and their residues, with s in rad/s.
    """
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 2 * order + 2 or np.any(freq <= 0) or not np.all(np.isfinite(response)):
        raise MeasureError("too few points, or points that are not finite, for a rational fit")
    if np.any(response == 0):
        raise MeasureError("a zero point in the response")

    # normalised frequency keeps the least-squares columns comparable
    scale = 2 * np.pi * np.sqrt(freq[0] * freq[-1])
    s = 2j * np.pi * freq / scale
    weight = 1 / np.abs(response)

    # starting poles: lightly damped pairs spread over the band
    peaks = np.logspace(np.log10(s[0].imag), np.log10(s[-1].imag), order // 2)
    poles = np.concatenate([-peaks / 100 + 1j * peaks, [-s[-1].imag] * (order % 2)])

    for _ in range(ITERATIONS):
        real, pairs = _split(poles)
        phi = _basis(s, real, pairs)
        rows = np.hstack([phi, np.ones((len(s), 1)), -response[:, None] * phi])
        solution = _solve(rows, response, weight)
        sigma = solution[phi.shape[1] + 1:]
        matrix, drive = _state_space(real, pairs)
        zeros = np.linalg.eigvals(matrix - np.outer(drive, sigma))
        zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
        poles = np.concatenate([zeros[np.abs(zeros.imag) <= 1e-9 * np.abs(zeros)].real,
                                zeros[zeros.imag > 1e-9 * np.abs(zeros)]])

    # residues with the poles fixed
    real, pairs = _split(poles)
    phi = _basis(s, real, pairs)
    solution = _solve(np.hstack([phi, np.ones((len(s), 1))]), response, weight)
    residues = list(solution[:len(real)].astype(complex))
    for pair in range(len(pairs)):
        residues.append(solution[len(real) + 2 * pair] + 1j * solution[len(real) + 2 * pair + 1])
    poles = np.concatenate([real, pairs]) * scale
    return float(solution[-1]), poles, np.array(residues) * scale


def evaluate(freq, direct, poles, residues):
    s = 2j * np.pi * np.asarray(freq, float)
    value = np.full(s.shape, direct, dtype=complex)
    for pole, residue in zip(poles, residues):
        if pole.imag == 0:
            value += residue.real / (s - pole.real)
        else:
            value += residue / (s - pole) + residue.conjugate() / (s - pole.conjugate())
    return value


def error_db(freq, response, direct, poles, residues):
    """Largest gap between the fit and the response, in dB of magnitude."""
    fitted = evaluate(freq, direct, poles, residues)
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(response)))))


def best_fit(freq, response, sections, tolerance_db=0.5):
    """The lowest order that meets the tolerance in at most the given sections."""
    best = None
    for order in range(2, 2 * sections + 1):
        try:
            direct, poles, residues = fit(freq, response, order)
        except (np.linalg.LinAlgError, MeasureError):
            continue
        if len(poles) > sections:
            continue
        error = error_db(freq, response, direct, poles, residues)
        if best is None or error < best[3]:
            best = (direct, poles, residues, error)
        if error <= tolerance_db:
            break
    if best is None:
        raise MeasureError("no rational fit could be made")
    return best
