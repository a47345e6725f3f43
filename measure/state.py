# ------------------------------------------------------------------------------
# state.py: working-state check of the reference
# ------------------------------------------------------------------------------

VREG_RANGE = (2.2, 2.6)
VREF_RANGE = (1.1, 1.3)
IVDD_LIMIT = 60e-6


def state_problems(vreg, vref, ivdd):
    problems = []
    if not VREG_RANGE[0] <= vreg <= VREG_RANGE[1]:
        problems.append(f"vreg {vreg:.6g} V outside {VREG_RANGE[0]} to {VREG_RANGE[1]} V")
    if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        problems.append(f"vref {vref:.6g} V outside {VREF_RANGE[0]} to {VREF_RANGE[1]} V")
    if not abs(ivdd) < IVDD_LIMIT:
        problems.append(f"ivdd {abs(ivdd) * 1e6:.6g} uA not under {IVDD_LIMIT * 1e6:.6g} uA")
    return problems


def state_line(problems, where=None):
    prefix = f"{where}: " if where else ""
    return f"state: not working ({prefix}{', '.join(problems)})"
