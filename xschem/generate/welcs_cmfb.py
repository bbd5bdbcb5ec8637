#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_cmfb.py   Writes the welcs_cmfb.sch schematic
# ------------------------------------------------------------------

from schematic import Schematic, main

SENSE_SIDE = 1.4    # 5 fF cap_mim_m3_1


def build():
    cell = Schematic("welcs_cmfb", "switched-capacitor common-mode feedback", columns=8, digits=3, naming="suffix")
    cell.port("io", "zp", "zn", "vcm")
    cell.port("in", "cmfb", "park")
    cell.port("out", "ctln", "ctlp")
    cell.port("in", "vcmn", "vcmp")
    cell.port("io", "vdd", "vss")

    cell.section("Set phase: control nodes to their nominal level")
    cell.nor("MDN", ["cmfb", "park"], "set_b", 0.42, 1.26, "nor2, series PMOS three times the NMOS")
    cell.inverter("MDG", "set_b", "set_g", 0.42, 0.84, "minimum inverter, PMOS twice the NMOS")
    cell.inverter("MDB", "set_g", "set_gb", 0.42, 0.84, "minimum inverter, PMOS twice the NMOS")
    cell.transmission_gate("MSN", "ctln", "vcmn", "set_g", "set_gb", 0.42, 0.84,
                           "control node to its nominal level")
    cell.transmission_gate("MSP", "ctlp", "vcmp", "set_g", "set_gb", 0.42, 0.84, "as MSNn")

    cell.section("Sense capacitors")
    cell.cap("CNP", "zp", "ctln", SENSE_SIDE, SENSE_SIDE, "5 fF sense")
    cell.cap("CNN", "zn", "ctln", SENSE_SIDE, SENSE_SIDE, "matched to CNP")
    cell.cap("CPP", "zp", "ctlp", SENSE_SIDE, SENSE_SIDE, "matched to CNP")
    cell.cap("CPN", "zn", "ctlp", SENSE_SIDE, SENSE_SIDE, "matched to CNP")
    cell.wire("Cw1", "ctln", "vss", "2f", "2 fF control line")
    cell.wire("Cw2", "ctlp", "vss", "2f", "2 fF control line")
    return cell


if __name__ == "__main__":
    main(build)
