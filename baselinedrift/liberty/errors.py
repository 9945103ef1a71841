"""The Liberty error and where it points."""

from __future__ import annotations

from ..errors import BaselinedriftError


class LibertyError(BaselinedriftError):
    pass


def _fail(source: str, line: int | None, message: str) -> LibertyError:
    where = f"{source}:{line}" if line is not None else source
    return LibertyError(f"{where}: {message}")
