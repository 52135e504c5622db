from xschem import Schematic

schematic = Schematic("bias", columns=6)
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ibias_osc"), ("iopin", "ibias_pump"),
                  ("iopin", "ibias_lsi"), ("opin", "vcm")):
    schematic.port(kind, net)

schematic.section("BETA MULTIPLIER CORE")
schematic.mos("p", "MP1", "nb", "pb", "vdd", "vdd", 2, 1, "4 units of 1.25 uA, small gate area for fast start-up", mult=4)
schematic.mos("p", "MP2", "pb", "pb", "vdd", "vdd", 2, 1, "matched to MP1", mult=4)
schematic.mos("n", "MN1", "nb", "nb", "vss", "vss", 1, 4, "5 units of 1 uA, L=4 for mirror accuracy", mult=5)
schematic.mos("n", "MN2", "pb", "nb", "ns", "vss", 1, 4, "K = 4 against MN1", mult=20)
schematic.res("RS", "ns", "vss", "vss", 1, 51, "sets 5 uA core current", model="res_high_po")

schematic.section("START-UP")
schematic.mos("p", "MS1", "st", "vss", "vdd", "vdd", 0.42, 20, "weak pull-up, longest binned L, always on")
schematic.mos("n", "MS2", "st", "nb", "vss", "vss", 4, 0.5, "30x unit density, overpowers MS1 at a fraction of the core current")
schematic.mos("n", "MS3", "pb", "st", "nb", "vss", 1, 1, "injects current while st is high")

schematic.section("OUTPUT MIRRORS")
schematic.mos("n", "MO1", "ibias_osc", "nb", "vss", "vss", 1, 4, "20 units for 20 uA", mult=20)
schematic.mos("n", "MO2", "ibias_pump", "nb", "vss", "vss", 1, 4, "5 units for 5 uA", mult=5)
schematic.mos("n", "MO3", "ibias_lsi", "nb", "vss", "vss", 1, 4, "2 units for 2 uA", mult=2)

schematic.section("VCM REFERENCE AND BUFFER")
schematic.res("RD1", "vdd", "vref", "vss", 1, 200, "about 400 kohm each half, 2.2 uA")
schematic.res("RD2", "vref", "vss", "vss", 1, 200, "matched to RD1")
schematic.mim("CF", "vref", "vss", 15, 15, "filters the divider, about 0.45 pF")
schematic.mos("n", "MA1", "o1", "vref", "tail", "vss", 8, 4, "input pair, 2 uA per side, 64 um2 because its flicker reaches the VCR", mult=2)
schematic.mos("n", "MA2", "d2", "vcm", "tail", "vss", 8, 4, "matched to MA1", mult=2)
schematic.mos("p", "ML1", "o1", "d2", "vdd", "vdd", 2, 4, "mirror load, W/L of 2 as before in four long units", mult=4)
schematic.mos("p", "ML2", "d2", "d2", "vdd", "vdd", 2, 4, "matched to ML1", mult=4)
schematic.mos("n", "MT", "tail", "nb", "vss", "vss", 1, 4, "4 units of tail current", mult=4)
schematic.mos("p", "MPO", "vcm", "o1", "vdd", "vdd", 4, 1, "20x ML1 W/L for low systematic offset", mult=10)
schematic.mos("n", "MNO", "vcm", "nb", "vss", "vss", 15, 1, "about 45 uA class-A sink, short L keeps nb load small")
schematic.res("RZ", "o1", "cz", "vss", 1, 15, "nulling resistor, about 5 kohm", model="res_high_po")
schematic.mim("CC", "cz", "vcm", 20, 20, "Miller capacitor, about 0.8 pF")
schematic.mim("CL", "vcm", "vss", 30, 30, "vcm decoupling, about 1.8 pF")

schematic.section("WIRE LOADS")
schematic.wire_cap("vcm", "20f", "vcm route to osc and pump")
schematic.wire_cap("nb", "5f", "mirror gate line")

schematic.write()
