# Shared test set-up

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pytest_collection_modifyitems(config, items):
    """Refuse a listed miss whose row is not in signoff/pending."""
    keys = {line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for item in items:
        for marker in item.iter_markers("miss"):
            if not marker.args or marker.args[0] not in keys:
                raise pytest.UsageError(
                    f"{item.nodeid} is marked as a listed miss, but signoff/pending has no row "
                    f"{marker.args[0] if marker.args else '(none given)'}")
