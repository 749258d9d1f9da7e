"""crawl_tap_1 wiring"""

from layout import template
from layout.generator import Cell


def draw(folder):
    # Leave out the pSD band, which would cover the NWell tie
    cell = Cell("crawl_tap_1", template.TAP_SITES, implant=False)

    # Tie the NWell to VDD and the substrate to VSS
    for net in ("VDD", "VSS"):
        cell.tie(net, template.SIDE_MARGIN)
    return cell
