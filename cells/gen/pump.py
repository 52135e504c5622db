from xschem import Schematic

# 1.25 UA UNITS
P_UNIT = (4, 2)
N_UNIT = (1, 2)
SEGMENTS = (("f", 4, "fixed 4 units, code + 4"), ("0", 1, "gain0, 1 unit"), ("1", 2, "gain1, 2 units"), ("2", 4, "gain2, 4 units"))

schematic = Schematic("pump", columns=6)
for net in ("up", "upb", "dn", "dnb", "gear", "gain0", "gain1", "gain2", "force_up", "force_dn", "en"):
    schematic.port("ipin", net)
for net in ("ibias", "iprop", "vdd", "vss"):
    schematic.port("iopin", net)


def inverter(name, input_net, output):
    schematic.mos("p", name + "P", output, input_net, "vdd", "vdd", 0.84, 0.15, "minimum inverter")
    schematic.mos("n", name + "N", output, input_net, "vss", "vss", 0.42, 0.15, "minimum inverter")


def nand(name, a, b, output):
    middle = name.lower() + "m"
    schematic.mos("p", name + "PA", output, a, "vdd", "vdd", 0.84, 0.15, "static NAND, minimum")
    schematic.mos("p", name + "PB", output, b, "vdd", "vdd", 0.84, 0.15, "static NAND, minimum")
    schematic.mos("n", name + "NA", output, a, middle, "vss", 0.84, 0.15, "series pair at 2x")
    schematic.mos("n", name + "NB", middle, b, "vss", "vss", 0.84, 0.15, "series pair at 2x")


schematic.section("CONTROL LOGIC")
inverter("XIEN", "en", "enb")
inverter("XIFU", "force_up", "fupb")
inverter("XIFD", "force_dn", "fdnb")
chain = ["vdd", "nr1", "nr2", "nr3", "act"]
for index, net in enumerate(("enb", "gear", "force_up", "force_dn")):
    schematic.mos("p", f"XNRP{index}", chain[index + 1], net, chain[index], "vdd", 0.84, 0.15, "static NOR4 stack, speed not needed")
    schematic.mos("n", f"XNRN{index}", "act", net, "vss", "vss", 0.42, 0.15, "static NOR4, minimum")
inverter("XIACT", "act", "actb")
for bit in range(3):
    nand(f"XNB{bit}", "en", f"gain{bit}", f"bnb{bit}")
    inverter(f"XIB{bit}", f"bnb{bit}", f"bn{bit}")
    nand(f"XNS{bit}", "act", f"gain{bit}", f"snb{bit}")
    inverter(f"XIS{bit}", f"snb{bit}", f"sn{bit}")

schematic.section("BIAS MIRRORS")
schematic.mos("p", "MPD", "ibias", "ibias", "vdd", "vdd", *P_UNIT, "diode for the 5 uA from bias, 4 units", mult=4)
schematic.mos("p", "MPN", "npn", "ibias", "vdd", "vdd", *P_UNIT, "4 units feed the NMOS diode", mult=4)
schematic.mos("p", "MSN", "nbias", "enb", "npn", "vdd", 2, 0.15, "en switch, low drop")
schematic.mos("n", "MND", "nbias", "nbias", "vss", "vss", *N_UNIT, "NMOS diode, 4 units", mult=4)
schematic.mos("n", "MNPD", "nbias", "enb", "vss", "vss", 0.42, 0.15, "holds nbias low in standby")

for pump, tag, enable_p, enable_n, bits_p, bits_n in (("BASE", "b", "enb", "en", "bnb", "bn"),
                                                       ("SWITCHED", "s", "actb", "act", "snb", "sn")):
    schematic.section(f"{pump} PUMP SOURCES")
    for segment, units, reason in SEGMENTS:
        gate_p = enable_p if segment == "f" else f"{bits_p}{segment}"
        gate_n = enable_n if segment == "f" else f"{bits_n}{segment}"
        schematic.mos("p", f"MU{tag}{segment}", f"u{tag}{segment}", "ibias", "vdd", "vdd", *P_UNIT,
                      f"up {reason}, L=2 for output resistance", mult=units)
        schematic.mos("p", f"ME{tag}{segment}", f"su{tag}", gate_p, f"u{tag}{segment}", "vdd", 2, 0.15, "static enable, low drop")
        schematic.mos("n", f"MD{tag}{segment}", f"d{tag}{segment}", "nbias", "vss", "vss", *N_UNIT,
                      f"dn {reason}, L=2 for output resistance", mult=units)
        schematic.mos("n", f"MF{tag}{segment}", f"d{tag}{segment}", gate_n, f"sd{tag}", "vss", 1, 0.15, "static enable, low drop")

