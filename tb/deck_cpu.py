import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"deck cpu: {log} is missing", file=sys.stderr)
        return 1
    try:
        seconds = measure.analysis_seconds(log.read_text(errors="replace"))
    except ValueError as failure:
        print(f"deck cpu: {failure}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
