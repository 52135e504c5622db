from xschem import Schematic

schematic = Schematic("bbpd")
for kind, net in (("ipin", "ref"), ("ipin", "fdiv"), ("opin", "late"), ("iopin", "vdd"), ("iopin", "vss")):
    schematic.port(kind, net)

schematic.section("INPUT BUFFERS")
schematic.inverter("1", "ref", "clkb", 1.0, 2.0, "same two stages as the data path")
schematic.inverter("2", "clkb", "clk", 3.0, 6, "drives tail and four precharge gates")
schematic.inverter("3", "fdiv", "fd0", 1.0, 2.0, "delay trimmed to put the decision at zero phase")
schematic.mos("n", "MT", "vss", "fd0", "vss", "vss", 1.7, 0.5, "gate-cap trim of the zero-phase point")
schematic.inverter("4", "fd0", "inp", 1, 2)

schematic.section("THRESHOLD")
schematic.res("R1", "vdd", "vth", "vss", 0.35, 180.0, "threshold high in the supply for input pair overdrive")
schematic.res("R2", "vth", "vss", "vss", 0.35, 420.0, "about 0.4 uA from vdd")
schematic.mim("C1", "vth", "vss", 8, 8, "holds vth against kickback")

schematic.section("STRONGARM LATCH")
schematic.mos("n", "M1", "tail", "clk", "vss", "vss", 4, 0.15, "tail")
schematic.mos("n", "M2", "x1", "inp", "tail", "vss", 4, 0.15, "input pair, wide for low offset")
schematic.mos("n", "M3", "x2", "vth", "tail", "vss", 4, 0.15)
schematic.mos("n", "M4", "outn", "outp", "x1", "vss", 1, 0.15, "cross-coupled pair")
schematic.mos("n", "M5", "outp", "outn", "x2", "vss", 1, 0.15)
schematic.mos("p", "M6", "outn", "outp", "vdd", "vdd", 1, 0.15)
schematic.mos("p", "M7", "outp", "outn", "vdd", "vdd", 1, 0.15)
schematic.mos("p", "M8", "outn", "clk", "vdd", "vdd", 0.84, 0.15, "precharge")
schematic.mos("p", "M9", "outp", "clk", "vdd", "vdd", 0.84, 0.15)
schematic.mos("p", "M10", "x1", "clk", "vdd", "vdd", 0.42, 0.15, "internal precharge stops hysteresis")
schematic.mos("p", "M11", "x2", "clk", "vdd", "vdd", 0.42, 0.15)

schematic.section("SR LATCH AND OUTPUT")
schematic.mos("p", "M12", "q", "outn", "vdd", "vdd", 0.84, 0.15, "NAND latch holds between edges")
schematic.mos("p", "M13", "q", "qb", "vdd", "vdd", 0.84, 0.15)
schematic.mos("n", "M14", "q", "outn", "n1", "vss", 0.84, 0.15)
schematic.mos("n", "M15", "n1", "qb", "vss", "vss", 0.84, 0.15)
schematic.mos("p", "M16", "qb", "outp", "vdd", "vdd", 0.84, 0.15)
schematic.mos("p", "M17", "qb", "q", "vdd", "vdd", 0.84, 0.15)
schematic.mos("n", "M18", "qb", "outp", "n2", "vss", 0.84, 0.15)
schematic.mos("n", "M19", "n2", "q", "vss", "vss", 0.84, 0.15)
schematic.inverter("20", "q", "late", 0.5, 1, "late is the complement of q")
schematic.inverter("21", "qb", "dummy", 0.5, 1, "dummy load balances q and qb")

schematic.section("WIRE LOADS")
for net in ("clk", "inp", "outn", "outp"):
    schematic.wire_cap(net, "1f", "estimated wire")
schematic.wire_cap("late", "2f", "estimated wire")

schematic.write()
