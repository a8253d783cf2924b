"""Primitives, tiler and router, drawn with klayout.db."""
