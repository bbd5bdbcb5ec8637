#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_comparator.py   Writes the welcs_comparator.sch schematic
# ------------------------------------------------------------------

from schematic import Schematic, main


def build():
    cell = Schematic("welcs_comparator", "StrongARM comparator with gated clock", columns=6)
    cell.port("in", "inp", "inn", "clk", "en")
    cell.port("out", "dp", "dn")
    cell.port("io", "vdd", "vss")

    cell.section("Enable driver and clock gate")
    cell.inverter("1", "en", "enb", 0.42, 0.84, "input driver", "input driver")
    cell.inverter("2", "enb", "en_i", 0.42, 0.84, "restores en polarity", "restores en polarity")
    cell.nand("3", ["clk", "en_i"], "clkgb", 1, 2, "clk and en gate, 1 um stack")
    cell.inverter("4", "clkgb", "clkg", 2, 4,
                  "2 um: tail and four reset gates, about 15 fF", "4 um: reset edge within 0.1 ns")

    cell.section("StrongARM core")
    cell.mos("MT",  "n", "tail", "clkg", "vss",  "vss", 4, note="4 um tail: integration current of the first phase")
    cell.mos("M1",  "n", "xp",   "inp",  "tail", "vss", 4,
             note="4 um input pair: its gm sets the decision time at 1 mV")
    cell.mos("M2",  "n", "xn",   "inn",  "tail", "vss", 4, note="matched to M1")
    cell.mos("M3",  "n", "op",   "on",   "xp",   "vss", 2, note="2 um NMOS latch pair")
    cell.mos("M4",  "n", "on",   "op",   "xn",   "vss", 2, note="matched to M3")
    cell.mos("M5",  "p", "op",   "on",   "vdd",  "vdd", 2, note="2 um PMOS latch pair")
    cell.mos("M6",  "p", "on",   "op",   "vdd",  "vdd", 2, note="matched to M5")
    cell.mos("MR1", "p", "op",   "clkg", "vdd",  "vdd", 1, note="reset of op within the low half")
    cell.mos("MR2", "p", "on",   "clkg", "vdd",  "vdd", 1, note="reset of on")
    cell.mos("MR3", "p", "xp",   "clkg", "vdd",  "vdd", 1, note="reset of xp, clears memory of the last decision")
    cell.mos("MR4", "p", "xn",   "clkg", "vdd",  "vdd", 1, note="reset of xn")

    cell.section("Return-to-zero output buffers")
    cell.inverter("5", "op", "dp", 1, 2, "drives eight latch inputs and wire", "rise into about 50 fF in 0.1 ns")
    cell.inverter("6", "on", "dn", 1, 2, "matched to dp", "matched to dp")
    cell.wire("Cw1", "dp", "vss", "30f", "dp route to the eight CDAC latches, about 150 um")
    cell.wire("Cw2", "dn", "vss", "30f", "dn route, as dp")
    return cell


if __name__ == "__main__":
    main(build)
