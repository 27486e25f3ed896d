# KLayout entry point of the primitive generators: klayout -zz -r scripts/build_primitives.py
# -rd root=PROJECT -rd library=TABLE -rd out=FOLDER -rd cells="NAME ...". Use python3 -m gumdrop_cells.primitives.
import sys
from pathlib import Path

# KLayout's own Python ignores PYTHONPATH
sys.path.insert(0, root)  # noqa: F821 (set by -rd)

from gumdrop_cells.primitives.abutted import build_abutted
from gumdrop_cells.primitives.generators import build
from gumdrop_cells.primitives.params import read_library
from gumdrop_cells.primitives.views import cdl, cdl_assembly, intent

try:
    out = Path(out)  # noqa: F821 (set by -rd)
    for parameters in read_library(library, cells.split()):  # noqa: F821
        name = parameters["name"]
        if parameters["generator"] == "abutted":
            canvas, assembly = build_abutted(parameters)
            (out / f"{name}.cdl").write_text(cdl_assembly(assembly))
        else:
            canvas, description = build(parameters)
            (out / f"{name}.cdl").write_text(cdl(description))
            (out / f"{name}.intent.toml").write_text(intent(description))
        canvas.write(out / f"{name}.gds")
        print(f"built {name}")
except Exception as error:
    print(f"error: {error}", file=sys.stderr)
    raise SystemExit(1)
