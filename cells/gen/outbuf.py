from xschem import Schematic

# INPUT INVERTER, COPIED BY THE TRIP POINT REPLICA
INPUT_N = 0.84
INPUT_P = 1.68
FOOTER = 1.0

schematic = Schematic("outbuf")
for kind, net in (("ipin", "inp"), ("ipin", "inn"), ("ipin", "en"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")):
    schematic.port(kind, net)

schematic.section("ENABLE")
schematic.gate("ENB", "en", "enb", 0.42, 0.84, "min size, static")

schematic.section("TRIP POINT REPLICA")
schematic.mos("p", "MRP", "vtrip", "vtrip", "vdd", "vdd", INPUT_P, 0.15, "copy of the input inverter")
schematic.mos("n", "MRN", "vtrip", "vtrip", "rt", "vss", INPUT_N, 0.15, "copy of the input inverter")
schematic.mos("n", "MRF", "rt", "en", "vss", "vss", FOOTER, 0.15, "footer, same as the input stages")
schematic.mos("n", "MRD", "vtrip", "enb", "vss", "vss", 0.42, 0.15, "min size, parks vtrip low")

schematic.section("AC COUPLED INPUTS")
for side, net in (("A", "inp"), ("B", "inn")):
    gate = f"g{side.lower()}"
    first = f"{side.lower()}1"
    foot = f"f{side.lower()}"
    schematic.mim(f"CC{side}", gate, net, 5.0, 5.0, "50 fF, 10x the gate load")
    schematic.res(f"RB{side}", "vtrip", gate, "vss", 0.35, 20.0, "about 100 kohm, corner near 30 MHz")
    schematic.mos("p", f"M1{side}P", first, gate, "vdd", "vdd", INPUT_P, 0.15, "small, crowbar current at trip")
    schematic.mos("n", f"M1{side}N", first, gate, foot, "vss", INPUT_N, 0.15, "small, crowbar current at trip")
    schematic.mos("n", f"M1{side}F", foot, "en", "vss", "vss", FOOTER, 0.15, "footer cuts the trip current when off")
    schematic.newline()

schematic.section("SECOND STAGE AND CROSS COUPLING")
schematic.gate("A2", "a1", "a2", 0.84, 2.5, "taper x2")
schematic.gate("B2", "b1", "b2", 0.84, 2.5, "taper x2")
schematic.gate("XAB", "a2", "b2", 0.42, 0.84, "weak, pulls the crossings together")
schematic.gate("XBA", "b2", "a2", 0.42, 0.84, "weak, pulls the crossings together")

schematic.section("PARK AND DRIVE")
schematic.gate("A3", ("s", "a2", "en"), "a3", 1.5, 2.0, "taper x2, en parks out low")
schematic.gate("B3", ("s", "b2", "en"), "b3", 1.5, 2.0, "dummy, balances the a2 and b2 loads")
schematic.gate("A4", "a3", "out", 3.0, 7.0, "drives div clk and 50 fF at 1.6 GHz")
schematic.wire_cap("out", "10f", "est. 100 um of clock wire")
schematic.wire_cap("a2", "1f", "est. local wire")
schematic.wire_cap("b2", "1f", "est. local wire")

schematic.write()
