"""crawl_tap_1 wiring"""

from layout import template
from layout.generator import Cell
from layout.template import RULES


def draw(folder):
    # Leave out the pSD band, which would cover the NWell tie
    cell = Cell("crawl_tap_1", template.TAP_SITES, implant=False)

    # Tie the NWell to VDD and the substrate to VSS
    for net in ("VDD", "VSS"):
        cell.tie(net, template.SIDE_MARGIN)

    # Cover the top edge with pSD above the NWell tie, as every other cell does. Without it, a
    # tap beside a cell of the flipped row leaves two pSD corners touching across the VDD rail.
    bottom = template.PMOS_TOP + RULES["pSD.d1"]
    if template.PSD_TOP - bottom < RULES["pSD.a"]:
        raise ValueError("no room for pSD between the NWell tie and the top edge")
    cell.box("pSD", 0, bottom, cell.width, template.PSD_TOP)
    return cell
