# ==============================================================================
# offset_bench.py : the puf_offset bench command of signoff
# ==============================================================================
"""Runs benches/puf_offset.sp on the netlist that signoff hands over.

signoff sets SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (the
cells) and SIGNOFF_DIR (the run folder). The offset source is put into the
cell, the deck runs, and the flip offset is printed as offset_mv. A run that
fails, or a bisection whose bracket holds no flip, exits non-zero.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from ovoid_seed.study.evaluation import TEMPLATE, StudyError, echoed, offset_netlist
from ovoid_seed.study.ngspice import SimulationError, run


def main() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"puf_offset: signoff did not set {missing}", file=sys.stderr)
        return 2
    try:
        body = TEMPLATE.read_text().split("\n", 1)[1]
        text = run(f"* puf_offset\n{header}\n{offset_netlist(netlist)}\n{body}", folder / "offset")
        print(f"offset_mv = {echoed(text, 'offset_mv'):.6g}")
    except (SimulationError, StudyError, OSError) as error:
        print(f"puf_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
