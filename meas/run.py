"""What the measurement scripts share: their error and the supply of the run."""
import os


class SweepError(ValueError):
    """A sweep that is not whole: it does not span the range it must, or misses points."""


def supply_from_env(env=None):
    """The array rail of the run: SIGNOFF_VDDA, else SIGNOFF_VDD."""
    env = os.environ if env is None else env
    for key in ("SIGNOFF_VDDA", "SIGNOFF_VDD"):
        if env.get(key):
            return float(env[key])
    raise SweepError("neither SIGNOFF_VDDA nor SIGNOFF_VDD is set")
