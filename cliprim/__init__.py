"""SKY130 layout primitives for precision analog blocks."""

__version__ = "0.1.0"
