import itertools

from xschem import Schematic

# RING SIZES
INPUT_WIDTH = 4
INPUT_LENGTH = 0.3
LATCH_N_WIDTH = 1.6
LATCH_P_WIDTH = 0.56
LOAD_WIDTH = 8
LOAD_LENGTH = 0.3
ENABLE_WIDTH = 6

# VCR SIZES
TAP_LENGTH = 4
VCR_WIDTH = 8
VCR_LENGTH = 1
BAND_UNITS = 15  # band bit 0, in units of W=1 L=4

schematic = Schematic("osc")
for net in ["vprop", "vcm", "ibias"] + [f"band{bit}" for bit in range(6)] + [f"fine{bit}" for bit in range(10)] + ["en"]:
    schematic.port("iopin" if net in ("vprop", "vcm", "ibias") else "ipin", net)
for net in ("outp", "outn"):
    schematic.port("opin", net)
for net in ("vdd", "vss"):
    schematic.port("iopin", net)

number = itertools.count(1)


def fet(kind, drain, gate, source, bulk, width, length, mult, note):
    schematic.mos(kind, f"M{next(number)}", drain, gate, source, bulk, width, length, note, mult)


def dac_bit(reference, mult, bit, tag):
    fet("n", f"x{tag}", reference, "vss", "vss", 1, 4, mult, f"{mult} units")
    fet("n", "vb", bit, f"x{tag}", "vss", 1, 0.15, max(1, mult // 4), "switch, min L")


schematic.section("LOOP RESISTOR AND SHUNT CAP")
schematic.res("R1", "vprop", "vtap", "vss", 0.69, TAP_LENGTH, "upper half of the 25 kohm loop R")
schematic.res("R2", "vtap", "vcm", "vss", 0.69, TAP_LENGTH, "lower half, tap halves vprop-vcm for the VCR")
schematic.mim("C1", "vprop", "vss", 8, 8, "134 fF, RC pole 47 MHz")

schematic.section("BIAS INPUT")
fet("p", "ibias", "ibias", "vdd", "vdd", 2, 2, 2, "ibias diode, long L for matching")
fet("p", "nbt", "ibias", "vdd", "vdd", 2, 2, 2, "20 uA copy")
fet("n", "nbt", "nbt", "vss", "vss", 2, 2, 2, "tail reference diode")
fet("n", "s1", "nbt", "vss", "vss", 2, 2, 1, "tail 10 uA, W/L=1 for low Vdsat")
fet("n", "s2", "nbt", "vss", "vss", 2, 2, 1, "tail 10 uA")

schematic.section("VCR")
fet("nlvt", "pd", "vtap", "s1", "vss", VCR_WIDTH, VCR_LENGTH, 1, "VCR pair, lvt for headroom at vcm-0.17 V")
fet("nlvt", "vdd", "vcm", "s2", "vss", VCR_WIDTH, VCR_LENGTH, 1, "VCR pair reference side")
schematic.res("R3", "s1", "s2", "vss", 0.69, 6.3, "degeneration, sets G with the 10 uA tails")
fet("p", "pd", "pd", "vdd", "vdd", 1, 2, 32, "DAC reference diode, 10 uA at vprop=vcm")
fet("p", "nd", "pd", "vdd", "vdd", 1, 2, 43, "43:32, sets DAC scale")
fet("p", "nfh", "pd", "vdd", "vdd", 1, 2, 20, "fine reference, one band step (20:32)")

schematic.section("DAC REFERENCES")
fet("n", "nd", "nd", "vss", "vss", 1, 4, 32, "band DAC diode, long L for matching and flicker")
fet("n", "nfh", "nfh", "vss", "vss", 1, 4, 16, "fine upper diode, 16 units")
fet("n", "pfl", "nfh", "vss", "vss", 1, 4, 1, "1/16 step into lower chain")
fet("p", "pfl", "pfl", "vdd", "vdd", 0.42, 2, 32, "divide by 32")
fet("p", "nfl", "pfl", "vdd", "vdd", 0.42, 2, 16, "16 fine LSB")
fet("n", "nfl", "nfl", "vss", "vss", 1, 4, 16, "fine lower diode, 16 units")

schematic.section("BAND DAC")
fet("n", "vb", "nd", "vss", "vss", 1, 4, 176, "band 0 current")
for bit in range(6):
    dac_bit("nd", BAND_UNITS * 2 ** bit, f"band{bit}", f"b{bit}")

schematic.section("FINE DAC")
for bit in range(5):
    dac_bit("nfh", 2 ** bit, f"fine{bit + 5}", f"f{bit + 5}")
for bit in range(5):
    dac_bit("nfl", 2 ** bit, f"fine{bit}", f"f{bit}")

schematic.section("LOAD BIAS AND ENABLE")
fet("p", "vb", "vb", "vdd", "vdd", LOAD_WIDTH, LOAD_LENGTH, 1, "load diode, same size as ring loads")
fet("n", "vload", "en", "vb", "vss", 4, 0.15, 1, "load gate switch, low R against ring kickback")
fet("p", "vload", "en", "vdd", "vdd", 1, 0.15, 1, "standby: loads off, vb keeps its bias")
fet("p", "enb", "en", "vdd", "vdd", 0.84, 0.15, 1, "enable inverter")
fet("n", "enb", "en", "vss", "vss", 0.42, 0.15, 1, "enable inverter")
fet("n", "a1", "enb", "vss", "vss", 0.42, 0.15, 1, "standby: park a1 low")
fet("n", "b1", "vss", "vss", "vss", 0.42, 0.15, 1, "dummy, balances a1")
schematic.wire_cap("vb", "10f", "wire estimate")
schematic.wire_cap("vload", "10f", "wire estimate")

# RING
stages = [("outp", "outn", "a1", "b1"), ("a1", "b1", "a2", "b2"), ("a2", "b2", "outp", "outn")]
for stage, (in_p, in_n, out_p, out_n) in enumerate(stages):
    schematic.section(f"RING STAGE {stage + 1}")
    source_p, source_n = ("esp", "esn") if stage == 0 else ("vss", "vss")
    fet("n", out_p, in_p, source_p, "vss", INPUT_WIDTH, INPUT_LENGTH, 1, "input, 2x min L for flicker")
    fet("n", out_n, in_n, source_n, "vss", INPUT_WIDTH, INPUT_LENGTH, 1, "input, 2x min L for flicker")
    if stage == 0:
        fet("n", "esp", "en", "vss", "vss", ENABLE_WIDTH, 0.15, 1, "enable switch, 1.5x input W")
        fet("n", "esn", "en", "vss", "vss", ENABLE_WIDTH, 0.15, 1, "enable switch, 1.5x input W")
    fet("n", out_p, out_n, "vss", "vss", LATCH_N_WIDTH, INPUT_LENGTH, 1, "NMOS latch, 0.4 of input W")
    fet("n", out_n, out_p, "vss", "vss", LATCH_N_WIDTH, INPUT_LENGTH, 1, "NMOS latch")
    fet("p", out_p, "vload", "vdd", "vdd", LOAD_WIDTH, LOAD_LENGTH, 1, "load current source sets f, 2x min L")
    fet("p", out_n, "vload", "vdd", "vdd", LOAD_WIDTH, LOAD_LENGTH, 1, "load current source sets f, 2x min L")
    fet("p", out_p, out_n, "vdd", "vdd", LATCH_P_WIDTH, LOAD_LENGTH, 1, "weak PMOS latch, small f offset")
    fet("p", out_n, out_p, "vdd", "vdd", LATCH_P_WIDTH, LOAD_LENGTH, 1, "weak PMOS latch")
    schematic.wire_cap(out_p, "3f", "wire estimate")
    schematic.wire_cap(out_n, "3f", "wire estimate")

schematic.write()
