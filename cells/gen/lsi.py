from xschem import Schematic

schematic = Schematic("lsi")
for kind, net in (("ipin", "up"), ("ipin", "dn"), ("ipin", "ref"), ("ipin", "preset_acq"), ("iopin", "ibias"),
                  ("opin", "gear"), ("iopin", "vdd"), ("iopin", "vss")):
    schematic.port(kind, net)


def nor(name, a, b, output, width_n, width_p, note=""):
    middle = f"{name.lower()}x"
    schematic.mos("p", f"MP{name}a", middle, a, "vdd", "vdd", width_p, 0.15, note)
    schematic.mos("p", f"MP{name}b", output, b, middle, "vdd", width_p, 0.15)
    schematic.mos("n", f"MN{name}a", output, a, "vss", "vss", width_n, 0.15)
    schematic.mos("n", f"MN{name}b", output, b, "vss", "vss", width_n, 0.15)


schematic.section("PULSE DETECT")
nor("1", "up", "dn", "idle", 0.42, 0.84, "small, one extra load on the PFD outputs")
schematic.inverter("2", "idle", "pulse", 0.42, 0.84, "steering complement")

schematic.section("BIAS AND STEERED CURRENT")
schematic.mos("p", "MB1", "ibias", "ibias", "vdd", "vdd", 2, 2, "2 uA diode, long for mirror accuracy")
schematic.mos("p", "MB2", "src", "ibias", "vdd", "vdd", 2, 2, "x6 mirror, 12 uA sets the duty scale with R", mult=6)
schematic.mos("p", "MS1", "va", "idle", "src", "vdd", 1, 0.15, "into the capacitor while a pulse is on")
schematic.mos("p", "MS2", "vss", "pulse", "src", "vdd", 1, 0.15, "dumped between pulses so the source never collapses")

schematic.section("FILTER")
schematic.res("R1", "va", "vss", "vss", 0.35, 260, "about 1.9 Mohm, va = duty x 19 V, RC about 0.39 us")
schematic.mim("C1", "va", "vss", 9.8, 9.8, "about 200 fF")
schematic.inverter("3", "preset_acq", "presetb", 0.42, 0.84)
schematic.mos("p", "MS3", "va", "presetb", "vdd", "vdd", 1, 0.15, "preset pulls va to the acquisition end")

schematic.section("SCHMITT TRIGGER")
schematic.mos("n", "MT1", "sch", "va", "ts", "vss", 0.5, 0.5, "rising trip 1.14 to 1.28 V over corners")
schematic.mos("n", "MT2", "ts", "va", "vss", "vss", 0.5, 0.5, "stacked with MT1, same size")
schematic.mos("n", "MT3", "vdd", "sch", "ts", "vss", 0.42, 0.3, "feedback sets the rising trip")
schematic.mos("p", "MT4", "tp", "va", "vdd", "vdd", 1, 0.5, "falling trip 0.49 to 0.53 V")
schematic.mos("p", "MT5", "sch", "va", "tp", "vdd", 1, 0.5, "stacked with MT4, same size")
schematic.mos("p", "MT6", "vss", "sch", "tp", "vdd", 0.42, 0.3, "feedback sets the falling trip")
schematic.inverter("10", "sch", "schb", 0.42, 0.84, "isolates the slow trigger from flip-flop kickback")
schematic.inverter("11", "schb", "trk", 0.42, 0.84, "restores the trigger polarity")

schematic.section("FLIP-FLOP ON FALLING REF")
schematic.inverter("4", "ref", "ckb", 0.42, 0.84)
schematic.inverter("5", "ckb", "ck", 0.42, 0.84)
schematic.mos("n", "MF1", "m", "ck", "trk", "vss", 0.42, 0.15, "master open while ref is high")
schematic.mos("p", "MF2", "m", "ckb", "trk", "vdd", 0.42, 0.15)
nor("6", "m", "preset_acq", "mb", 0.42, 0.84, "preset clears both latches")
schematic.mos("p", "MF3", "mf1", "mb", "vdd", "vdd", 0.42, 0.15, "master keeper while ref is low")
schematic.mos("p", "MF4", "m", "ck", "mf1", "vdd", 0.42, 0.15)
schematic.mos("n", "MF5", "m", "ckb", "mf2", "vss", 0.42, 0.15)
schematic.mos("n", "MF6", "mf2", "mb", "vss", "vss", 0.42, 0.15)
schematic.mos("n", "MF7", "s", "ckb", "mb", "vss", 0.42, 0.15, "slave open while ref is low, gear moves on the falling edge")
schematic.mos("p", "MF8", "s", "ck", "mb", "vdd", 0.42, 0.15)
nor("7", "s", "preset_acq", "sb", 0.42, 0.84)
schematic.mos("p", "MF9", "sf1", "sb", "vdd", "vdd", 0.42, 0.15, "slave keeper while ref is high")
schematic.mos("p", "MF10", "s", "ckb", "sf1", "vdd", 0.42, 0.15)
schematic.mos("n", "MF11", "s", "ck", "sf2", "vss", 0.42, 0.15)
schematic.mos("n", "MF12", "sf2", "sb", "vss", "vss", 0.42, 0.15)
schematic.inverter("8", "sb", "gearb", 0.42, 0.84)
schematic.inverter("9", "gearb", "gear", 0.84, 1.68, "drives pump switches and the logic input")

schematic.section("WIRE LOADS")
schematic.wire_cap("va", "2f", "estimated wire")
schematic.wire_cap("gear", "5f", "estimated wire to pump and logic")

schematic.write()
