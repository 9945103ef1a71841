"""The base class of every error that the package raises on purpose."""


class BaselinedriftError(Exception):
    pass


# Kept here rather than in spice.py so that the raw reader and the run cache can
# derive from it without importing the runner.
class SpiceError(BaselinedriftError):
    pass
