from xschem import Schematic, dual

# TSPC STAGE WIDTHS: first n, first p, second, third n, third p
PRESCALER = (0.84, 1.26, 1.0, 0.84, 1.26)
COUNTER = (0.42, 0.63, 0.42, 0.42, 0.84)

schematic = Schematic("div")
for net in ("clk", "n0", "n1", "n2", "n3", "n4", "en", "restart"):
    schematic.port("ipin", net)
schematic.port("opin", "fdiv")
schematic.port("iopin", "vdd")
schematic.port("iopin", "vss")

schematic.text(-500, -240, "N = 4P + S with P = n4..n2 and S = n1..n0. n3 is implied by the 12 to 23 range and unused", 0.3)


def flop(name, clock, expression, output, widths, hold, note):
    """Positive-edge TSPC flop, output = NOT(expression) sampled on the rising clock edge."""
    first_n, first_p, second, third_n, third_p = widths
    x_net, y_net = f"{name}_x", f"{name}_y"
    pull_up = schematic.node(f"{name}_p")
    schematic.network("n", expression, x_net, "vss", f"M{name}A", first_n, "vss", note)
    schematic.network("p", dual(expression), "vdd", pull_up, f"M{name}B", first_p, "vdd", note)
    schematic.mos("p", f"M{name}C", x_net, clock, pull_up, "vdd", first_p, 0.15, note)
    second_foot = schematic.node(f"{name}_n")
    schematic.mos("p", f"M{name}D", y_net, clock, "vdd", "vdd", second, 0.15, note)
    schematic.mos("n", f"M{name}E", y_net, x_net, second_foot, "vss", second, 0.15, note)
    schematic.mos("n", f"M{name}F", second_foot, clock, "vss", "vss", second, 0.15, note)
    third_foot = schematic.node(f"{name}_m")
    schematic.mos("p", f"M{name}G", output, y_net, "vdd", "vdd", third_p, 0.15, note)
    schematic.mos("n", f"M{name}H", output, y_net, third_foot, "vss", third_n, 0.15, note)
    schematic.mos("n", f"M{name}I", third_foot, clock, "vss", "vss", third_n, 0.15, note)

    level, signal = hold
    if level == "low":
        schematic.mos("n", f"M{name}R", output, signal, "vss", "vss", 0.42, 0.15, "min size, only holds a stopped node")
    else:
        schematic.mos("p", f"M{name}R", output, signal, "vdd", "vdd", 0.42, 0.15, "min size, only holds a stopped node")
    schematic.newline()


schematic.section("CONTROL")
note = "min size, static control"
schematic.gate("ENB", "en", "enb", 0.42, 0.84, note)
schematic.gate("RSTB", ("p", "restart", "enb"), "rstb", 0.42, 0.84, note)
schematic.gate("RST", "rstb", "rst", 0.42, 0.84, note)
schematic.gate("RSB", "restart", "rsb", 0.42, 0.84, note)
schematic.gate("N4B", "n4", "n4b", 0.42, 0.84, note)
schematic.gate("N2B", "n2", "n2b", 0.42, 0.84, note)

schematic.section("INPUT CLOCK GATE")
schematic.gate("CKI", "clk", "clkb", 1.0, 1.0, "small for light load on outbuf")
schematic.gate("CKG", ("s", "clkb", "en"), "ckb", 1.0, 1.0, "counts falling clk edges, so en rising is an edge")
schematic.gate("CK", "ckb", "ck", 2.0, 4.0, "drives 12 clock gates at 1.6 GHz")
schematic.wire_cap("ck", "4f", "est. 40 um of clock wire")

schematic.section("4/5 PRESCALER")
note = "full-rate TSPC, sized for 1.6 GHz at ss"
flop("F1", "ck", ("p", "q2", ("s", "q3", "mc")), "q1", PRESCALER, ("high", "en"), note)
flop("F2", "ck", ("s", "q1", "rsb"), "q2b", PRESCALER, ("low", "enb"), note)
flop("F3", "ck", "q2b", "q3", PRESCALER, ("low", "enb"), note)
schematic.gate("FP", "q2b", "q2", 0.84, 1.68, "drives F1")
schematic.gate("QG", ("p", "q2b", "rst"), "q2g", 0.84, 3.36, "counter clock, held low in restart")
schematic.wire_cap("q2g", "3f", "est. 30 um of wire to the counter")

schematic.section("JOHNSON COUNTER AND OUTPUT FLOP")
note = "quarter-rate TSPC, small for power"
flop("FA", "q2g", ("p", "qc", "term"), "qa", COUNTER, ("low", "rst"), note)
flop("FB", "q2g", ("s", "qa", "termb"), "qbb", COUNTER, ("high", "rstb"), note)
flop("FC", "q2g", ("p", "qbb", "term"), "qc", COUNTER, ("high", "rstb"), note)
flop("FD", "q2g", "termb", "fdq", COUNTER, ("low", "rst"), note)

schematic.section("COUNT DECODE")
note = "min size, one counter cycle of slack"
schematic.gate("QAB", "qa", "qab", 0.42, 0.84, note)
schematic.gate("QB", "qbb", "qb", 0.42, 0.84, note)
schematic.gate("QCB", "qc", "qcb", 0.42, 0.84, note)
schematic.newline()
schematic.gate("TRM", ("p", ("s", "n4b", "qb", "qcb"), ("s", "n4", ("p", ("s", "n2b", "qa", "qc"), ("s", "n2", "qab", "qb")))),
               "termb", 0.42, 0.84, note)
schematic.gate("TRMI", "termb", "term", 0.42, 0.84, note)
schematic.newline()
schematic.gate("MCG", ("s", "qcb", ("p", ("s", "n1", "n0"), ("s", "n1", "qbb"), ("s", ("p", "n1", "n0"), "qab"))),
               "mcb", 0.42, 0.84, note)
schematic.gate("MCI", "mcb", "mc", 0.42, 0.84, note)

schematic.section("FAST OUTPUT EDGE")
schematic.gate("ARM", ("s", "q1", "q2b", "term"), "armb", 1.26, 0.84, "last prescaler state of the terminal count")
schematic.gate("FK", ("p", "clk", "enb"), "fk", 0.84, 3.36, "FE clock, two stages ahead of ck")
flop("FE", "fk", "armb", "fe", PRESCALER, ("low", "rst"), "full-rate TSPC, high for one clk period")

schematic.section("OUTPUT BUFFER")
schematic.gate("OB1", ("p", "fe", "fdq"), "fdivb", 1.68, 3.36, "fe sets the edge, fdq holds it for the cycle")
schematic.gate("OB2", "fdivb", "fdiv", 1.68, 5.04, "drives pfd, bbpd and logic input")
schematic.wire_cap("fdiv", "10f", "est. 100 um of wire to pfd and bbpd")

schematic.write()
