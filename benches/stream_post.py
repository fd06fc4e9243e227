import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ourson import stream  # noqa: E402

stream.main(["--report", os.environ["SIGNOFF_DIR"]])
