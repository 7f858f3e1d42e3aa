# ============================================================================
# selftest.py    wrong self-test verdicts of the RTL at one corner
# ============================================================================

import os
import tempfile
from pathlib import Path

from tb.simulation import simulate

CASES = ("trimmed", "worst_amplitude", "fast", "slow", "trim_limit")


def errors(parameters, folder=None):
    """Wrong self-test verdicts of the RTL around Chip(parameters).

    A trimmed loop must pass, also at the amplitude and 3-sigma offsets whose calibration ends nearest a trim
    limit. Loops 1% fast and 1% slow and a calibration that ends at a trim limit must
    fail. A case that leaves no verdict counts as wrong, and a simulation that cannot run raises
    tb.simulation.SimulationError.
    """
    if folder is None:
        base = os.environ.get("SIGNOFF_DIR")
        folder = Path(base) / "selftest" if base else Path(tempfile.mkdtemp(prefix="selftest"))
    records = simulate(Path(folder) / parameters.corner, "tb.selftest_cases", parameters)
    return sum(len(records[case]["failed"]) if case in records else 1 for case in CASES)
