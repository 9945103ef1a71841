"""The base class of every error that the package raises on purpose."""


class BaselinedriftError(Exception):
    pass
