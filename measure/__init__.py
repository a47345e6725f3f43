# ------------------------------------------------------------------------------
# __init__.py: figures of the sign-off benches from their data files
# ------------------------------------------------------------------------------


class MeasureError(Exception):
    """A data file that cannot be measured: missing, garbled or out of reach."""


def figure(name, value):
    return f"{name} = {value:.6g}"
