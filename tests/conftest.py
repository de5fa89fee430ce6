"""Every test needs the IHP kit: without $PDK_ROOT/ihp-sg13g2 each one fails with 'nokit' (never a
silent pass or skip)."""
import os
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(autouse=True)
def kit_present():
    if not (KIT / "libs.ref/sg13g2_stdcell").is_dir():
        pytest.fail(f"nokit: no IHP SG13G2 kit at {KIT} ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell)")
