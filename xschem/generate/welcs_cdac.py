#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_cdac.py   Writes the welcs_cdac.sch schematic
# ------------------------------------------------------------------

import math

from schematic import Schematic, main

# Per bit: units, node TG (NMOS, PMOS), precharge (PMOS to vrefp, NMOS to vrefn)
UNITS     = {7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
NODE_TG   = {7: (5.5, 11), 6: (2.75, 5.5), 5: (1.375, 2.75), 4: (0.88, 1.76), 3: (0.66, 1.32),
             2: (0.462, 0.924), 1: (0.462, 0.924), 0: (0.462, 0.924)}
PRECHARGE = {7: (3, 1.5), 6: (1.5, 0.75), 5: (0.8, 0.42), 4: (0.42, 0.42), 3: (0.42, 0.42),
             2: (0.42, 0.42), 1: (0.42, 0.42), 0: (0.42, 0.42)}
PLATE_WIRE = {7: "2f", 6: "1f"}

UNIT_FF = 2.76


def side(units):
    # Square cap with 2 fF/um2 * W * L + 0.38 fF/um * (W + L) = units * 2.76 fF
    target = units * UNIT_FF
    return round((-0.76 + math.sqrt(0.76 ** 2 + 8 * target)) / 4, 2)


def build():
    cell = Schematic("welcs_cdac", "precharged charge-sharing CDAC with polarity latches", columns=8)
    cell.port("io", "node_p", "node_n", "vrefp", "vrefn", "vcm")
    cell.port("in", "pre", "nrst")
    cell.port("in", *["sel%d" % k for k in range(7, -1, -1)])
    cell.port("in", "dp", "dn", "tmode", "tbit")
    cell.port("out", *["b%d" % k for k in range(7, -1, -1)])
    cell.port("io", "vdd", "vss")

    cell.section("Input drivers")
    cell.inverter("PR1", "pre", "preb_i", 1, 2, "input driver, 16 latch reset gates", "input driver")
    cell.inverter("PR2", "preb_i", "pre_i", 0.84, 1.68, "eight precharge gates", "eight precharge gates")
    cell.inverter("NR1", "nrst", "nrstb", 0.84, 1.68, "input driver, reset PMOS gates", "input driver")
    cell.inverter("NR2", "nrstb", "nrst_i", 0.84, 1.68, "reset NMOS gates", "reset NMOS gates")
    cell.inverter("TM1", "tmode", "tmodeb", 0.42, 0.84, "input driver", "input driver")
    cell.inverter("TM2", "tmodeb", "tmode_i", 0.42, 0.84, "restores tmode polarity", "restores tmode polarity")
    cell.inverter("TB1", "tbit", "tbitb", 0.42, 0.84, "input driver", "input driver")
    cell.inverter("TB2", "tbitb", "tbit_i", 0.42, 0.84, "restores tbit polarity", "restores tbit polarity")
    for k in range(7, -1, -1):
        cell.inverter("S%d1" % k, "sel%d" % k, "selb%d" % k, 0.42, 0.84, "input driver", "input driver")
        cell.inverter("S%d2" % k, "selb%d" % k, "sel_i%d" % k, 0.42, 0.84, "two set gates", "two set gates")

    # Node reset
    cell.section("Node reset to vcm")
    cell.mos("MNRN",  "nl", "node_p", "nrst_i", "vcm", "vss", 3,
             note="lvt 3 um, body to vss: node parasitics settle in the nrst window")
    cell.mos("MPRN",  "pl", "node_p", "nrstb",  "vcm", "vdd", 6, note="lvt 6 um, body to vdd")
    cell.mos("MNRN2", "nl", "node_n", "nrst_i", "vcm", "vss", 3, note="as MNRN")
    cell.mos("MPRN2", "pl", "node_n", "nrstb",  "vcm", "vdd", 6, note="as MPRN")
    cell.wire("Cw1", "node_p", "vss", "15f", "node bus along the CDAC and to the comparator, about 80 um")
    cell.wire("Cw2", "node_n", "vss", "15f", "node bus, as node_p")

    # Trim-mode selection
    cell.section("Trim-mode selection for bit 0")
    cell.nand("TA", ["dp", "tmodeb"], "dpx", 0.42, 0.42, "dp passes while tmode is low")
    cell.nand("TB", ["tbit_i", "tmode_i"], "tpx", 0.42, 0.42, "tbit high sets latch 0 high in trim mode")
    cell.nand("TC", ["dpx", "tpx"], "dp0", 0.42, 0.84, "set-high request of bit 0")
    cell.nand("TD", ["dn", "tmodeb"], "dnx", 0.42, 0.42, "dn passes while tmode is low")
    cell.nand("TE", ["tbitb", "tmode_i"], "tnx", 0.42, 0.42, "tbit low sets latch 0 low in trim mode")
    cell.nand("TF", ["dnx", "tnx"], "dn0", 0.42, 0.84, "set-low request of bit 0")

    for k in range(7, -1, -1):
        units = UNITS[k]
        tg_n, tg_p = NODE_TG[k]
        pre_p, pre_n = PRECHARGE[k]
        set_high, set_low = ("dp0", "dn0") if k == 0 else ("dp", "dn")
        a, b = "pa%d" % k, "pb%d" % k
        title = "Bit %d: %d unit%s" % (k, units, "" if units == 1 else "s")
        cell.section(title + (", half charge" if k == 0 else ""))

        # Polarity latches
        cell.nand("H%d" % k, [set_high, "sel_i%d" % k, "lb%d" % k], "shb%d" % k, 0.42, 0.42,
                  "set high while selected and latch low is empty")
        cell.nand("L%d" % k, [set_low, "sel_i%d" % k, "hb%d" % k], "slb%d" % k, 0.42, 0.42,
                  "set low while selected and latch high is empty")
        cell.nand("HQ%d" % k, ["shb%d" % k, "hb%d" % k], "h%d" % k, 0.42, 0.42, "latch high, set side")
        cell.nand("HR%d" % k, ["preb_i", "h%d" % k], "hb%d" % k, 0.42, 0.42, "latch high, cleared by pre")
        cell.nand("LQ%d" % k, ["slb%d" % k, "lb%d" % k], "l%d" % k, 0.42, 0.42, "latch low, set side")
        cell.nand("LR%d" % k, ["preb_i", "l%d" % k], "lb%d" % k, 0.42, 0.42, "latch low, cleared by pre")
        cell.inverter("Q%d" % k, "hb%d" % k, "b%d" % k, 0.42, 0.84, "code bit to the logic", "code bit to the logic")

        # Interlocked switch drivers
        cell.nand("PC%d" % k, ["pre_i", "ghb%d" % k, "glb%d" % k], "pcb%d" % k, 0.42, 0.42,
                  "precharge starts only once both node TGs have their PMOS gates high")
        cell.inverter("PC%d" % k, "pcb%d" % k, "pc%d" % k, 0.42, 0.84,
                      "precharge NMOS gate, after the PMOS", "precharge NMOS gate")
        cell.nor("GH%d" % k, ["hb%d" % k, "pc%d" % k], "gh%d" % k, 0.42, 0.84,
                 "high TGs close only once pc is low, after pcb has risen")
        cell.inverter("GH%d" % k, "gh%d" % k, "ghb%d" % k, 0.42, 0.84, "high TG PMOS gates", "high TG PMOS gates")
        cell.nor("GL%d" % k, ["lb%d" % k, "pc%d" % k], "gl%d" % k, 0.42, 0.84, "low TGs close only once pc is low")
        cell.inverter("GL%d" % k, "gl%d" % k, "glb%d" % k, 0.42, 0.84, "low TG PMOS gates", "low TG PMOS gates")

        # Precharge switches
        if k == 0:
            cell.mos("MPA0", "p",  a, "pcb0", "vrefp", "vdd", pre_p, note="plate a to vrefp")
            cell.mos("MNB0", "nl", b, "pc0",  "vcm",   "vss", pre_n, note="plate b to vcm: half the charge of bit 1")
            cell.mos("MPB0", "pl", b, "pcb0", "vcm",   "vdd", 0.42,  note="lvt, body to vdd")
        else:
            cell.mos("MPA%d" % k, "p", a, "pcb%d" % k, "vrefp", "vdd", pre_p,
                     note="%g um: plate a to vrefp, settles in P11" % pre_p)
            cell.mos("MNB%d" % k, "n", b, "pc%d" % k, "vrefn", "vss", pre_n,
                     note="%g um: plate b to vrefn" % pre_n)

        # Node switches
        ron = "lvt %g um: ron sized to the weight" % tg_n
        pmos = "lvt %g um" % tg_p
        cell.mos("MHN%dp" % k, "nl", "node_p", "gh%d" % k,  b, "vss", tg_n, note="high: plate b to node_p, " + ron)
        cell.mos("MHP%dp" % k, "pl", "node_p", "ghb%d" % k, b, "vdd", tg_p, note=pmos)
        cell.mos("MHN%dn" % k, "nl", "node_n", "gh%d" % k,  a, "vss", tg_n, note="high: plate a to node_n")
        cell.mos("MHP%dn" % k, "pl", "node_n", "ghb%d" % k, a, "vdd", tg_p, note="as MHP%dp" % k)
        cell.mos("MLN%dp" % k, "nl", "node_p", "gl%d" % k,  a, "vss", tg_n, note="low: plate a to node_p")
        cell.mos("MLP%dp" % k, "pl", "node_p", "glb%d" % k, a, "vdd", tg_p, note="as MHP%dp" % k)
        cell.mos("MLN%dn" % k, "nl", "node_n", "gl%d" % k,  b, "vss", tg_n, note="low: plate b to node_n")
        cell.mos("MLP%dn" % k, "pl", "node_n", "glb%d" % k, b, "vdd", tg_p, note="as MHP%dp" % k)

        # Bit capacitor
        width = side(units)
        cell.cap("C%d" % k, a, b, width, width, "%d x 2.76 fF by the kit formula, one instance" % units)
        if k in PLATE_WIRE:
            cell.wire("Cw%da" % k, a, "vss", PLATE_WIRE[k], "plate a route to its four switches")
            cell.wire("Cw%db" % k, b, "vss", PLATE_WIRE[k], "plate b route, as plate a")
    return cell


if __name__ == "__main__":
    main(build)
