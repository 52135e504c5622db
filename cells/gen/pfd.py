from xschem import Schematic

PRECHARGE_WIDTH = 0.6
CROSS_LENGTH = 0.3
NOR_WIDTH = 5

schematic = Schematic("pfd")
for kind, net in (("ipin", "ref"), ("ipin", "fdiv"), ("ipin", "rst"), ("opin", "up"), ("opin", "upb"),
                  ("opin", "dn"), ("opin", "dnb"), ("iopin", "vdd"), ("iopin", "vss")):
    schematic.port(kind, net)

for side, clock, node_b, output, output_b in (("U", "ref", "ub", "up", "upb"), ("D", "fdiv", "db", "dn", "dnb")):
    tag = side.lower()
    schematic.section(f"{clock.upper()} EDGE STAGE")

    # precharge, NOR3 of clock, rstd and rst
    schematic.mos("p", f"M{side}1", f"{tag}a1", clock, "vdd", "vdd", PRECHARGE_WIDTH, 0.15,
                  "precharge has half a period, kept small to unload the reset net")
    schematic.mos("p", f"M{side}2", f"{tag}a2", "rstd", f"{tag}a1", "vdd", PRECHARGE_WIDTH, 0.15)
    schematic.mos("p", f"M{side}3", f"{tag}a", "rst", f"{tag}a2", "vdd", PRECHARGE_WIDTH, 0.15)
    schematic.mos("n", f"M{side}4", f"{tag}a", "rstd", "vss", "vss", 1.0, 0.15, "pulls node a low to end the pulse")
    schematic.mos("n", f"M{side}5", f"{tag}a", "rst", "vss", "vss", 0.42, 0.15, "standby only, minimum")
    schematic.mos("n", f"M{side}6", f"{tag}a", node_b, f"{tag}k", "vss", 0.42, 0.5, "weak keeper, holds node a low while the clock is high")
    schematic.mos("n", f"M{side}7", f"{tag}k", clock, "vss", "vss", 0.42, 0.5)

    # evaluate
    schematic.mos("p", f"M{side}8", node_b, f"{tag}a", "vdd", "vdd", 2.5, 0.15, "restores the pulse end")
    schematic.mos("n", f"M{side}9", node_b, clock, f"{tag}b1", "vss", 1.0, 0.15, "two-high stack sets the leading edge")
    schematic.mos("n", f"M{side}10", f"{tag}b1", f"{tag}a", "vss", "vss", 1.0, 0.15)

    schematic.section(f"{output.upper()} COMPLEMENT OUTPUTS")
    schematic.mos("n", f"M{side}11", f"{tag}t", "vdd", node_b, "vss", 0.42, 0.15, "pass gate matches one inverter delay")
    schematic.mos("p", f"M{side}12", f"{tag}t", "vss", node_b, "vdd", 1.5, 0.15)
    schematic.inverter(f"{side}13", node_b, f"{tag}i", 0.42, 1.5, "sized with the pass gate for equal up and upb edges")
    schematic.inverter(f"{side}14", f"{tag}t", f"{tag}i", 0.42, 0.42, "weak cross pair aligns the two paths", length=CROSS_LENGTH)
    schematic.inverter(f"{side}15", f"{tag}i", f"{tag}t", 0.42, 0.42, length=CROSS_LENGTH)
    schematic.inverter(f"{side}16", f"{tag}t", output, 1.0, 2.0, "drives about 10 fF of pump switch and NOR")
    schematic.inverter(f"{side}17", f"{tag}i", output_b, 1.0, 2.0)

schematic.section("RESET PATH")
for side, node_b in (("U", "ub"), ("D", "db")):
    schematic.res(f"R{side}1", node_b, node_b + "d", "vss", 0.35, 0.4, "short poly RC, trims the reset delay")
    schematic.mos("n", f"MC{side}", "vss", node_b + "d", "vss", "vss", 0.42, 0.15, "gate cap of the trim RC")
schematic.mos("p", "MR1", "r1", "ubd", "vdd", "vdd", NOR_WIDTH, 0.15, "NOR drives all four reset gates")
schematic.mos("p", "MR2", "rstd", "dbd", "r1", "vdd", NOR_WIDTH, 0.15)
schematic.mos("n", "MR3", "rstd", "ubd", "vss", "vss", NOR_WIDTH / 4, 0.15)
schematic.mos("n", "MR4", "rstd", "dbd", "vss", "vss", NOR_WIDTH / 4, 0.15)

schematic.section("WIRE LOADS")
for net in ("ub", "db", "rstd"):
    schematic.wire_cap(net, "1f", "estimated wire")
for net in ("up", "upb", "dn", "dnb"):
    schematic.wire_cap(net, "2f", "estimated wire")

schematic.write()
