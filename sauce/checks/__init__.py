# ==============================================================================
# sauce/checks/__init__.py         layout checks run on generated GDS
# ==============================================================================
"""Layout checks that read a cell's GDS and give a pass or fail verdict."""
