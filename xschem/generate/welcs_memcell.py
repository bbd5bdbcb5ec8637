#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_memcell.py   Writes the welcs_memcell.sch schematic
# ------------------------------------------------------------------

from schematic import Schematic, main


def build():
    cell = Schematic("welcs_memcell", "differential sampler memory cell", columns=6)
    cell.port("io", "in_p", "in_n", "node_p", "node_n")
    cell.port("in", "wr", "rd")
    cell.port("io", "vdd", "vss")

    cell.section("Write and read drivers")
    cell.inverter("1", "wr", "wrb", 0.42, 0.84, "input driver", "input driver")
    cell.inverter("2", "wrb", "wr_i", 0.42, 0.84, "restores wr polarity", "restores wr polarity")
    cell.inverter("3", "rd", "rdb", 0.42, 0.84, "input driver", "input driver")
    cell.nand("4", ["wr_i", "grb"], "gwb", 0.84, 1.68,
              "write PMOS gate: falls only once grb is high, after the read NMOS gate has fallen")
    cell.inverter("5", "gwb", "gw", 0.84, 1.68,
                  "write NMOS gate, last to rise and first to fall", "about 10 fF of TG gates")
    cell.nor("6", ["rdb", "gw"], "gr", 0.84, 1.68,
             "read NMOS gate: rises only once gw is low, after the write PMOS gate has risen")
    cell.inverter("7", "gr", "grb", 0.84, 1.68,
                  "read PMOS gate, last to fall and first to rise", "about 20 fF of TG gates")

    cell.section("Write switches")
    cell.mos("MWNP", "nl", "top_p", "gw", "in_p", "vss", 2,
             note="lvt 2 um, body to vss: write budget at ss_cold with little channel charge, "
                  "which adds to the sampled charge")
    cell.mos("MWPP", "pl", "top_p", "gwb", "in_p", "vdd", 4,
             note="lvt 4 um, body to vdd: carries the upper half of the range")
    cell.mos("MWNN", "nl", "top_n", "gw", "in_n", "vss", 2, note="as MWNP")
    cell.mos("MWPN", "pl", "top_n", "gwb", "in_n", "vdd", 4, note="as MWPP")

    cell.section("Read switches")
    cell.mos("MRNP", "nl", "node_p", "gr", "top_p", "vss", 2.5,
             note="lvt 2.5 um: shares charge within P0, and its junctions set the cell charge match to the CDAC")
    cell.mos("MRPP", "pl", "node_p", "grb", "top_p", "vdd", 5, note="lvt 5 um, body to vdd")
    cell.mos("MRNN", "nl", "node_n", "gr", "top_n", "vss", 2.5, note="as MRNP")
    cell.mos("MRPN", "pl", "node_n", "grb", "top_n", "vdd", 5, note="as MRPP")

    cell.section("Hold capacitors")
    cell.cap("C1", "top_p", "vss", 9.76, 9.76, "197.9 fF: four cells match the CDAC full-scale charge")
    cell.cap("C2", "top_n", "vss", 9.76, 9.76, "matched to C1")
    cell.wire("Cw1", "node_p", "vss", "2f", "share of the node bus across one cell, about 10 um")
    cell.wire("Cw2", "node_n", "vss", "2f", "share of the node bus, as node_p")
    return cell


if __name__ == "__main__":
    main(build)
