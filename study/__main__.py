"""Leakage-per-delay study"""

import sys

from study import report

sys.exit(report.main())
