"""Row template tests"""

import math
import subprocess
import sys
from pathlib import Path

from layout import template

ROOT = Path(__file__).resolve().parent.parent


def reach(distance):
    """How far a device may lie from its tie when tapcell's -distance is distance."""
    return distance + template.TAP_SITES * template.SITE_WIDTH + template.HEIGHT


def test_tap_distance_on_sites():
    sites = template.TAP_DISTANCE / template.SITE_WIDTH
    assert math.isclose(sites, round(sites))


def test_tap_distance_is_the_largest_within_reach():
    print(f"tap distance {template.TAP_DISTANCE} um, reach {reach(template.TAP_DISTANCE):.2f} um")
    assert reach(template.TAP_DISTANCE) <= template.TAP_REACH
    assert reach(template.TAP_DISTANCE + template.SITE_WIDTH) > template.TAP_REACH


def test_command_prints_tap_distance():
    run = subprocess.run([sys.executable, "-m", "layout.template", "--tap-distance"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert float(run.stdout) == template.TAP_DISTANCE


def test_command_refuses_unknown_argument():
    run = subprocess.run([sys.executable, "-m", "layout.template", "--distance"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "usage" in run.stderr
