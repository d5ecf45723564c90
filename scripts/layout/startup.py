# startup assembly
#
# The kick devices, the sense pair and the pull-up chain are stacked from the bottom up, their
# pins facing a channel of met3 trunks on the left. The pull-up chain's inner nodes stay inside
# its array. The ports leave at the bottom edge.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import assembly  # noqa: E402

NAME = "startup"
PORTS = ["gate", "sense", "vdd", "vss"]
TRUNKS = ["gate", "sense", "kick", "vss", "vdd"]
CHAIN = [f"ku{index}" for index in range(1, 8)]


def build(args):
    asm = assembly.Assembly(NAME, assembly.Tech(args.tech))
    arrays = Path(args.arrays)
    parts = [asm.load(arrays / f"{name}.gds", name) for name in ["startup_kick", "startup_sense", "startup_pull_up"]]
    box = assembly.column(asm, parts, TRUNKS, PORTS, internal=CHAIN)
    asm.write(args.out or args.cells, box)


if __name__ == "__main__":
    options = assembly.arguments("Assemble startup from its compiled arrays.")
    assembly.run(NAME, lambda: build(options))
