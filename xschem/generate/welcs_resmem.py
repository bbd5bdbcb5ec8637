#!/usr/bin/python3
# ------------------------------------------------------------------
# welcs_resmem.py   Writes the welcs_resmem.sch schematic
# ------------------------------------------------------------------

from schematic import Schematic, main

PAIRS = [("1", 0), ("1", 1), ("2", 0), ("2", 1), ("2", 2)]
PLATE_SIDE = 6.88    # 100 fF cap_mim_m3_1

# Each gate waits for the other two gates of its pair to be low
INTERLOCK = {"wr": ("rd", "rs"), "rd": ("wr", "rs"), "rs": ("wr", "rd")}
CONTROL_LETTER = {"wr": "w", "rd": "r", "rs": "s"}


def build():
    cell = Schematic("welcs_resmem", "residue memory, a1 x2 and a2 x3 differential pairs",
                     columns=8, digits=3, naming="suffix")
    cell.port("io", "np", "nn", "zp", "zn", "vcm")
    cell.port("in", "w10", "w11", "r10", "r11", "s10", "s11",
              "w20", "w21", "w22", "r20", "r21", "r22", "s20", "s21", "s22")
    cell.port("io", "vdd", "vss")

    for group, k in PAIRS:
        pair = "a%s_%d" % (group, k)
        tag = pair.upper().replace("_", "")
        cell.section("Pair %s" % pair)

        # Interlocked gate drivers
        for switch, (first, second) in INTERLOCK.items():
            control = "%s%s%d" % (CONTROL_LETTER[switch], group, k)
            name = switch.upper() + tag
            cell.inverter("MD" + name, control, "%s_%sb" % (pair, switch), 0.42, 0.84, "input driver")
            cell.nor("ML" + name, ["%s_%sb" % (pair, switch), "%s_%sg" % (pair, first), "%s_%sg" % (pair, second)],
                     "%s_%sn" % (pair, switch), 0.42, 1.68, "interlock nor3, series PMOS four times the NMOS")
            cell.inverter("MG" + name, "%s_%sn" % (pair, switch), "%s_%sgb" % (pair, switch), 0.42, 0.84,
                          "PMOS gates of two TGs")
            cell.inverter("MH" + name, "%s_%sgb" % (pair, switch), "%s_%sg" % (pair, switch), 0.42, 0.84,
                          "NMOS gates of two TGs")

        # Write, read and reset switches. The a2 pairs are read crossed.
        for side, other in (("p", "n"), ("n", "p")):
            plate = "%s_%s" % (pair, side)
            node = "n" + (side if group == "1" else other)
            cell.transmission_gate("MW%s%s" % (tag, side.upper()), "z" + side, plate,
                                   pair + "_wrg", pair + "_wrgb", 1, 2, "write, 1 um / 2 um: under 0.3 ns on 100 fF")
            cell.transmission_gate("MR%s%s" % (tag, side.upper()), node, plate,
                                   pair + "_rdg", pair + "_rdgb", 1, 2,
                                   "read" + ("" if group == "1" else ", crossed") + ", 1 um / 2 um")
            cell.transmission_gate("MS%s%s" % (tag, side.upper()), plate, "vcm",
                                   pair + "_rsg", pair + "_rsgb", 0.42, 0.84, "reset, a whole conversion to settle")

    cell.section("Residue capacitors")
    for group, k in PAIRS:
        pair = "a%s_%d" % (group, k)
        tag = pair.upper().replace("_", "")
        cell.cap("C%sP" % tag, pair + "_p", "vss", PLATE_SIDE, PLATE_SIDE, "100 fF")
        cell.cap("C%sN" % tag, pair + "_n", "vss", PLATE_SIDE, PLATE_SIDE, "matched to the p plate")

    cell.section("Wire loads")
    cell.wire("Cw1", "zp", "vss", "10f", "10 fF from the conveyor to ten write switches")
    cell.wire("Cw2", "zn", "vss", "10f", "10 fF from the conveyor to ten write switches")
    cell.wire("Cw3", "np", "vss", "10f", "10 fF to ten read switches")
    cell.wire("Cw4", "nn", "vss", "10f", "10 fF to ten read switches")
    return cell


if __name__ == "__main__":
    main(build)
