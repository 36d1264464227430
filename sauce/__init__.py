# ==============================================================================
# sauce/__init__.py                SG13G2 switched-capacitor layout library
# ==============================================================================
"""SG13G2 layout primitives and the blocks built from them."""

__version__ = "0.1.0"
