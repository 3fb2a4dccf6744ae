"""Errors raised by BELAY generators and flows."""


class BelayError(Exception):
    """Bad input or a failed step; the message names the offending value."""


class KitError(BelayError):
    """The process kit is missing or unknown; the message always starts with 'nokit'."""
