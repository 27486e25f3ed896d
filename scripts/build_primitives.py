# KLayout entry point of the primitive generators: klayout -zz -r scripts/build_primitives.py
# -rd root=PROJECT -rd library=TABLE -rd out=FOLDER -rd cells="NAME ...". Use python3 -m gumdrop_cells.primitives.
import sys
from pathlib import Path

# KLayout's own Python ignores PYTHONPATH
sys.path.insert(0, root)  # noqa: F821 (set by -rd)

from gumdrop_cells.primitives.cells import build
from gumdrop_cells.primitives.params import read_library
from gumdrop_cells.primitives.views import cdl, intent

try:
    out = Path(out)  # noqa: F821 (set by -rd)
    for parameters in read_library(library, cells.split()):  # noqa: F821
        canvas, description = build(parameters)
        canvas.write(out / f"{description.name}.gds")
        (out / f"{description.name}.cdl").write_text(cdl(description))
        (out / f"{description.name}.intent.toml").write_text(intent(description))
        print(f"built {description.name}")
except Exception as error:
    print(f"error: {error}", file=sys.stderr)
    raise SystemExit(1)
