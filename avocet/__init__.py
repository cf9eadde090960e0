"""Avocet: analog verification kit for xschem designs on open process kits."""
__version__ = "0.1.0"
