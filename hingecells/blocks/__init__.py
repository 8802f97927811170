"""Analog neuron blocks built from the primitives."""
