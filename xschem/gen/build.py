"""Write each leaf schematic from its device table."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import sheet  # noqa: E402

TITLES = {
    "furlo_ldo": "Furlo LDO",
    "furlo_bias": "Furlo switchable bias mirror",
    "furlo_core": "Furlo Colpitts core, bank, varactors and detector",
    "furlo_buf": "Furlo open-collector output pair",
}


def main():
    folder = Path(__file__).parent
    for cell in sys.argv[1:] or TITLES:
        table = importlib.import_module(cell)
        sheet.write(folder.parent / f"{cell}.sch", TITLES[cell], f"xschem/gen/{cell}.py", table.PORTS, table.GROUPS)
        print(f"wrote xschem/{cell}.sch")


if __name__ == "__main__":
    main()
