#!/usr/bin/env python3
"""Writes circuits/rodac_top.sp, the analog core with the kit cells at the logic boundary."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import closedloop  # noqa: E402

(ROOT / "circuits" / "rodac_top.sp").write_text(closedloop.top_subcircuit())
