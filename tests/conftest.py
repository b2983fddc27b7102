"""Makes the bench scripts importable from the tests, with the deck cache off."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

# A test's fake runs must never be stored in, or served from, the project's deck cache.
os.environ["NIAPLEX_DECK_CACHE"] = "off"
