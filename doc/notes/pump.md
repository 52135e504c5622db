# pump design notes

Each pump has an up source and a dn sink. Each is built from PMOS units (4/2, 1.25 uA) or NMOS units (1/2) in segments of 4, 1, 2 and 4 units, so Ip = 1.25 uA x (code + 4). A static series switch enables each segment. The 5 uA from bias lands on a 4-unit PMOS diode. A 4-unit PMOS copy feeds the NMOS diode, and the dn sinks mirror that diode. Every source runs all the time and is steered to iprop or to the dump node. Steering switches are LVT (PMOS 1/0.35, NMOS 0.85/0.15). A 5-transistor LVT follower holds dump at the iprop voltage (20 uA tail, 1 pF MIM on dump).

The base pump is enabled by en. The switched pump is enabled only when en = 1, gear = 0 and neither force input is asserted, so a forced current always comes from the base pump alone. force_up adds a static path to iprop and opens the dump path of the base up source. It also blocks base dn pulses, and force_dn does the same the other way. With en = 0 both NMOS diodes are pulled low and every segment switch opens, so only the 5 uA bias mirror current flows.

## Schematic results

Currents are at vprop = vcm. Compliance is the largest change over vcm - 0.34 V to vcm + 0.34 V.

| Corner | force_up, gear 0, code 0 / 4 / 7 (uA) | dn, code 4 (uA) | up/dn mismatch | compliance, up / dn | quiescent, gear 0 / 1, code 4 (uA) |
|---|---|---|---|---|---|
| tt | 4.99 / 9.97 / 13.70 | 10.06 | -0.9 to -1.1% | 0.7% / 2.3% | 49.2 / 39.2 |
| ss | 5.10 / 10.19 / 13.99 | 10.23 | -0.4 to -0.7% | 1.2% / 2.0% | 50.2 / 39.9 |
| ff | 5.16 / 10.32 / 14.19 | 10.48 | -1.5 to -1.6% | 0.7% / 2.7% | 51.1 / 40.6 |

With gear = 0 and up or dn held, the current doubles (19.93 uA up and 20.14 uA dn at tt, code 4). In standby the pump draws 5.0 uA, and iprop leaks under 5 nA at every corner.

With 200 ps pulses (40 ps edges) into 25 kohm and 160 fF, the net charge of simultaneous up and dn pulses, divided by Ip, is the static offset that the pump adds:

| Corner | tracking, code 0 | tracking, code 4 | tracking, code 7 | acquisition, code 4 |
|---|---|---|---|---|
| tt | 4.2 ps | 1.3 ps | 2.2 ps | -6.6 ps |
| ss | 15.6 ps | 6.9 ps | 7.8 ps | -3.8 ps |
| ff | 4.8 ps | 0.7 ps | -1.7 ps | -6.1 ps |

## Gain code bench

The pump bench prints `ip_error_pct` once for each gain code with force_up in the acquisition gear, and the row judges every value. A code whose operating point fails leaves an empty plot and would print no value, so the other seven codes could meet the row alone (a synthetic run with the operating point failing at code 5 printed seven values). Such a code now reads as no current, which prints 100%.

## Failures and fixes

- **Unequal series paths.** The force inputs first put two series switches in the base dump path and one in the iprop path. The source node therefore moved by 107 mV between the two states, and its capacitance dumped charge into iprop on every pulse. Simultaneous up and dn pulses left 0.5 fC, which is 25 ps at 20 uA. Each iprop path now has a static series device of the same size as the force device in the dump path, so both states see the same drop.
- **Dump buffer offset.** The first follower (10/0.5 pair, 4/0.5 loads) sat 8 mV above iprop. Every source node, including those of the idle switched pump in tracking, then shared charge with iprop at each switching. This left 0.28 fC per cycle (28 ps at 10 uA). With a 5/1 pair and 4/2 loads the offset is about 1 mV.
- **Up and dn charge unequal.** With NMOS switches of 0.5/0.15, a dn pulse delivered 0.1 fC less than an up pulse. We set the NMOS switches to 0.85 um, which brings the tt offset to 1.3 ps at code 4 in tracking.
- **LVT PMOS minimum length.** The kit has no pfet_01v8_lvt bin below L = 0.35 um (ngspice finds no model), so the PMOS switches are 1/0.35.

## Limits

- The dump follower can source or sink 20 uA. A held up or dn in the acquisition gear above code 4 saturates it. Below vprop of about 0.6 V its input pair runs out of headroom. Neither case changes the current delivered into iprop, which is set by the steered source alone.
- A gear change injects a one-off charge: -0.3 fC in the cycle of the change and +0.7 fC on the first acquisition pulse at tt, code 4.
- The pump current follows the bias current, so the temperature crossings miss the gain code row: the error is 30% at ss, 1.71 V, -40 C and 46 to 49% at ff, 1.71 V, 125 C.
