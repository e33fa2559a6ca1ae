# ==============================================================================
# crossed.py          crossed-corner temperatures and result table
# ==============================================================================

import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent / "crossed.toml"


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(CONFIG.read_text())["corner"]}


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "temp":
        corner = corners().get(sys.argv[2])
        if corner is None:
            print(f"crossed: no corner {sys.argv[2]} in {CONFIG.name}", file=sys.stderr)
            return 2
        print(corner["temp"])
        return 0
    print("usage: crossed.py temp CORNER | table FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
