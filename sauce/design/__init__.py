# ==============================================================================
# sauce/design/__init__.py         design calculations behind the cells
# ==============================================================================
"""Design calculations: closed forms and predictions checked against benches."""
