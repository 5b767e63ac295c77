"""Post of bench march: errors, the RD bits that differ from the word the March expects, each read compared
3 ns after its edge and 0.1 ns before the next, from the file that benches/march.sp writes in $SIGNOFF_DIR.
The plan comes from benches/march_gen.py, the count from benches/pattern_post.py's functions.

A file that is missing or garbled, or a CLK that is not the deck's, fails the run (exit 1).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import march_gen as plan  # noqa: E402
import pattern_post  # noqa: E402

WAVEFORM = "march.dat"


def read_waves(path):
    return pattern_post.read_waves(path, plan)


def errors(waves):
    """(wrong bits, wrong reads, notes) over both sample points of every read."""
    return pattern_post.errors(waves, plan)


if __name__ == "__main__":
    sys.exit(pattern_post.main(plan, WAVEFORM, "march_post"))
