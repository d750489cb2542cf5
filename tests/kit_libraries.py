# Shipped kit libraries that the parser tests read

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

# name every library, so that a missing one fails instead of shrinking the list
KIT_LIBS = [
    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sg13g2_stdcell_fast_1p65V_m40C.lib",
    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "sg13g2_stdcell_slow_1p35V_125C.lib",
    "sg13g2_stdcell_typ_1p20V_25C.lib",
    "sg13g2_stdcell_typ_1p50V_25C.lib",
]
