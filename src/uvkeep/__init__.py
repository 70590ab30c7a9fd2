"""uvkeep: a 12-track SKY130 standard-cell library for asynchronous circuits."""

__version__ = "0.1.0"
