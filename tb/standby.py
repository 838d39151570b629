import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from tb import ratings  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds = measure.analysis_seconds((folder / "run.log").read_text(errors="replace"))
        found = ratings.devices((folder / "standby_listing.txt").read_text(errors="replace"))
        vectors = ratings.read_raw((folder / "standby.raw").read_text(errors="replace"))
        figures = ratings.stresses(found, vectors)
        worst = {key: ratings.worst(items) for key, items in figures.items()}
    except (OSError, ValueError) as failure:
        print(f"standby: {failure}", file=sys.stderr)
        return 1

    # device ratings held in standby, where the switched-off blocks rest on leakage
    for key, (value, name) in worst.items():
        print(f"# {key}: {name}")
        print(f"{key}_max_v = {value:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