schematic.section("STEERING SWITCHES")
schematic.mos("plvt", "MSB1", "xb1", "upb", "sub", "vdd", 1, 0.35, "LVT and min L pass 200 ps pulses")
schematic.mos("plvt", "MSB1S", "iprop", "force_dn", "xb1", "vdd", 2, 0.35, "static, blocks up while forced down, matches MSB2F drop")
schematic.mos("plvt", "MSB1F", "iprop", "fupb", "sub", "vdd", 1, 0.35, "forced up path, static")
schematic.mos("plvt", "MSB2", "xb", "up", "sub", "vdd", 1, 0.35, "dump path, mirrors MSB1")
schematic.mos("plvt", "MSB2F", "dump", "force_up", "xb", "vdd", 2, 0.35, "static, opens the dump path while forced up")
schematic.mos("nlvt", "MSB3", "yb1", "dn", "sdb", "vss", 0.85, 0.15, "LVT, W trimmed for equal up and dn charge per pulse")
schematic.mos("nlvt", "MSB3S", "iprop", "fupb", "yb1", "vss", 1, 0.15, "static, blocks dn while forced up, matches MSB4F drop")
schematic.mos("nlvt", "MSB3F", "iprop", "force_dn", "sdb", "vss", 0.5, 0.15, "forced down path, static")
schematic.mos("nlvt", "MSB4", "yb", "dnb", "sdb", "vss", 0.85, 0.15, "dump path, mirrors MSB3")
schematic.mos("nlvt", "MSB4F", "dump", "fdnb", "yb", "vss", 1, 0.15, "static, opens the dump path while forced down")
schematic.mos("plvt", "MSS1", "iprop", "upb", "sus", "vdd", 1, 0.35, "LVT and min L pass 200 ps pulses")
schematic.mos("plvt", "MSS2", "dump", "up", "sus", "vdd", 1, 0.35, "dump path, mirrors MSS1")
schematic.mos("nlvt", "MSS3", "iprop", "dn", "sds", "vss", 0.85, 0.15, "LVT, W trimmed for equal up and dn charge per pulse")
schematic.mos("nlvt", "MSS4", "dump", "dnb", "sds", "vss", 0.85, 0.15, "dump path, mirrors MSS3")

schematic.section("DUMP BUFFER")
schematic.mos("nlvt", "MB1", "ob1", "iprop", "btail", "vss", 5, 1, "LVT for low vprop, small gate load on iprop")
schematic.mos("nlvt", "MB2", "dump", "dump", "btail", "vss", 5, 1, "matched to MB1, unity-gain feedback")
schematic.mos("plvt", "MBL1", "ob1", "ob1", "vdd", "vdd", 4, 2, "LVT load keeps MB1 saturated, L=2 cuts systematic offset")
schematic.mos("plvt", "MBL2", "dump", "ob1", "vdd", "vdd", 4, 2, "matched to MBL1")
schematic.mos("n", "MBT", "btail", "nbias", "vss", "vss", *N_UNIT, "16 units, 20 uA covers a forced 13.75 uA", mult=16)
schematic.mim("CD", "dump", "vss", 22, 22, "holds dump during pulses, about 1 pF")

schematic.section("WIRE LOADS")
schematic.wire_cap("iprop", "10f", "route to the osc resistor")
schematic.wire_cap("dump", "5f", "dump node")
schematic.wire_cap("ibias", "20f", "route from bias")
schematic.wire_cap("nbias", "5f", "NMOS mirror gate line")

schematic.write()
