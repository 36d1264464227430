# ==============================================================================
# sauce/tech/layers.py             SG13G2 layer and datatype numbers
# ==============================================================================
from gdsfactory.technology import LayerMap


class LayerMapSG13G2(LayerMap):
    # front end
    ACTIV: tuple[int, int] = (1, 0)
    GATPOLY: tuple[int, int] = (5, 0)
    CONT: tuple[int, int] = (6, 0)
    NSD: tuple[int, int] = (7, 0)
    PSD: tuple[int, int] = (14, 0)
    NWELL: tuple[int, int] = (31, 0)
    NBULAY: tuple[int, int] = (32, 0)
    SUBSTRATE: tuple[int, int] = (40, 0)
    THICKGATEOX: tuple[int, int] = (44, 0)
    PWELL_BLOCK: tuple[int, int] = (46, 21)
    HEATTRANS: tuple[int, int] = (51, 0)

    # back end
    METAL1: tuple[int, int] = (8, 0)
    METAL1_PIN: tuple[int, int] = (8, 2)
    METAL1_TEXT: tuple[int, int] = (8, 25)
    VIA1: tuple[int, int] = (19, 0)
    METAL2: tuple[int, int] = (10, 0)
    METAL2_PIN: tuple[int, int] = (10, 2)
    METAL2_TEXT: tuple[int, int] = (10, 25)
    VIA2: tuple[int, int] = (29, 0)
    METAL3: tuple[int, int] = (30, 0)
    METAL3_PIN: tuple[int, int] = (30, 2)
    METAL3_TEXT: tuple[int, int] = (30, 25)
    VIA3: tuple[int, int] = (49, 0)
    METAL4: tuple[int, int] = (50, 0)
    METAL4_PIN: tuple[int, int] = (50, 2)
    METAL4_TEXT: tuple[int, int] = (50, 25)

    # markers
    TEXT: tuple[int, int] = (63, 0)
    PR_BOUNDARY: tuple[int, int] = (189, 0)


LAYER = LayerMapSG13G2
