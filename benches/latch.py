import pathlib
import sys

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk.latch_bench import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
