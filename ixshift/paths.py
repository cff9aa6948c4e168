"""Where things are: the repository (committed views, benches) and the SG13G2 kit."""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent          # the repository
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_STD = KIT / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT_STD / "spice" / "sg13g2_stdcell.spice"     # the kit's cell netlists (schematic)
