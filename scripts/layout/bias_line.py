# bias_line assembly
#
# RN and MNP share one interdigitated nfet array; RP sits above it in its own n-well ring. Their
# pins face a channel of met3 trunks on the left, and the ports leave at the bottom edge.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import assembly  # noqa: E402

NAME = "bias_line"
PORTS = ["bias_n", "bias_p", "vdd", "vss"]
TRUNKS = ["bias_n", "bias_p", "vss", "vdd"]


def build(args):
    asm = assembly.Assembly(NAME, assembly.Tech(args.tech))
    arrays = Path(args.arrays)
    parts = [asm.load(arrays / f"{name}.gds", name) for name in ["bias_line_n", "bias_line_p"]]
    box = assembly.column(asm, parts, TRUNKS, PORTS)
    asm.write(args.out or args.cells, box)


if __name__ == "__main__":
    options = assembly.arguments("Assemble bias_line from its compiled arrays.")
    assembly.run(NAME, lambda: build(options))
