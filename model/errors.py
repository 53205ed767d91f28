"""Errors of the model."""


class ModelError(Exception):
    """A parameter, a simulation result or a netlist that the model cannot use."""
