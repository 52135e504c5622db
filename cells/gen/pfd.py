from xschem import Schematic

PRECHARGE_WIDTH = 0.6
EVALUATE_WIDTH = 3.0
RESTORE_WIDTH = 3.0
CROSS_LENGTH = 0.3
RESET_STACK_WIDTH = 1.5

schematic = Schematic("pfd")
for kind, net in (("ipin", "ref"), ("ipin", "fdiv"), ("ipin", "rst"), ("opin", "up"), ("opin", "upb"),
                  ("opin", "dn"), ("opin", "dnb"), ("iopin", "vdd"), ("iopin", "vss")):
    schematic.port(kind, net)

for side, clock, output, output_b in (("U", "ref", "up", "upb"), ("D", "fdiv", "dn", "dnb")):
    tag = side.lower()
    schematic.section(f"{clock.upper()} EDGE STAGE")

    # precharge, NOR3 of clock, rstd and rst
    schematic.mos("p", f"M{side}1", f"{tag}a1", clock, "vdd", "vdd", PRECHARGE_WIDTH, 0.15,
                  "precharge has half a period, kept small to unload the reset net")
    schematic.mos("p", f"M{side}2", f"{tag}a2", "rstd", f"{tag}a1", "vdd", PRECHARGE_WIDTH, 0.15)
    schematic.mos("p", f"M{side}3", f"{tag}a", "rst", f"{tag}a2", "vdd", PRECHARGE_WIDTH, 0.15)
    schematic.mos("n", f"M{side}4", f"{tag}a", "rstd", "vss", "vss", 3.0, 0.15,
                  "wide, so PMOS edges set most of the reset delay and ss and ff spread less")
    schematic.mos("n", f"M{side}5", f"{tag}a", "rst", "vss", "vss", 0.42, 0.15, "standby only, minimum")
    schematic.mos("n", f"M{side}6", f"{tag}a", f"{tag}b", f"{tag}k", "vss", 0.42, 0.5, "weak keeper, holds node a low while the clock is high")
    schematic.mos("n", f"M{side}7", f"{tag}k", clock, "vss", "vss", 0.42, 0.5)

    # evaluate
    schematic.mos("p", f"M{side}8", f"{tag}b", f"{tag}a", "vdd", "vdd", RESTORE_WIDTH, 0.15, "restores node b at the pulse end")
    schematic.mos("n", f"M{side}9", f"{tag}b", clock, f"{tag}b1", "vss", EVALUATE_WIDTH, 0.15,
                  "node b settles well inside the lagging pulse, so the pulse end does not depend on the offset")
    schematic.mos("n", f"M{side}10", f"{tag}b1", f"{tag}a", "vss", "vss", EVALUATE_WIDTH, 0.15)
    schematic.inverter(f"{side}11", f"{tag}b", f"{tag}reset", 0.6, 0.9,
                       "own copy for the reset gate, whose load changes with the other input")
    schematic.inverter(f"{side}12", f"{tag}b", f"{tag}on", 3.0, 4.0, "drives the output stage, NMOS wide for a fast pulse end")

    schematic.section(f"{output.upper()} COMPLEMENT OUTPUTS")
    schematic.mos("n", f"M{side}13", f"{tag}t", "vdd", f"{tag}on", "vss", 1.0, 0.15, "pass gate matches one inverter delay")
    schematic.mos("p", f"M{side}14", f"{tag}t", "vss", f"{tag}on", "vdd", 2.5, 0.15)
    schematic.inverter(f"{side}15", f"{tag}on", f"{tag}i", 1.3, 4.0, "sized with the pass gate for equal up and upb edges")
    schematic.inverter(f"{side}16", f"{tag}t", f"{tag}i", 0.42, 0.42, "weak cross pair aligns the two paths", length=CROSS_LENGTH)
    schematic.inverter(f"{side}17", f"{tag}i", f"{tag}t", 0.42, 0.42, length=CROSS_LENGTH)
    schematic.inverter(f"{side}18", f"{tag}i", output, 1.0, 2.0, "drives about 10 fF of pump switch and LSI")
    schematic.inverter(f"{side}19", f"{tag}t", output_b, 1.0, 2.0)

# Each input drives one series device at the top of a stack and one at the bottom, so the reset
# delay is the same whichever edge comes last.
schematic.section("RESET PATH")
schematic.mos("p", "MR1", "rstb", "ureset", "vdd", "vdd", 1.0, 0.15, "NAND of the two pulses, stacks in both orders")
schematic.mos("p", "MR2", "rstb", "dreset", "vdd", "vdd", 1.0, 0.15)
schematic.mos("n", "MR3", "rstb", "ureset", "r1", "vss", RESET_STACK_WIDTH, 0.15)
schematic.mos("n", "MR4", "r1", "dreset", "vss", "vss", RESET_STACK_WIDTH, 0.15)
schematic.mos("n", "MR5", "rstb", "dreset", "r2", "vss", RESET_STACK_WIDTH, 0.15)
schematic.mos("n", "MR6", "r2", "ureset", "vss", "vss", RESET_STACK_WIDTH, 0.15)
schematic.res("RR1", "rstb", "rstbd", "vss", 0.35, 0.4, "short poly R into the gate of R7 trims the reset delay")
schematic.inverter("R7", "rstbd", "rstd", 1.0, 2.0, "drives the four reset gates")

schematic.section("WIRE LOADS")
for net in ("ub", "db", "uon", "don", "rstd"):
    schematic.wire_cap(net, "1f", "estimated wire")
for net in ("up", "upb", "dn", "dnb"):
    schematic.wire_cap(net, "2f", "estimated wire")

schematic.write()
