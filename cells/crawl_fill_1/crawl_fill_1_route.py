"""crawl_fill_1 wiring"""

from layout.generator import Cell


def draw(folder):
    return Cell("crawl_fill_1", 1)
