"""The outside-CI configurations in signoff/checks/ (make pedestal-channel, make comparator-offset).

CI's `signoff run` reads only signoff/*.toml, so nothing else would notice one of these going stale
until its long run is started. `signoff validate` reads the keys, types and limits; it does not
look for the deck file or ask whether a row's figure comes from a bench of the file (tried on a
copy with a wrong deck path and a wrong bench name: both valid), so the tests below check that too.
They need the signoff command and fail without it (no skip).
"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff" / "checks").glob("*.toml"))


def test_there_are_configurations_to_check():
    # An empty glob (a moved folder) would otherwise pass every test below by running none.
    names = {config.name for config in CONFIGS}
    assert {"ilogate_pedestal_channel.toml", "ilogate_comparator_offset.toml"} <= names


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.name)
def test_configuration_validates(config):
    done = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "valid" in done.stdout


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.name)
def test_every_row_reads_a_figure_that_its_deck_prints(config):
    data = tomllib.loads(config.read_text())
    decks = {bench["name"]: ROOT / bench["deck"] for bench in data.get("bench", []) if "deck" in bench}
    assert data.get("spec"), f"{config.name} has no [[spec]] row"
    for row in data["spec"]:
        bench, name = row["figure"].split(".", 1)
        assert bench in decks, f"{row['name']}: bench {bench} is not a deck bench of {config.name}"
        deck = decks[bench]
        assert deck.is_file(), f"{row['name']}: {deck} is missing"
        # The figure must be printed under its name: an echo "NAME = ..." or a print/meas line.
        control = deck.read_text().split(".control", 1)[-1]
        printed = re.search(rf'^\s*(echo\s+"{re.escape(name)} = |print\b.*\b{re.escape(name)}\b|meas\w*\s+\w+\s+{re.escape(name)}\b)',
                            control, re.MULTILINE | re.IGNORECASE)
        assert printed, f"{row['name']}: {deck.name} does not print {name}"
