# opamp_miller assembly

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402

import assembly  # noqa: E402
from assembly import Assembly, AssemblyError, Tech, TRUNK_PITCH  # noqa: E402

NAME = "opamp_miller"
PORTS = ["inp", "inn", "out", "bias_p", "bias_n", "vdd", "vss"]
GAP = 3000
STRIP = 3000
EDGE = 1500

# Trunks from the left column to the right. inn sits 1.56 um past inp, the spacing of the two
# input pins, so that both input routes are equally long. x lies between x1 and vss, away from out.
TRUNKS = ["inp", "inn", "tail", "bias_p", "vdd", "bias_n", "x1", "x", "vss", "out"]


def trunk_positions(left_edge, input_offset):
    positions = {}
    x = left_edge + EDGE
    for net in TRUNKS:
        positions[net] = x
        x += input_offset if net == "inp" else TRUNK_PITCH
    return positions, x - TRUNK_PITCH + EDGE - left_edge


def build(args):
    tech = Tech(args.tech)
    asm = Assembly(NAME, tech)
    arrays = Path(args.arrays)
    pair = asm.load(arrays / "opamp_miller_pair.gds", "opamp_miller_pair")
    load = asm.load(arrays / "opamp_miller_load.gds", "opamp_miller_load")
    sources = asm.load(arrays / "opamp_miller_sources.gds", "opamp_miller_sources")
    cc = asm.load(arrays / "opamp_miller_cc.gds", "opamp_miller_cc")
    rz = asm.load(arrays / "opamp_miller_rz.gds", "opamp_miller_rz")

    # Input pins set the spacing of the two input trunks
    inn_y = pair.pins["inn"][0][1].center().y
    inp_y = pair.pins["inp"][0][1].center().y
    input_offset = tech.snap(abs(inp_y - inn_y))
    if input_offset < TRUNK_PITCH:
        raise AssemblyError(f"opamp_miller_pair: inp and inn pins only {input_offset} nm apart, the input trunks need {TRUNK_PITCH}")

    # Place the pair and the sources left of the channel, mirrored so that their pins face it,
    # and the load and Cc right of it, with Rz beside the load
    left_width = max(pair.box.width(), sources.box.width())
    channel_left = left_width
    trunks, channel_width = trunk_positions(channel_left, input_offset)
    channel_right = channel_left + channel_width
    placed_pair = asm.place(pair, channel_left - pair.box.width(), STRIP, mirror_x=True)
    sources_y = STRIP + pair.box.height() + GAP
    placed_sources = asm.place(sources, channel_left - sources.box.width(), sources_y, mirror_x=True, mirror_y=True)
    placed_load = asm.place(load, channel_right, STRIP)
    placed_rz = asm.place(rz, placed_load.box.right + GAP, STRIP)
    placed_cc = asm.place(cc, channel_right, STRIP + load.box.height() + GAP, mirror_y=True)

    channel = assembly.Channel(asm, trunks, PORTS)
    for net in ["x1", "inn", "x", "inp"]:
        channel.pin(placed_pair, net)
    for net in ["x1", "x", "out"]:
        channel.pin(placed_load, net)
    for net in ["tail", "bias_p", "out"]:
        channel.pin(placed_sources, net)

    # Rz's out crosses the load on met3 to the out trunk, the channel's last
    out_pin = placed_rz.pin_box("out", "met2")
    out_y = out_pin.center().y
    asm.via("met2", out_pin.center().x, out_y, "out")
    asm.horizontal("met3", out_pin.center().x, trunks["out"], out_y, "out")
    channel.reach["out"].append(asm.tech.nearest(out_y))

    # Rz's mid climbs beside it and runs below Cc to Cc's mid spine
    mid_pin = placed_rz.pin_box("mid", "met2")
    mid_spine = placed_cc.pin_box("mid", "met3")
    around_x = placed_rz.box.right + GAP // 2
    gap_y = placed_load.box.top + GAP // 2
    asm.horizontal("met2", mid_pin.center().x, around_x, mid_pin.center().y, "mid", width=mid_pin.height())
    asm.vertical("met2", around_x, mid_pin.center().y, gap_y, "mid")
    asm.horizontal("met2", around_x, mid_spine.center().x, gap_y, "mid")
    asm.via("met2", mid_spine.center().x, gap_y, "mid")
    asm.vertical("met3", mid_spine.center().x, gap_y, placed_cc.box.bottom + 500, "mid")

    # Cc's met3 spines drop to met2 below its plates, one height a net
    for step, net in enumerate(["x", "vss"]):
        spine = placed_cc.pin_box(net, "met3")
        y = placed_cc.box.bottom + 500 + step * 1500
        asm.via("met2", spine.center().x, y, net)
        asm.horizontal("met2", spine.center().x, trunks[net], y, net)
        channel.tap(net, y)

    # Rings tie to their trunks at the corner away from the pins
    for placed, net in [(placed_pair, "tail"), (placed_sources, "vdd"), (placed_load, "vss")]:
        channel.ring(placed, net)
    channel.draw()

    # Label x on its trunk, a probe for the benches and no port
    asm.label("x", "met3")

    # Rz's ring ties to the load's across the gap between them
    rz_ring = min((box for layer, box in placed_rz.pin("vss", "met1") if box.height() > box.width()), key=lambda box: box.left)
    load_ring = max((box for layer, box in placed_load.pin("vss", "met1") if box.height() > box.width()), key=lambda box: box.right)
    strap_y = rz_ring.bottom + rz_ring.width() // 2
    asm.horizontal("met1", load_ring.center().x, rz_ring.center().x, strap_y, "vss", width=rz_ring.width())

    right = max(placed_cc.box.right, around_x + 1000)
    top = max(placed_cc.box.top, placed_sources.box.top)
    asm.write(args.out or args.cells, db.Box(0, 0, right, top))


if __name__ == "__main__":
    options = assembly.arguments("Assemble opamp_miller from its compiled arrays.")
    assembly.run(NAME, lambda: build(options))
