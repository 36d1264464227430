# ==============================================================================
# sauce/tech/__init__.py           SG13G2 layer map and rule values
# ==============================================================================
"""Our own SG13G2 layer map and the rule values the generators use.

Layer and datatype numbers follow the kit's layer table (sg13g2.lyp). Rule
values carry the name the kit's KLayout DRC deck gives the rule, with the dot
replaced by an underscore.
"""

from sauce.tech.layers import LAYER, LayerMapSG13G2
from sauce.tech.rules import RULES, GRID

__all__ = ["LAYER", "LayerMapSG13G2", "RULES", "GRID"]
