# ==============================================================================
# sauce/measure/__init__.py        figures read from bench output
# ==============================================================================
"""Figures read from what a bench prints, and the arithmetic done on them.

The modules here import nothing outside the standard library and numpy,
because signoff runs them as post scripts under the machine's python3.
"""
