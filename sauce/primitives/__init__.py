# ==============================================================================
# sauce/primitives/__init__.py     layout primitives of the library
# ==============================================================================
"""Layout primitives. Importing this package activates the sauce PDK."""

import gdsfactory as gf

from sauce.tech import LAYER

PDK = gf.Pdk(name="sauce_sg13g2", layers=LAYER, cells={}, cross_sections={})
PDK.activate()

from sauce.primitives.guard_ring import guard_ring  # noqa: E402
from sauce.primitives.moscap import moscap, moscap_parallel, moscap_series  # noqa: E402
from sauce.primitives.cap_array import cap_array  # noqa: E402
from sauce.primitives.diff_pair import diff_pair  # noqa: E402
from sauce.primitives.current_mirror import current_mirror  # noqa: E402
from sauce.primitives.tgate import tgate  # noqa: E402
from sauce.primitives.clkgen import clkgen  # noqa: E402

__all__ = ["guard_ring", "moscap", "moscap_series", "moscap_parallel", "cap_array", "diff_pair", "current_mirror",
           "tgate", "clkgen"]
