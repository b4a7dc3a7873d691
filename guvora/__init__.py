"""Sizing and layout of radiation-tolerant 3.3 V cells on IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Error(Exception):
    """A failure that the command line prints as one line."""


__all__ = ["Error", "ROOT"]

from guvora.session import Session  # noqa: E402

__all__ += ["Session"]
