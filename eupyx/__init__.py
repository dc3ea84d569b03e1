"""Eupyx: sizing, generation and sign-off of the detector front end."""

__version__ = "0.0.1"
