"""Typed layout primitives and analog neuron blocks for SKY130 and IHP SG13G2."""

__version__ = "0.1.0.dev0"
